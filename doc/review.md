# Review table

The findings R1 to R8 of the design review of the plan ("tusring: design review of the plan"),
each with the test or run that answers it and its status in this project. A status names the run
that made its figure.

| Finding | Test or run | Status |
|---|---|---|
| R1 dead zone plus residual | row `dead_zone_margin` (loop bench, every corner, `loop.dz_margin_ps`); row `dead_zone` (pfd bench); benches `loop_dzp`, `loop_dzn` (the loop started with divclk ±DZ from clk_d, the ring at N·fref, N = 32; `make starts`) | met in lock at every corner: dead-zone margin 75.7 / 45.8 / 58.9 ps with residual −1.3 / −7.4 / +2.1 ps and dead zone 77 / 103 / 61 ps (typ / slow_hot / fast_cold; `signoff sim signoff/tusring.toml loop --corner C`, 2026-12-22). Started at +DZ and −DZ (measured start +79 / −75.6 ps typ, +103.6 / −102.6 slow_hot, +62.3 / −58.7 fast_cold) the loop locked at 0.090 / 0.087, 0.158 / 0.137 and 0.113 / 0.067 µs, with at most 3 helper pulses and none after lock (`signoff sim … loop_dzp|loop_dzn --corner C`, 2026-12-22) |
| R2 range at the corners | rows `range_low`, `range_high`, `band_overlap` (tuning bench, every corner) | met at every corner: fmin 1.829 / 1.524 / 2.211 GHz and fmax 4.099 / 3.400 / 4.892 GHz (typ / slow_hot / fast_cold), overlap 60 / 52 / 66 % (`signoff sim … tuning --corner C`, 2026-12-21; the same in `.ci/run` on a clean clone of commit 30207cf, 2026-12-22) |
| R3 divider slower than the ring's top | row `divider_range` (divider bench, every corner: 1.1 × the ring's top, every initial state, nsel switched mid-count) | met at every corner: 0 miscounts over 30 runs a corner at 4.51 / 3.63 / 5.61 GHz in and 1.5 GHz, every initial state, nsel switched mid-count (`signoff sim … divider --corner C`, 2026-12-21, after the TSPC output fix; repeated on the divider's final cut, commit 4c85b1c, by the divider helper's run that day, which also counts partial glitches as misses; again 0 at every corner in `.ci/run` on a clean clone of commit 30207cf, 2026-12-22) |
| R4 loop-gain spread | rows `bandwidth`, `peaking` (model bench) | not built yet: the model comes with the next issue; listed in `signoff/pending` |
| R5 divclk and act crossing into clk_l | logic bench with divclk edges near clk_l edges; monitor rows on the model with d_cosim | not built yet: the logic comes with the next issue; the pfd's act is sticky until act_clr (pfd bench prints `act_ok`) |
| R6 band search ending on a band that can't reach | row `band_search` (model with logic); a model run locked at −40 °C and ramped to 125 °C | not built yet (model and logic); the tuning bench prints the bands' spans and overlap |
| R7 monitor flagging the acquisition window | row `monitor_quiet` (logic on the model) | not built yet (logic and model) |
| R8 transistor loop fits CI | the typical loop's run time (`run_min`, printed by the loop bench) and the CI log's time for the whole run | the loop bench (1.2 µs at 25 points a ring cycle) took 25.2 minutes at typ, 22.8 at slow_hot and 33.2 at fast_cold, each on one core of a machine running eight simulations (`signoff sim … loop --corner C`, 2026-12-22). In `.ci/run` on a clean clone of commit 30207cf (2026-12-22, 8 cores) the loop bench took 25.0 / 22.7 / 33.8 minutes (typ / slow_hot / fast_cold, its `run_min`) and `make test` 2767 s in all, verdict SIGNOFF OPEN with every failed item pending. Met for the typical loop; fast_cold is within 35 minutes by 1.2 |
