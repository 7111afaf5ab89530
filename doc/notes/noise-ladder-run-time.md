# Noise: the ladders' runs took the model bench past 10 minutes

**Seen** (`signoff sim signoff/tusring.toml model --corner C --out build/mod_C`, one corner at a
time, load 8.5 to 9 of 8, 2026-12-24): with the varactor ladders in the noise budget, run_min
was 10.69 at typ, 9.64 at slow_hot and 10.33 at fast_cold. The ladders' two runs took 31.7 to
35.7 s (run_s_noise_ladder), nearly all of it the ring run with each ladder's current stepped.

**Cause**: the ladders' slope run is a second kick-free transient of two rings, as long as the
frequency pre-run, and the noise measurement holds one of the bench's two ngspice slots for
its whole length.

**Fix**: the node-by-node .noise runs (bench/noise_node.sp, four bias points of six sweeps,
about 32 s at typ) fed no figure of the budget and were dropped, which pays for the ladders.
The run at typ afterwards (build/mod2_typ, load 5.5 to 7.5) took 9.19 minutes, the noise
measurement 191.3 s plus 23.7 s for the ladders. The run time still rises with the machine's
load: the model runs themselves (searches, drifts, monitor) take about 5.5 of those minutes.
