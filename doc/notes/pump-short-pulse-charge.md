# fll_cp: one short pulse carried 65 fC, not the 20 fC the helper's dead zone allows

**Seen** (cp bench, bench/cp.py run by hand under the sspd run folder's typ header,
2026-12-23): up 134 uA and dn 97 uA at vctrl 0.9 V (the header said 75 uA), stretch 0.39 ns
(up) and 0.49 ns (dn), 65 fC in a 0.1 ns pulse, up and dn 41 % apart; in the model at
fast_cold the helper and the sampler then kept each other in a limit cycle
(design note "Model: helper and sampler in a limit cycle after some searches").

**Cause.** The switches were three times wider than the replicas under the diodes assumed
(x1/3 replicas for x0.75 and x0.94 sources), so each source ran with less switch drop than its
diode; the stretcher's 0.5u/0.6u release PMOS and the far nodes sp and sn (about 20 and 30 fF
behind the wide switches, recharged through the sources after each pulse) added 0.4 to 0.5 ns.

**Fix.** Sources at x0.6 (up) and x0.55 (dn) of their diodes, all at L = 0.9 um (diodes too,
so up and dn move less with vctrl), each switch scaled with its source so it drops what its
replica drops; switches 3u and 6.6u; dn's release PMOS 1u/0.3u, up's 0.6u/0.4u (the ratioed hv
up path lost 0.1 ns pulses at slow_hot with 1u/0.3u: 0.35 fC). Still open: up and dn stay 18 %
apart at slow_hot (35 % at vctrl 1.3 V, where the up source leaves saturation at vdd 1.71 V).
