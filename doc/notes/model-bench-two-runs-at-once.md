# Model bench: 21 minutes a corner, one run at a time

**Seen** (`signoff sim signoff/tusring.toml model --corner typ --out build/model_before_typ -j 1`,
2026-12-23, load average 8 to 10 of 8 cores): run_min 21.12. The bench's own times (s):

| Step | Before |
|---|---|
| ring: two ramps in one deck, 16 bands in one deck | 150, 321 |
| sampler, pulser, pump, divider, pfd | 33.7, 70.1, 8.8, 21.4, 51.8 |
| noise measurement | 185.4 |
| lock runs (3), searches (15), drifts (4), monitor | 20, 236, 60, 96.5 |

At slow_hot the same bench took 121 s for the ramps and 628 s for the 16-band deck (the run was
stopped after its blocks).

**Cause**: every run waited for the one before it, and the two ring decks, 471 s at typ, came
first. The model runs take about 116 time steps a reference cycle in a search, 15 after each
analog edge of the reference's sources: clk_s falling and rising, clk_d rising and falling, the
pulse window's two edges.

**Fix**: the bench runs two ngspice processes at once (JOBS), longest first: the ring's ramps
one band a deck and the static bands eight a deck (four independent runs, each in a subfolder
of its own), the other blocks beside them, the noise measurement as soon as the ring is
fitted, then the 29 model runs. measure() keeps one run at a time for the loop bench. clk_d
falls with clk_s's rise, which takes one edge's steps off each cycle (a search at typ from
191,360 to 166,193 time points; the monitor run, mostly in lock, kept its 917,283).
The eight-band decks take 119 to 144 s each, so the two together cost less than the 16-band
deck did (266 against 321 s at typ, 249 against 628 s at slow_hot).

**Results** (`signoff sim signoff/tusring.toml model --corner C --out build/model_new_C -j 1`,
2026-12-23, load average 6 to 10): run_min 8.60, 8.61 and 9.02 at typ, slow_hot and
fast_cold, model_cpu_min 16.90, 17.07 and 17.46. The ring's fit moved by 0.001 ps and the
bandwidths by at most 0.001 MHz. The lock times moved by -2.3 to +1.3 % because of the clk_d
edge. Search misses (0, 2, 3), peaking, jitter, flag time, false flags and drift held are the
same figures as before.

**Tried, not kept**: the static band run at a 7.5 ps step (periods 0.30 to 0.43 ps longer
than at 5 ps at typ, more than the fit's residual); stopping it at 12 ns (band 15 at slow_hot
keeps only 13 crossings after the start-up, the least the settling check needs); the bank as
bit weights with a quadratic term fitted to 6 to 10 bands (0.1 to 0.35 ps off).
