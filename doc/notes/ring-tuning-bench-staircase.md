# tuning bench: 25 points a band as single transients took too long

**Seen** (2026-12-23): the review of the first cut (F14) asks 20 or more vctrl points a band.
With one 14 ns transient a point, as the bench ran its five points, 16 bands x 26 points are
416 transients; with the six-slice varactor a transient took 5.5 s alone and 16 to 20 s on
the shared machine (exploration runs of bands 0 and 15 at slow_hot and fast_cold), so one
corner would have taken 40 minutes to two hours.

**Fix** (bench/tuning.py): the grid is one transient a band, vctrl a staircase of the 26 levels
(0.3 to 1.5 V in 0.05 V steps and the preset), each held 5 ns and measured over its last 4 ns
(at least 4 cycles, the two halves agreeing within 0.5%; the worst level read 0.18% at typ),
the bands split over two ngspice processes: about 12 minutes a corner. A hold of 4 ns (3 ns
measured) failed at slow_hot: band 14 at 0.3 V runs at about 1.45 GHz, 4 crossings. The lock point search
and the K_vco and pushing runs stay single 14 ns transients.

**Second failure.** The staircase and a single transient read the same point up to a few MHz
apart (the start-up's self-heating has settled in the staircase), so a lock search bracketed
by staircase points met its target outside the bracket and collapsed onto one end (typ,
N = 32, band 4, 0.75 V). Fix: the bracket's ends are re-measured as single transients first
(and widened by a grid step where an end has changed side) before the regula falsi starts.
