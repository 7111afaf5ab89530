# Model bench: the drift runs at every N and the ring's drift add about a minute a corner

**Seen**: with drift runs at N = 24, 28 and 32 and the ring's drift over temperature, the model
bench took the times given in the following table (minutes; two ngspice runs at once, other
benches beside it at a load of 4 to 11 of 8 cores, 2026-12-25). The runs before the change are
`signoff sim signoff/tusring.toml model --corner C` on f835580 (build/dr0_typ, and at slow_hot
and fast_cold in an export of f835580, build/base_src/build/b0_C); those after are on 65fe06a
(build/dr1_C) and, at typ, on the change that follows it (build/dr2_typ, the same figures).

| Corner    | run_min before | run_min after | model_cpu_min before | model_cpu_min after |
|-----------|----------------|---------------|----------------------|---------------------|
| typ       | 6.25           | 7.83, 8.13    | 12.44                | 15.43, 15.95        |
| slow_hot  | 7.24           | 7.87          | 14.27                | 15.68               |
| fast_cold | 7.01           | 8.33          | 14.02                | 16.58               |

The typ runs after the change ran at a load of 6 to 11, the one before them at 4 to 6, so
their difference is the largest.

**Cause**: the change adds eight drift runs and six ring runs. The twelve drift runs took 122
to 132 s summed, against 44 to 55 s for the four before, and the ring runs (14 ns of the ring
with its taps and bias_cgm at -40 and at 125 °C for each N) 63 to 72 s. That is about 150 s of
runs a corner, half of it in wall time with two runs at once.

**Fix**: the drift runs start in the lock state and ramp from 3.2 us instead of 4.7 us, so each
is 13.2 us long instead of 14.7 us (the runs that compare its figure with the old start are
listed in bench/model.py beside DRIFT_START_US).
Tried and not kept:
- A ramp of 1 %/us in place of 0.5 %/us: the typ run at N = 32 lost lock 0.71 % into it.
- Ending a drift run at its loss of lock (ngspice `stop when` on the lock pin after the ramp's
  start). It stopped that run at the same instant, 11.02 us, but ngspice writes "doAnalyses:
  pause requested" to the log, which the benches' log check (bench/spicerun.py) takes for a
  failed run. At typ it would have saved 11.4 of the drift runs' 158 us, since only 5 of the 12
  runs lose lock.
- Shorter ring runs: at -40 °C a 12 ns run reads the period about 0.04 % off its settled
  value, and 14 ns comes within 0.01 % (model_blocks.RING_TEMP_STOP).

**Open**: the item on the model bench's time stays open in the pending list.
