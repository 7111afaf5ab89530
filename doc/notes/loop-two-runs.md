# Loop: the whole transistor lock does not fit CI's 30 minutes a corner

**Seen**: in the CI run of acfdd39 (2026-12-24) the loop bench took 37.2 / 39.9 / 45.6 minutes
(typ / slow_hot / fast_cold) against 30. It held a 0.5 µs lock run and a 0.63 to 0.73 µs step
run on transistors, the model's block measurement in a child process, and about 4 minutes of
short runs before them, some 45 CPU minutes a corner.

**Cause**: the transistor loop goes at about 27 minutes a simulated microsecond on an idle core
(a 40 ns run of the loop deck at typ took 66 s, 2026-12-24). Its time step is bound by the
3.2 GHz carrier, and the ring (with 12 varactor slices a stage) and the feedback divider hold
about half of its devices. With both behavioural the same 40 ns took 36 s. The step run can't shrink, because the
model is compared with the transistors over 0.4 µs after the step.

**Fix**: the lock run is replaced by two runs, as the specification allows where the whole
transistor lock would take over 30 minutes a corner.
- The settling run (`bench/loop_settle.sp`) is the same deck with a behavioural ring and
  divider (`bench/loop_beh.sp`). The ring's period is the model's fit at the corner, its node
  waveform the hold run's o1p and o1n as three harmonics of its phase, and its divider the
  fitted path delay, placed so that divclk rises where the transistor divider's does. Every
  other block stays transistors, and vctrl carries no varactor load, as in the model. It
  starts from −10 ps, as the lock run did, and is judged by the same rule.
- The transistor run is the step run, started in lock. Its ten reference cycles after the step
  must show N ring cycles each and an output phase that moves the step's way. Its last 0.1 µs
  before the step gives the power and the residual, and its helper pulses are counted from
  the release to its end.

`lock_us` is printed only when both runs pass. The whole transistor lock moved to `make loop`
(typ) and `make corners` (bench `loop_whole`, `bench/loop.py --whole`). To let the behavioural
views replace the transistor ones by name, the divider chain became a parent of its own
(`spice/fb_div.sp`); the circuit is unchanged.

**Results** (`signoff sim signoff/tusring.toml loop --corner C --out /tmp/lt_C -j 1`,
2026-12-24, typ alone, then slow_hot and fast_cold beside `make corners`):

| corner    | settling run | transistor run | model child | whole bench | lock_us (settling) | step_err_pct |
|-----------|--------------|----------------|-------------|-------------|--------------------|--------------|
| typ       | 7.0          | 14.5           | 5.8         | 18.4        | 0.038              | 3.60         |
| slow_hot  | 6.8          | 16.1           | 6.0         | 19.9        | 0.116              | 14.35        |
| fast_cold | 9.0          | 19.3           | 6.9         | 23.9        | 0.040              | 9.20         |

The times are minutes. Every corner's ten cycles counted 32 ring cycles each and moved 21.18 /
19.18 / 21.45 ps the step's way, and the settling run read 3.55 / 3.54 / 5.67 ppm. The helper
stayed silent from the release to the end of the transistor run, and the dead-zone margin
from that run's last 0.1 µs before the step read 70.87 / 36.04 / 57.88 ps. The settling run
locks at another residual than the transistor run (+7.35 / +3.22 / +10.28 ps against −4.13 /
−17.21 / +1.12), because its ring and divider are fitted, so the margin is taken from the
transistor run. The bench now holds about 32 CPU minutes a corner at typ, against about 45.

In the CI run of 83043af (`.ci/run` on a clean clone, 2026-12-24, 70 minutes) the bench took
24.7 / 26.3 / 30.4 minutes. fast_cold's short runs before the long ones took 10 minutes there:
its vctrl search needed five hold runs from 0.45 and 0.55 V to reach its lock point at
0.374 V, and its step came 0.2 µs after the release although its phase spanned 0.74 ps over
the 0.1 µs before. The search now starts from the band's own point at the preset vctrl, which
the band's pick run has already measured, with a first step of 1 GHz/V's estimate (30 to
150 mV). It took two, three and two hold runs in place of four, five and five, and ended on
the same vctrl to 0.1 mV. fast_cold's step now comes at 0.15 µs. On that tree the bench read the
figures below (`signoff sim signoff/tusring.toml loop --corner C --out /tmp/lu_C -j 1`,
2026-12-24, the three corners side by side beside the faults stage of that CI run, load up
to 14).

| corner    | whole bench | step_pre_spread_ps | step_err_pct | dz_margin_ps | lock_us (settling) |
|-----------|-------------|--------------------|--------------|--------------|--------------------|
| typ       | 18.4        | 2.52               | 3.61         | 70.83        | 0.038              |
| slow_hot  | 20.5        | 0.92               | 14.45        | 36.01        | 0.116              |
| fast_cold | 21.7        | 4.84               | 8.25         | 56.91        | 0.040              |

In the CI run of eb76525 (`.ci/run` on a clean clone, 2026-12-24, 57 minutes, every bench at
once on 8 cores) the bench took 24.6 / 27.2 / 29.7 minutes, its transistor run 19.4 / 20.4 /
22.3 and its settling run 10.1 / 7.7 / 9.0, with the figures of the table above.
