# fll_cp: a delay-line stretcher swallowed the pulses it was to stretch

**Seen** (fll_cp exploration deck, 2026-12-21): up ORed with its copy through four
long-channel lv inverters (about 0.2 ns) still gave 0 to 14 fC for 75 and 200 ps pulses at
slow_hot, while stretching 1 ns pulses by 0.5 ns at typ.

**Cause**: slow inverters are inertial: a pulse shorter than their own switching time never
reaches the delayed copy, so only wide pulses were stretched.

**Fix**: an asymmetric stretcher: a strong NMOS sets the node as soon as up rises (any pulse
does it), a weak long PMOS (0.5u/0.6u) releases it about 0.2 ns after up falls; three lv
inverters square and drive. Every pulse now reaches the hv stages at least that wide: 75 ps
pulses give 80 to 105 fC at all corners. The first try (0.3u/1u PMOS and a 6 fF cap_cmim)
stretched by about 1 ns; the release was sped up to about 0.2 ns.
