# Tuning bench: 16 to 22 minutes a corner on 32 codes

**Seen**: with the half-step bit the tuning bench sweeps 32 codes in place of 16, and its ring
takes ib from bias_cgm. Alone (one ngspice run at a time, load 8 to 9 of 8 cores from other
runs, 2026-12-24) it took 21.06 minutes at typ (build/tun_typ) and 21.96 at fast_cold
(build/tun_fast_cold), against 7.5 to 9 minutes before on 16 bands. The staircases took 19
and 17 of those minutes, about 2 s a level over 544 levels.

**Cause**: twice the codes, each with the preset as a level of its own, and about 1.5 times
the time a time point on the deck with bias_cgm (2.3 ms against 1.55 ms).

**Fix, in part**: every code's grid stops at the corner's GRID_TOP (0.8 V at typ, 1.0 V at
slow_hot, 0.75 V at fast_cold), 0.2 V or more above the top of the linear spans, and the bench
fails when a span reaches it. The flat top above it measures no row. This leaves 384, 464 and
352 levels at typ, slow_hot and fast_cold. The points read below the top are the same as on
the longer grid, because the staircase rises and a level does not see those after it.

| Corner | Run | Grid top | run_min |
|---|---|---|---|
| typ | build/tun_typ | 1.25 V (even), 0.85 V (odd) | 21.06 |
| fast_cold | build/tun_fast_cold | 1.0 V (even), 0.85 V (odd) | 21.96 |
| slow_hot | build/tun2_slow_hot | 1.0 V (even), 0.85 V (odd) | 16.49 |
| fast_cold | build/tun2_fast_cold | 0.75 V | 19.46 |
| typ | build/tun2_typ | 0.8 V | 14.26 |

**Open**: the bench stays above its earlier 7.5 to 9 minutes alone. The remaining cost is in
the staircases themselves (50 points a cycle, 8 cycles a level and a 4 ns start a code), which
set the accuracy of every figure, and in bias_cgm.
