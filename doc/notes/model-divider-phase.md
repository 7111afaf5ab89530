# Model: the divided clock's phase not tied to the ring's crossings

**Seen** (model lock runs with the logic, typ block figures, 2026-12-22, a development run of
bench/model.py's lock test): the loop never locked at N = 32; the held value swung full scale,
and every few cycles a helper pulse threw the ring's phase by about 0.3 cycle. At N = 24 and 28 the
same after the first fix below.

**Cause**: the model integrated the divided clock's phase (thd) on its own from an arbitrary start,
so the divider's edge sat a fraction of a ring cycle away from the crossing it counts: the helper's
zero lay 0.44 cycle (137 ps) from the sampler's lock point, beyond the 75 ps dead zone, the case
of the review of the plan, R1. A real divider counts whole ring crossings. Second, after the logic
wrote NSEL, the model's divider changed N mid-run, which moved the divided phase by a non-whole
number of ring cycles again.

**Fix**: the divider's phase starts a whole count (cnt0) from a ring crossing, thd = (th - 0.5 -
cnt0)/N (model/tusring_model.sp), and divides by the run's N throughout; bench/model.py checks
that the logic's nsel ends at that N. The helper's zero then sits 0.7 to 3 ps from the sampler's
lock point (typ block figures), and the lock runs locked at every N (development run, typ).
