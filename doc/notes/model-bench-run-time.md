# Model bench: more than 10 minutes a corner

**Seen** (`signoff sim signoff/tusring.toml model --corner C --out build/model_C`, typ, slow_hot,
fast_cold, 2026-12-22, on a machine with load 6 to 8 of 8): run_min 11.4, 11.9 and 13.2 against
the 10 minutes a corner on one core that the plan's CI budget allows the model bench
("tusring: architecture", section "Budgets").

**Cause** (the bench's own run_s_ figures): the ring's two runs (156 s at typ, 263 s at
fast_cold; the 16-band static run alone 94 s at typ and 158 s at fast_cold), the pfd's dead zone
swept like the pfd bench's full monotonic check (5 ps steps to 200 ps, 20 ps to 500 ps: 80 s),
fifteen searches of 16.5 us (about 17 s each) and the monitor run (87 us, 80 to 94 s). The
model runs take about 110 time steps a reference cycle, most of them after the edges of clk_s
and the pulse window (ngspice's step cut after each breakpoint), even while the search holds
the sampler path off.

**Fix**: the pfd's sweep for the model is 30 to 160 ps in 5 ps steps with the 1 ps fine steps
(bench/pfd.py's measure() takes the coarse offsets; the edge is read to 1 ps as before; every
corner's dead zone, 59 to 103 ps, lies inside), and the ring's vctrl ramp lasts 60 ns instead of
100 ns (the fit's largest residual 0.13 ps against 0.10 ps at typ). The runs
`signoff sim signoff/tusring.toml model --corner C --out build/model_r1_C` (2026-12-22, the three
corners side by side, load 2 to 3 of 8) took 10.19, 11.14 and 11.81 min: the pfd 40 to 43 s,
the ring 117 s at typ and 217 s at fast_cold. Tried and not kept: a 1 ns step bound in the model
runs (as many steps, about 110 a cycle, and two searches' outcomes moved at typ), .save of the
written vectors alone (no faster), KLU in the block decks (the static band run at typ gave
"singular matrix" warnings, which fail the bench; at slow_hot the ramp run too).

**Open**: still above 10 minutes. What is left is the searches (252 s at every corner) and the
static band run at fast_cold; neither shortens without fewer edges a cycle in the model or
fewer search points.

**One more trial (not kept)**: the sampling clock's, the pulse window's and clk_d's sources with
20 ps edges instead of 1 ps cut one search run (N = 32, factor 0.9796, typ) from 196,667 to
168,645 time points and from 14.2 to 11.9 s of analysis (ngspice `rusage`, a copy of the typ
run's deck, 2026-12-22): about 40 s a corner over the 15 searches, not enough to bring slow_hot
and fast_cold under 10 minutes, and it moves the sampling instant the held-value fit was taken
at, so it would need the fit and every model figure checked again. The steps cluster in the
0.5 ns after each of those edges.
