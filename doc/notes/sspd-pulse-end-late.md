# sspd: at slow_hot the pulse ended 0.3 ns before the hold did

**Seen** (sspd bench, slow_hot, 2026-12-21): the pulse started 2.5 ns after clk_s fell and its
current lasted to ~4.7 ns, in a 5 ns hold.

**Cause.** Everything after the ramp is gate delay, which grows by ~1.5x at slow_hot: the trip
device needs ~0.45 ns to pull its node through the next inverter's threshold, then three
inverters and a NAND3 with a PMOS-rising output took another ~0.9 ns; the release itself came
~1.9 ns into the hold.

**Fix.** The release moved earlier (RC delay 5 kohm, and the NAND3 that releases the ramp now
drives only the ramp switch and a buffer), the ramp runs twice as fast (19 fF, 2*Vgs/R_r), the
trip device got a cascode and a regenerative load, and the end runs through one NOR3 per bit
whose NMOS (the fast edge) ends the pulse; gm went up (R_deg 8.4 kohm) to keep Kpd near
3 uA/rad. After the fix (debug deck, slow_hot header): current from ~2.5 to ~4.35 ns, under
2 uA by 4.5 ns. The sspd bench (2026-12-21, slow_hot) still finds >5 % of the plateau at
4.5 ns, its search limit: the margin to the end of the hold is ~0.5 ns. Open: a faster trip.
