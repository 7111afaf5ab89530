# sspd: at slow_hot the pulse ended 0.3 ns before the hold did

**Seen** (sspd bench, slow_hot, 2026-12-21): the pulse started 2.5 ns after clk_s fell and its
current lasted to ~4.7 ns, in a 5 ns hold.

**Cause.** Everything after the ramp is gate delay, which grows by ~1.5x at slow_hot: the trip
device needs ~0.45 ns to pull its node through the next inverter's threshold, then three
inverters and a NAND3 with a PMOS-rising output took another ~0.9 ns; the release itself came
~1.9 ns into the hold.

**Fix.** The release moved ~0.5 ns earlier (RC delay 7 kohm), the ramp cap to 25 fF, the trip
device got a cascode and a regenerative load, and the end now runs through one NOR3 per bit
whose NMOS (the fast edge) ends the pulse; gm went up (R_deg 12 kohm) to keep Kpd. Pulse end at
slow_hot after the fix: ~4.4 ns (t_pul debug deck with the slow_hot header).
