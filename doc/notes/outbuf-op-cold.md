# out_buf bench: no operating point at fast_cold with the inputs at ring level

**Seen** (exploration deck, fast_cold, 2026-12-21): with vdd at 1.89 V and ideal inputs at
vdd - 0.2 V from t = 0, the operating point failed ("Transient op failed, timestep too small;
trouble with x1.xq1a", after the NaN message of the HBT's thermal node); a plain `op` of the
same circuit converged only after gmin stepping failed and source stepping took over.

**Cause**: from the all-zero first guess the input pair's bases are forced 1.69 V above
emitters that start at 0 V; the HBT's self-heating node takes a NaN on the first iterations.

**Fix**: the bias bench ramps vdd, the ib source and the input common mode together from 0
over 1 ns and measures after 7 ns. For the integrator: the loop deck at fast_cold may need the
same ramped start.
