# Loop: the bench over 30 minutes a corner on a loaded machine

**Seen** (`signoff sim signoff/tusring.toml loop --corner C --out build/loop_C -j 1`,
2026-12-23, fast_cold and slow_hot side by side, the machine's load 6 to 10 of 8 cores from
other work): the whole bench took longer than 30 minutes at both corners. Its parts are given
below in minutes.

| corner    | before the long runs | lock run (0.6 us) | step run         | whole bench |
|-----------|----------------------|-------------------|------------------|-------------|
| typ       | 3.6                  | 16.6              | 17.1 (0.63 us)   | 20.7        |
| slow_hot  | 7.5                  | 22.6              | 28.9 (0.77 us)   | 36.4        |
| fast_cold | 9.3                  | 31.2              | 31.3 (0.63 us)   | 40.5        |

The typ row is a later run of the same bench alone (load 3 to 4 of 8). Each run held one core,
and the largest transistor-loop ngspice run peaked at 211 MB (the model's block runs at 555 MB).
In the CI run of a8ee76f, every bench at once, the whole bench took 46.3 / 51.1 / 54.3 minutes.

**Cause**: the long runs went at 52 minutes a simulated microsecond at fast_cold and 37 at
slow_hot, against about 34 and 23 measured earlier on idle cores. Before them, fast_cold's vctrl
search took five runs to come within 0.1 MHz and the model's block measurement shared the
cores. In CI the loop benches also started about 20 minutes late, behind the ring, tuning and
divider benches listed before them.

**Fix**: from the −10 ps start every corner locks within 0.14 us of the release, so the lock run
was cut to 0.5 us with lock judged over its last 0.3 us, and slow_hot's step now comes 0.3 us
after the release instead of 0.35. A final window from 0.15 us read 9.87 ppm at slow_hot, where
the phase still undershoots by about 2 ps after its lock at 0.13 us, so the window starts at
0.2 us. Listing the loop and model benches first in the sign-off configuration changed
nothing, because signoff starts the runs in the order of the rows that need them (the ring's,
the tuning's, the divider's and the pfd's rows come before the loop's). The same
bench then took the minutes below (2026-12-24, typ and slow_hot side by side and fast_cold
beside slow_hot's earlier run with a 0.45 us lock run, load 5 to 8 of 8).

| corner    | lock run | step run         | model child | whole bench (`run_min`) |
|-----------|----------|------------------|-------------|-------------------------|
| typ       | 14.1     | 17.5 (0.63 us)   | 6.5         | 20.9                    |
| slow_hot  | 13.8     | 18.7 (0.73 us)   | 7.5         | 22.7                    |
| fast_cold | 13.1     | 18.8 (0.63 us)   | 7.5         | 23.9                    |

The bench still holds three processes at once for its first minutes and two after, about 45
CPU minutes a corner. In the CI run of acfdd39 (2026-12-24, load up to 15, the bench started 13
to 15 minutes into the run) it took 37.2 / 39.9 / 45.6 minutes, still over 30. The
specification's two runs then replaced the whole transistor lock (design note "Loop: the whole
transistor lock does not fit CI's 30 minutes a corner").
