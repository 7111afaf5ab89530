# Model: the run stopped at its first time point

**Seen** (first runs of model/tusring_model.sp, 2026-12-22): "Timestep too small; initial
timepoint: trouble with node th", then "singular matrix: check node thd".

**Cause**: a run starts with uic, so the first evaluation of model/ring_phase.va saw every node at
0 V, ndiv too, and the divided phase's rate f/V(ndiv) divided by zero. A max() guard in the
Verilog-A gave a singular row instead.

**Fix**: the run sets ndiv and fs by .ic (their sources' values); the Verilog-A divides plainly.
