# Tuning bench: 13 CPU minutes at typ

**Seen**: in the CI run of eb76525 the tuning bench used 39.0 CPU minutes over the three
corners in the spec stage and 25.3 more in the faults stage, where the bank fault reruns it at
every corner. Alone at typ (`signoff sim signoff/tusring.toml tuning --corner typ`, commit
3314411, 2026-12-24, load average 8 to 12 of 8 cores from other runs) it took 12.92 CPU
minutes and 7.08 minutes wall, two ngspice runs at once.

**Cause**: the grid's staircases took 699 s of the 830 s of ngspice time (450,000 time points),
the lock point search 42 s and the K_vco and pushing runs 89 s. Every run sits at its step
bound, 50 points a cycle of an upper bound that holds at every corner (5.3 GHz for band 0), so
the ring took 65 to 80 points a cycle at typ and more at slow_hot. Each of the 26 levels of a
band was held 5 ns, 10 to 20 cycles, where the measurement needs 5 crossings.

**Fix**:
- The step bound is 50 points a cycle at the band's top at the corner (`F_TOP_GHZ`: band 0 at
  1.5 V plus about 5 %: 4.3, 3.6 and 5.3 GHz at typ, slow_hot and fast_cold against the 4.09,
  3.41 and 4.89 GHz read), 52 to 58 points a cycle at typ.
- Each level of the grid is held 0.5 ns and then 9 cycles at the band's top, and is measured
  after those 0.5 ns (at least 5 crossings down to 0.56 of the top; the band's bottom lies
  above 0.8 of it at typ, and the bank fault puts band 15 16 % lower at fast_cold, design
  note "Fault: the bank fault was not caught at fast_cold").
- The preset stays last, after 1.5 V, held 5 ns and measured after 1 ns as before: after the
  1 V fall the varactor gates' bias (68 kohm) is still recovering, and the preset reads 6 to
  11 MHz above the grid's line at typ, as the band choice has taken it so far.
- One band a deck, one ngspice run at a time (`PROCS` = 1).
- The lock point search and the K_vco and pushing runs are unchanged single 14 ns transients,
  now at the corner's step bound.

**Results** at typ, before (3314411) and after (this change), both with `signoff sim
signoff/tusring.toml tuning --corner typ`, 2026-12-24:

| Figure | Before | After |
|---|---|---|
| CPU minutes (wall) | 12.92 (7.08, two runs at once) | 7.54 (7.71, one run) |
| Grid / lock search / K_vco and pushing (s) | 699 / 42 / 89 | 369 / 29 / 63 |
| fmin_ghz | 1.8789 | 1.8783 |
| fmax_ghz | 4.0917 | 4.0898 |
| overlap_pct (pair) | 49.36 (7) | 49.29 (7) |
| span_steps_min | 2.202 | 2.198 |
| band N = 24, 28, 32 | 9, 6, 3 | 9, 6, 3 |
| f_preset (GHz) | 2.4290, 2.7671, 3.2157 | 2.4275, 2.7654, 3.2135 |
| vctrl_lock (V) | 0.4369, 0.5223, 0.4682 | 0.4383, 0.5238, 0.4693 |
| K_vco at the preset (MHz/V) | 635.4, 833.8, 1144.1 | 635.0, 834.0, 1143.1 |
| K_vco at the lock point (MHz/V) | 651.1, 798.8, 1150.3 | 649.7, 796.6, 1148.8 |
| pushing (MHz/V) | -70.9, -65.4, -100.1 | -70.5, -64.8, -100.1 |
| K_vco spread over the window (%) | 3.21, 2.65, 1.86 | 2.88, 2.30, 1.32 |
| window mean K_vco (MHz/V) | 625.2, 820.7, 1125.0 | 622.7, 816.0, 1116.0 |
| window vctrl (V) | 0.4019-0.5578, 0.4037-0.5585, 0.4057-0.5602 | 0.4024-0.5589, 0.4044-0.5600, 0.4066-0.5623 |
| amp_min_v | 0.2514 | 0.2514 |

