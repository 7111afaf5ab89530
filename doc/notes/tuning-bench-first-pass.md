# Tuning bench: the flat top run only where a span needs it

**Seen**: in the CI run of d758719 the tuning bench took 22.3, 25.4 and 28.3 minutes (typ,
slow_hot, fast_cold) in the spec stage, and the bank fault ran it again at every corner in the
faults stage (15.8, 15.7 and 13.5 minutes). Alone, one ngspice run at a time, it took 12.34
minutes at typ (build/tun0_typ) and 15.55 at fast_cold (build/tun0_fast_cold), 2026-12-25,
`signoff sim signoff/tusring.toml tuning --corner C`.

**Cause**: every code's staircase ran up to the corner's GRID_TOP (0.8 V at typ, 0.75 V at
fast_cold), but every linear span ended at 0.6 V at typ and at 0.5 or 0.55 V at fast_cold.
The levels above the second slope past a span's top read no row: the linear-part rule needs
the slopes of the span and one slope above it that leaves the family.

**Fix**: each code's staircase first runs up to GRID_FIRST (0.7 V at typ, 0.85 V at slow_hot,
0.65 V at fast_cold) with the preset in its place as before. A code whose linear span then
ends less than two slopes (0.1 V) below that top is run again up to GRID_TOP and judged on
that grid alone. The staircase rises, so a level reads the same whatever levels follow it,
and the first pass gives the same points as the whole grid up to its top. The bench prints
`grid_levels` (every code's levels, the preset included) and `grid_codes_full` (the codes run
again).

**Results**: the same commands after the change (build/tun1_typ, build/tun1_fast_cold,
2026-12-25). The two runs of a corner printed the same figures, except `amp_min_v`, the least
amplitude over the runs, which lay on the flat top at 0.8 V (typ) and 0.7 V (fast_cold).

| Figure | typ before | typ after | fast_cold before | fast_cold after |
|---|---|---|---|---|
| grid levels (codes run again) | 384 | 320 (0) | 352 | 288 (0) |
| run_min | 12.34 | 12.01 | 15.55 | 15.42 |
| cpu_min (ngspice) | 12.30 | 11.99 | 15.50 | 15.39 |
| fmin_ghz, fmax_ghz | 1.8539, 4.0291 | the same | 2.3065, 4.8954 | the same |
| overlap_pct (pair) | 71.66 (30) | the same | 56.06 (14) | the same |
| overlap_coarse_pct (pair) | 44.45 (28) | the same | 31.44 (14) | the same |
| step_of_span (pair) | 0.294 (0) | the same | 0.349 (14) | the same |
| band N = 24, 28, 32 | 19, 12, 6 | the same | 31, 22, 15 | the same |
| lock points, K_vco, pushing, windows | | the same | | the same |
| amp_min_v | 0.2509 | 0.2513 | 0.2463 | 0.2466 |

The wall and CPU times moved by less than the levels because the machine's speed moved
between the runs (load 3 to 8 of 8 cores from other work). Run one after another on the
same load, code 5's staircase at typ took 20.3 and 18.8 s before (6814 time points) and 17.4 and
16.6 s after (5800), 13 % less. The grid holds about four fifths of the bench's time, and the
lock point search and the K_vco and pushing runs the rest, which this change leaves alone.
The whole bench at typ before (commit 6b94611, in a copy of that tree) and after, the two
started together on the same load (build/pair0_typ and build/pair1_typ, 2026-12-25), took
11.78 and 10.35 minutes (cpu_min 11.78 and 10.34), the grid 9.2 and 7.8 minutes, and printed
the same figures but amp_min_v.

At slow_hot the first pass to 0.9 V (build/tun1_slow_hot, 2026-12-25) ran 432 levels with no
code run again and took 16.09 minutes. Its spans ran from 0.35 V to 0.70 V, 0.75 V for codes
0 and 1, and fmin_ghz 1.5141, fmax_ghz 3.3522, overlap_pct 64.13 and step_of_span 0.309 read
as in the CI run of d758719. GRID_FIRST at slow_hot is 0.85 V, two slopes above the highest
span. With it (build/tun2_slow_hot, 2026-12-25) the bench ran 416 levels in 14.39 minutes
and printed the same figures as build/tun1_slow_hot, except amp_min_v (0.2311, then 0.2312).

No run at any corner sent a code up to GRID_TOP again. That path is run only by the test
`test_first_pass_runs_again` (tests/test_tuning.py), on synthetic curves with the simulations
replaced: code 5, linear up to 0.7 V at typ, alone runs again up to 0.8 V, and grid_levels
reads 322.

## The bank fault

The bank fault (tb/faults/bank_msb_weight.patch) was planted in a copy of the project with
this bench, and `signoff sim signoff/tusring.toml tuning --corner C` ran on it to the end
(2026-12-25, /tmp/bankfault). The following table gives its rows.

| Corner | overlap_pct (pair) | span_steps_min | grid levels (codes run again) | run_min | band_overlap |
|---|---|---|---|---|---|
| typ | -166.25 (15) | 0.479 | 320 (0) | 10.98 | missed |
| slow_hot | -169.55 (15) | 0.478 | 416 (0) | 13.03 | missed |
| fast_cold | -215.40 (15) | 0.401 | 288 (0) | 13.48 | missed |

At slow_hot the faulty ring also missed range_high (3.1968 GHz), and no code held 3.2 GHz in
its linear span, so N = 32's figures were left out with that reason.

The fault's row is read on the tuning bench, which measures every code's linear span, so the
fault still runs this bench at every corner. No shorter bench measures that figure. A split
that moves the lock points, K_vco and pushing into a second bench would need that bench to
run the grid again for the codes about each target, about half the codes, so the spec stage
would take more CPU time than the faults stage saves.
