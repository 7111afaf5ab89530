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

**Cause**: the long runs went at 52 minutes a simulated microsecond at fast_cold and 37 at
slow_hot, against about 34 and 23 measured earlier on idle cores. Before them, fast_cold's vctrl search took
five runs to come within 0.1 MHz and the model's block measurement shared the cores.

**Fix**: not made. At the idle-core rates the same long runs would take about 21 (fast_cold)
and 18 (slow_hot) minutes, so the bench can meet 30 minutes only when each of its runs has a
core to itself. Not yet run that way. Starting the
vctrl search from each corner's last lock point would save two or three short runs.