Every grid point reads 0.6 to 5.3 MHz lower than before, the preset 0.9 to 3.4 MHz lower.
About 0.6 MHz at 0.3 V and 0.9 to 1.8 MHz at 1.5 V are trap's step error at 52 to 58 points a
cycle against 65 to 80 (fmin_ghz down 0.6 MHz, fmax_ghz down 1.9 MHz, overlap_pct down 0.07).
On the varactor's slope the shorter wait after each 50 mV step adds a lag of about 3 mV. The K_vco spread is a difference of three 50 mV slopes
that agree within 2 to 4 %, so each slope's 0.2 to 1.5 % move shows as 0.3 to 0.5 points. The
same grid measured after 1 ns in place of 0.5 ns (bands 3 and 9 at typ) gave spreads of 1.61
and 2.90 %, so the figure scatters by that much with the wait and is no sharper at either.

At slow_hot (the same commands with `--corner slow_hot`, 2026-12-24) the bench took 14.16 CPU
minutes (7.75 wall, two runs at once) before and 8.78 (9.04 wall, one run) after. It chose the
same bands (5, 2, 0) and printed every figure, which moved as at typ.

| Figure (slow_hot) | Before | After |
|---|---|---|
| fmin_ghz, fmax_ghz | 1.5306, 3.4058 | 1.5296, 3.4030 |
| overlap_pct (pair), span_steps_min | 55.35 (7), 2.546 | 55.20 (7), 2.536 |
| vctrl_lock (V) | 0.6064, 0.6026, 0.6545 | 0.6087, 0.6045, 0.6563 |
| K_vco at the lock point (MHz/V) | 607.7, 837.9, 1042.5 | 606.0, 835.9, 1039.6 |
| pushing (MHz/V) | -145.4, -189.0, -220.3 | -145.1, -188.7, -218.9 |
| K_vco spread over the window (%) | 2.43, 1.73, 1.16 | 1.96, 1.53, 1.21 |
| window mean K_vco (MHz/V) | 603.6, 830.4, 1054.2 | 601.1, 824.7, 1045.6 |
| amp_min_v | 0.2652 | 0.2652 |

At fast_cold, where the step bound is the same as before (5.3 GHz), the bench took 15.74 CPU
minutes (8.72 wall, two runs at once) before and 10.29 (10.35 wall, one run) after, and chose
the same bands (15, 11, 7). fmin_ghz read 2.3489 and 2.3488, fmax_ghz 4.8920 and 4.8919,
overlap_pct 35.71 and 35.82 (pair 7), span_steps_min 1.689 and 1.692; the lock points, K_vco at
the preset and at the lock point, pushing and amp_min_v read the same, the preset's frequencies
0.3 to 1.3 MHz lower, and the K_vco spread 20.23, 19.68 and 19.12 % before, 19.60, 19.08 and
18.10 % after. Note that here overlap_pct rose by 0.11 points, on the side of its limit: with
the same step, the grid's levels are measured earlier after each step (the lag above).

Every grid level held at least 7 rising crossings where it was measured, at typ, slow_hot
and fast_cold. On a copy with the bank fault (`tb/faults/bank_msb_weight.patch`) at slow_hot the
bench ran to its end in 8.93 CPU minutes with at least 6 crossings a level (bands 8 to 15),
and printed overlap_pct = -108.12 (pair 7), which misses row band_overlap.

**Tried, not kept**:

| Trial (typ) | Saving | What moved |
|---|---|---|
| 35 points a cycle at the band's top (bands 0 and 15) | 14 % of those runs | every point 2.2 to 5.3 MHz lower |
| the preset sorted into the grid | none | the level after it took a 21 mV step, so its lag differed from its neighbours' and K_vco spread for N = 24 read 4.72 % |
