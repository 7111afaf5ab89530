# Tuning bench: past its time-out with every bench at once

**Seen** (`.ci/run` on a clean clone of 8b00e8f, 2026-12-26, every bench at once on 8 cores,
load up to 14): the tuning bench at fast_cold had swept its 32 codes and was in its lock-point
runs for the supply pushing when signoff stopped it at its 32-minute time-out. The range,
overlap and pushing rows then read no value at fast_cold, and the bank fault could catch
nothing because band_overlap failed without it. At typ and slow_hot the same bench took 30.51
and 29.76 minutes, and the model bench took 19.44 / 16.44 / 13.50 minutes against its
22-minute time-out. Nothing in the circuits or the benches had changed since the CI run of
ad91bfc, where the tuning bench took 21.63 / 21.08 / 29.46 minutes.

**Cause**: the time-outs had been cut to about twice each bench's time alone, while the wall
time of a bench with every bench at once varies by a third between runs on the same tree (the
loop bench: 28.4 / 29.1 / 34.2 minutes in the CI run of ad91bfc, 38.6 / 40.4 / 46.6 in this
one).

**Fix**: the tuning bench's time-out is back at 45 minutes and the model bench's at 30, their
values before the cut. A time-out still fails its rows. In the next run (`.ci/run` on a clean
clone of 21c7df4, 2026-12-26, make test 6090 s) the tuning bench took 26.33 / 27.42 / 37.33
minutes and the model bench 17.59 / 17.26 / 15.83, with every row's figure as before. The
benches' targets are unchanged and stay open in `signoff/pending` (`ci_time`,
`model_bench_time`).
