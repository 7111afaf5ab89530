# Review table

One table for the two reviews and the second review's cases: the findings R1 to R8 of the
design review of the plan ("tusring: design review of the plan"), the cases 1 to 5 of the second
review of the plan, and the findings F1 to F14 of the review of the first cut ("Review of the
first cut"). Each has the test or run that answers it and its status in this project; a status
names the run that made its figure. "`signoff sim … BENCH --corner C`" stands for `signoff sim
signoff/tusring.toml BENCH --corner C`, run on this machine on the date given. Corner figures
read typ / slow_hot / fast_cold.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| R1 dead zone plus residual | row `dead_zone_margin` (loop bench, every corner: the smaller pfd side for DZ − \|ε\|, the larger for T/2 − DZ − \|ε\|); row `dead_zone` (pfd bench); benches `loop_dzp`, `loop_dzn` (the loop started with divclk ±DZ from clk_d, the ring at N·fref, N = 32; `make starts`) | met in lock at every corner: margin 74.36 / 44.13 / 56.74 ps with residual −0.64 / −9.12 / +2.26 ps and dead zone 75–77 / 100–103 / 59–61 ps (`signoff sim … loop --corner C` and `… pfd --corner C`, 2026-12-22, after the lock-test repair F1). The ±DZ start runs locked at every corner in 0.067 to 0.158 µs with no helper pulse after lock (`signoff sim … loop_dzp\|loop_dzn --corner C`, 2026-12-22, run before the lock-test repair F1 and not run again since) |
| R2 range at the corners | rows `range_low`, `range_high`, `band_overlap` (tuning bench, every corner) | met at every corner: fmin 1.829 / 1.524 / 2.211 GHz, fmax 4.099 / 3.400 / 4.892 GHz, overlap 60.0 / 52.4 / 66.5 % (`signoff sim … tuning --corner C`, 2026-12-22). The tuning bench's ring runs up to 4.6 % faster than the same band in the loop deck (design note "Tuning: the tuning bench's ring runs up to 5% faster than the ring inside the loop"): open for the next issue's tuning bench |
| R3 divider slower than the ring's top | row `divider_range` (divider bench, every corner: 1.1 × the ring's top, every initial state, nsel switched mid-count) | met at every corner: 0 miscounts in 30 runs a corner (`signoff sim … divider --corner C`, 2026-12-22) |
| R4 loop-gain spread | rows `bandwidth`, `peaking` (model bench, each N at both ends of the lock window, every corner) | open (next issue): not measured yet. The model bench measures what the loop gain is made of at each corner (K_vco at the preset and the lock point of every band, the sampler's held slope, the pulser's charge per held mV, R1) and the gm table is generated from them (case 3 below) |
| R5 divclk and act crossing into clk_l | logic bench, group `edges` (divclk edges at 0, ±10 and ±100 ps from clk_l's edges and a 100 ppm sweep over 24 windows); the monitor rows on the model, the logic through d_cosim | met for the RTL: every count within one, and act sticky in the pfd until act_clr, sampled on clk_l's falling edge through two flops (`signoff sim … logic --corner typ`, 2026-12-22: failures = 0 of 200 checks). The RTL runs with no delays: the checks show the Gray-code counting and its one-count bound, not metastability. On the model: the logic through d_cosim (Icarus) counts the model's divclk and samples its act: lock, the monitor's flag and the re-lock come out as in the logic bench at typ and slow_hot (rows below; `signoff sim … model --corner C`, 2026-12-22) |
| R6 band search ending on a band that can't reach | row `band_search` (model with logic: searches from reset over targets swept across one band step, five a N, each N, every corner); logic bench, group `search` (behavioural ring, process factors 0.83 / 1 / 1.2, nine targets a N) | logic bench: 0 misses in 81 searches (2026-12-22). Model: 0 / 7 / 9 of 15 searches miss (pending): the search counts at the preset vctrl, which sits off the bands' frequency middle (slow_hot lock points at 0.77 to 0.95 of the band's span, fast_cold 0.16 to 0.24), and at fast_cold five searches end in a helper and sampler limit cycle (design notes "Model: at slow_hot the band search leaves the lock point high in the band", "Model: helper and sampler in a limit cycle after some searches"; `signoff sim … model --corner C`, 2026-12-22). Open: the preset and varactor repairs of the next issue (F14). The model run locked at −40 °C and ramped to 125 °C is not run yet |
| R7 monitor flagging the acquisition window | row `monitor_quiet` (logic on the model: a long run in lock, then a 0.5 % error, a re-lock, and the first window after it); logic bench, group `monitor` | logic bench: ten windows in lock quiet, the first window after a re-lock quiet, windows outside lock never flag (2026-12-22). Model: 0 false flags at typ and slow_hot over six windows in lock and the first window after a re-lock; a 0.5 % error flagged in 3.8 µs; not measured at fast_cold, where the monitor run's loop never locks (pending; `signoff sim … model --corner C`, 2026-12-22) |
| R8 transistor loop fits CI | the loop bench's `run_min` at every corner; the model bench's `run_min`; the CI log's time for the whole run | loop bench 26.0 / 29.6 / 32.9 minutes (1.2 / 1.6 / 1.2 µs runs; `signoff sim … loop --corner C`, 2026-12-22), each within 35; model bench 10.2 / 11.1 / 11.8 minutes (three corners side by side; `signoff sim … model --corner C`, 2026-12-22), over the 10 asked (pending `model_bench_time`, design note "Model bench: more than 10 minutes a corner"). In `.ci/run` on a clean clone of commit ab279de (2026-12-22, 8 cores) the loop bench took 26.3 / 33.2 / 34.4 minutes (fast_cold within 35 by 0.6), the model bench 10.5 / 11.9 / 12.8, and `make test` 4065 s in all; the CI time of the final commit is in the issue's closing note |

## Second review of the plan: its cases

| Case | Test or run | Status |
|---|---|---|
| 1 helper too weak to pull the loop off a wrong ring edge | benches `loop_dzp`, `loop_dzn`, `loop_t7p`, `loop_t7n`, `loop_tp`, `loop_tn` (`make starts`: the loop started at ±DZ, ±0.7 T and ±T of phase error with the ring at N·fref, N = 32) | open for N = 24 and 28 (not run: the loop bench is at N = 32). At N = 32 the loop locked from every start at every corner in 0.067 to 0.345 µs, after at most 6 helper pulses and none after lock (`signoff sim … loop_… --corner C`, 2026-12-22, run before the lock-test repair F1 and not run again since) |
| 2 a real frequency error drops lock before the monitor can flag it | logic bench, group `monitor` (act and divclk from one frequency offset); row `monitor_detect` on the model | built: the monitor's window running when act raises loss of lock goes on and may flag, and the sequencer waits for its verdict before a re-search. Logic bench: a 0.5 % error flagged 3.2 to 9.6 µs after it starts at window cycles 10, 320 and 600, and −0.5 % too; the re-search starts the cycle after the flag (2026-12-22). Model: a 0.5 % error forced on the ring (vctrl frozen, the sampler path as if dead) flagged 3.8 µs after it starts at typ and slow_hot, through a loss of lock raised by act; not measured at fast_cold (no lock; `signoff sim … model --corner C`, 2026-12-22) |
| 3 the loop-gain budget leaves out K_vco's change over process | the gm code from `gm_table` (rtl/gm_table.sv, generated by model/gm_table.py from the model bench's block figures at the three corners, model/figures/) indexed by nsel and the band in use; logic bench, group `regs` (gm equals the table) | built: rtl/gm_table.sv generated from K_vco at each band's lock point, the sampler's held slope and the pulser's charge per held mV at the three corners (model bench, `signoff sim … model --corner C`, 2026-12-22), each entry aimed at 5 MHz; the logic bench checks gm against the table. Open: one entry (N = 32, band 6, held at fast_cold only) gives 8.92 MHz even at code 1, above 8 MHz; most entries are code 1, where the pulser's 6 to 12 fC a cycle is far below one helper pulse (about 59 fC), the limit cycle that fails lock_time at fast_cold |
| 4 bands too narrow to hold lock over drift at N = 24 | a model run locked half a band step off centre and drifted 3 % each way | open (next issue): not run yet. The varactor's change is 3.0 bank LSBs, short of the 3.5 the case asks |
| 5 loss of the reference can't be reported | logic bench, groups `refloss` and `watchdog` | built and met in the logic bench: the lock pin falls 264 ns (clk_l stopped low) and 319 ns (stopped high) after the reference stops, with no clk_l edge, and returns only on a clk_l edge; no false alarm with divclk from 45 to 210 MHz (2026-12-22) |

## Review of the first cut

| Finding | Test or run | Status |
|---|---|---|
| F1 a drifting loop read as locked | `python3 tests/run.py` (part of `make test`), cases lock_clean, lock_drift_5ppm, lock_drift_12ppm, lock_drift_50ppm, lock_slip_0p9us, lock_missing_edge_1p0us (tests/cases/, generated by tests/gen_cases.py); the loop and model benches' lock rule (bench/lockmeas.py: in the final window, fitted frequency error ≤ 10 ppm, no slip, every edge within 10 ps of the window's mean) | met in the test: the 50 and 12 ppm drifts and both slips read not locked, the clean lock and the 5 ppm drift read locked (failures = 0, 2026-12-22). Loop bench: locked at 0.576 / 0.747 / 0.354 µs with 8.5 / 2.87 / 1.72 ppm in the final 0.4 µs; slow_hot read 15.7 ppm in a 1.2 µs run (a settling tail, design note "Loop: a slow settling tail reads as a frequency error at slow_hot") and runs 1.6 µs since (`signoff sim … loop --corner C`, 2026-12-22) |
| F2 helper pulses counted only after lock | test case lock_late_limit_cycle (a limit cycle of 0.32 µs); the loop bench counts up and dn pulses over the fixed final 0.4 µs | met: the case reads 1 pulse in the window and not locked; loop bench 0 pulses in the final window at every corner (16 / 23 / 7 from the release; same runs as F1) |
| F3 divider residual from other runs' constants | divider bench | met: residual_ps, residual_iso25_ps and their constants removed; the loop bench measures the residual in place (−0.64 / −9.12 / +2.26 ps, same runs as F1) |
| F4 dead zone assumes a monotonic pfd; margin uses one side | pfd bench (`dz_monotonic`; 5 ps steps to 200 ps, 20 ps to 500 ps, 1 ps at the edge: a pass or gap of 5 ps below 200 ps, or 20 ps above, is seen); test cases pfd_monotonic, pfd_hole_80_120, pfd_hole_5ps; the loop's margin from both sides | met: monotonic at every corner, dead zone up / dn 75 / 77, 100 / 103, 59 / 61 ps (`signoff sim … pfd --corner C`, 2026-12-22); a non-monotonic pfd prints no dz_ps, so the row reads not measured (test cases) |
| F5 K_vco and ring fit at 0.9 V | tuning bench: K_vco at the preset (loop_filter's level, measured in the same run) and at each N's lock point; ring bench: a fit at the preset and at each N's lock point; model bench: K_vco of every band across vctrl | met: preset 0.799 / 0.773 / 0.831 V; K_vco at N = 32, preset / lock point 1688 / 1692, 1248 / 1481, 1487 / 1806 MHz/V; ring rows met at all six fit points at every corner (`signoff sim … tuning\|ring --corner C`, 2026-12-22). The slope where the loop runs is over twice the one gm code 3 was chosen from (design note "Loop: K_vco where the loop runs is more than twice the slope its gm code was chosen from"): the gm table (case 3) answers it in the model; the transistor loop bench still runs code 3 |
| F6 pulse width not held over corners | sspd bench's charge per held mV at every corner | open (next issue). The model bench measures it: effective pulse width 1.01 / 1.51 / 0.79 ns, pulser charge at code 1 0.058 / 0.069 / 0.062 fC per held mV (`signoff sim … model --corner C`, 2026-12-22) |
| F7 pulser leaks into vctrl outside 0.6 to 1.2 V | sspd bench sweeping vctrl | open (next issue) |
| F8 comparator kicks the hold nodes inside the pulse | sspd bench | open (next issue) |
| F9 npn13G2 above its VCE limit | each block's worst VCE from its bench | open (next issue) |
| F10 ideal capacitors for the taps on pairs 2 and 3 | node_phase with real dummy taps | open (next issue) |
| F11 supply pushing equals K_vco | tuning bench's pushing at the lock point | open (next issue) |
| F12 shared tail reference bare | bias decoupling | open (next issue) |
| F13 jitter budget | the noise budget (model bench) | open (next issue): the plan's budget reads ring ≈ 3 ps |
| F14 varactor's curve a step (K_vco about 10:1 across a band) | tuning bench at 20 or more vctrl points a band | open (next issue). The model bench fits the curve as three steps (0.1 to 0.24 ps of residual) |
