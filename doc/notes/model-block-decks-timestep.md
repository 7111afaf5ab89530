# Model bench: block runs that stopped on "timestep too small"

**Seen** (bench/model.py at typ, 2026-12-22): the sampler run (bench/model_sspd.sp) stopped near
32 ns with "Timestep too small ... trouble with x24.xiso.xq1" (iso_buf's input HBT) at a 4 ps
step bound, and again with 5 ns cycles (near 32.5 ns); the pulser run (bench/model_pulser.sp)
stopped at its last time point, on a clk_s edge; the static band run read band 15 with 11
crossings in 10 ns, too few to check that it settled.

**Cause**: not found for the sampler run beyond the step bound (a jump in the input's phase was
first suspected and smoothed; that alone did not help). The pulser run ended exactly on the
clk_s edge at nst x tcyc.

**Fix**: the sampler run at a 2 ps bound (it passes, 25 to 36 s at typ); the pulser run ends half
a cycle later; the static band run lasts 14 ns.
