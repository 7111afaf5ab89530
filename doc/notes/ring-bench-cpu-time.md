# Ring bench: 6.2 CPU minutes at typ

**Seen**: in the CI run of eb76525 the ring bench used 24.6 CPU minutes over the three corners.
Alone at typ (`signoff sim signoff/tusring.toml ring --corner typ`, commit 3314411, 2026-12-24,
load average 8 to 12 of 8 cores from other runs) it took 6.17 CPU minutes and 4.35 minutes
wall, two ngspice runs at once for its first step.

**Cause**: the ngspice runs' own times were as follows.

| Step | Runs | Time (s) |
|---|---|---|
| Band ends: 0.3 V, preset and 1.5 V of 16 bands | 48 transients of 14 ns, in two processes | 189 |
| Lock point search | 6 bracket ends, then 5 trials | 56 |
| Six fits: op, AC of the broken-out chain, transient of the ring | 6 decks | 125 |

Every fit's transient also carried the broken-out chain of four stages, banks and taps, which
the AC analysis needs and the transient does not: the chain only reads pair 3 through a B
source, so it was simulated at rest beside the ring, about two thirds of each fit's time.

**Fix**:
- The band ends come from one staircase a band through `tuning.sweep` (the preset first, held
  4 ns from the operating point, then 0.3 V and 1.5 V), at 50 time points a cycle at the
  band's top at the corner (bench/tuning.py's `F_TOP_GHZ`), one process.
- Each fit is two runs: op and AC with the chain, then the ring's transient without it. The
  transient of the N = 24 preset fit read f_tran 0.02 MHz apart and the same phases to 0.001
  deg with and without the chain; its AC file was the same byte for byte.
- The lock search is unchanged; its single transients now take the corner's step bound too.

**Results** at typ, before (3314411) and after (this change), both with `signoff sim
signoff/tusring.toml ring --corner typ`, 2026-12-24:

| Figure | Before | After |
|---|---|---|
| CPU minutes (wall) | 6.17 (4.35) | 2.37 (2.55) |
| Band ends / lock search / fits (s) | 189 / 56 / 125 | 62 / 42 / 46 |
| fit_band (N = 24, 28, 32) | 9, 6, 3 | 9, 6, 3 |
| fit_vctrl_v at the lock points | 0.4375, 0.5220, 0.4683 | 0.4389, 0.5235, 0.4693 |
| stage_gain | 2.8719 | 2.8719 |
| startup_margin | 2.9608 | 2.9608 |
| phase_deg (13 values) | 119.47 to 120.43 | 119.47 to 120.43 |
| predict_err_pct (6 values) | 3.731 to 3.830 | 3.730 to 3.829 |

The lock points moved 1.0 to 1.5 mV up because the single transients now take about 52 points
a cycle at 3.2 GHz in place of 65, and read about 1.5 MHz lower (trap's step error). The fits at
those points moved f_tran by at most 1.3 MHz and phase_deg by at most 0.03 deg.

At slow_hot (the same commands with `--corner slow_hot`, 2026-12-24) the bench took 6.76 CPU
minutes (4.83 wall) before and 2.77 (2.88 wall) after: band ends 215 s and 74 s, fits 129 s and
45 s. It fitted the same bands (5, 2, 0); stage_gain 2.6873 and startup_margin 2.4259 read the
same, phase_deg 119.41 to 120.56 before and after (one value 0.01 deg apart), predict_err_pct
1.864 to 2.094 before and 1.863 to 2.095 after, and the lock points moved 1.8 to 2.4 mV up.

At fast_cold, after this change only, the bench took 3.62 CPU minutes (3.66 wall) and fitted
bands 15, 11 and 7 with stage_gain 2.9908, phase_deg 119.59 to 120.28 and predict_err_pct 5.009
to 5.097. `signoff sim` shows the slow_hot row startup_margin_slow_hot (at most 3) as missed
there at 3.344: that row is judged at slow_hot alone, and the AC run that gives the figure is
the same deck as before.
