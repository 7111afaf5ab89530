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
Afterwards (the same command, one corner at a time, 2026-12-24) run_min was 9.19 at typ
(build/mod2_typ, load 5.5 to 7.5), 9.34 at slow_hot (build/mod3_slow_hot, load 4.5 to 7) and
10.67 at fast_cold (build/mod3_fast_cold, load 7.5 to 9), with the noise measurement at 191,
221 and 297 s plus 24, 32 and 50 s for the ladders. Again at a lower load: 8.67 at typ
(build/mod3_typ, load 3.4 to 5.3) and 10.24 at fast_cold (build/mod4_fast_cold, load 4.2 to
4.9, noise 240 s plus 40 s).

**Open**: the bench still passes 10 minutes at fast_cold, by 0.24 minutes at a load of 4 to
5. Its CPU time (17 to 20 minutes) grows with the load, and the model runs (searches, drifts,
monitor) take 5.4 to 6.7 of its minutes, the noise measurement 3.3 to 5.8 minutes of one of
the two slots.
