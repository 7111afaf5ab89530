# Loop: the helper and the sampler in a limit cycle

**Seen** (loop bench, typ, 2026-12-21, `signoff sim signoff/tusring.toml loop --corner typ`,
1.1 us run, fll_cp at 300 uA): the frequency settled at 3.2 GHz and vctrl at 0.835 V, but the
output phase error kept spanning about 190 ps every 0.1 us; the clk_d-to-divclk residual swung
between about -100 and +100 ps, and up and dn pulses came every few reference cycles. Swapping
hp and hn at the pulser (the other lock edge) gave the same picture. An exploration run of the
whole deck with ammeters in the pump outputs measured 10 to 21 fC a cycle from the pulser and
120 to 600 fC from the helper while it pumped.

**Cause**: each helper pulse is too strong for the dead zone. The pump stretches every pulse by
about 0.2 ns, so even a pulse just past the 77 ps dead zone carries about 100 fC; on C2 (2 pF)
that is 50 mV, about 50 MHz of K_vco for R1*C2 = 11 ns, a phase step of about 170 ps: more than
the dead zone's half-width. The loop is thrown from one edge of the dead zone to the other and
the sampler, at 10 to 20 fC a cycle, never takes over.

**Fix (tried, second attempt)**: pump current from 300 uA to 75 uA, so that one pulse at the dead zone's
edge moves the phase by about 40 ps; at 0.7 T (218 ps) a pulse still carries about 31 fC, above
the sampler's 21 fC peak (the second review's first case). The rule for the design: one helper
pulse at the dead zone's edge must move the output phase by less than the dead zone.

**Result** (loop bench, 2026-12-21, `signoff sim signoff/tusring.toml loop --corner C`, 1.1 us,
pump at 75 uA): slow_hot locked at 0.748 us with the helper silent, residual +34 ps, dead-zone
margin 18.8 ps, 16.7 mW; typ did not lock within the run (helper silent, but the output phase
error still spans 109 ps in the last 0.25 us). The cause at typ was not the sampler's gain but
the divider's input edge (doc/notes/loop-divider-edge.md): with that fixed the loop locks at every
corner with the 75 uA pump, the helper silent in lock (typ 0.595 us, slow_hot 0.717, fast_cold
0.354; `signoff sim signoff/tusring.toml loop --corner C`, 2026-12-22).
