# Review table

The findings R1 to R8 of the design review of the plan ("tusring: design review of the plan"),
each with the test or run that answers it and its status in this project. A status names the run
that made its figure.

| Finding | Test or run | Status |
|---|---|---|
| R1 dead zone plus residual | row `dead_zone_margin` (loop bench, every corner, `loop.dz_margin_ps`); row `dead_zone` (pfd bench); loop runs with the helper starting at ±DZ at N = 32 | R1_STATUS |
| R2 range at the corners | rows `range_low`, `range_high`, `band_overlap` (tuning bench, every corner) | R2_STATUS |
| R3 divider slower than the ring's top | row `divider_range` (divider bench, every corner: 1.1 × the ring's top, every initial state, nsel switched mid-count) | R3_STATUS |
| R4 loop-gain spread | rows `bandwidth`, `peaking` (model bench) | not built yet: the model comes with the next issue; listed in `signoff/pending` |
| R5 divclk and act crossing into clk_l | logic bench with divclk edges near clk_l edges; monitor rows on the model with d_cosim | not built yet: the logic comes with the next issue; the pfd's act is sticky until act_clr (pfd bench prints `act_ok`) |
| R6 band search ending on a band that can't reach | row `band_search` (model with logic); a model run locked at −40 °C and ramped to 125 °C | not built yet (model and logic); the tuning bench prints the bands' spans and overlap |
| R7 monitor flagging the acquisition window | row `monitor_quiet` (logic on the model) | not built yet (logic and model) |
| R8 transistor loop fits CI | the typical loop's run time (`run_min`, printed by the loop bench) and the CI log's time for the whole run | R8_STATUS |
