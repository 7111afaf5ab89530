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
| R4 loop-gain spread | rows `bandwidth`, `peaking` (model bench: the fitted model's sampled linear transfer, model/loop_lin.py, each N at both ends of its band's lock window, the gm table's code, every corner) | met at every corner: bandwidth 3.85–5.97 / 3.80–5.43 / 4.33–7.03 MHz, peaking 1.32–1.73 / 1.26–1.55 / 1.37–1.85 dB (`signoff sim … model --corner C`, 2026-12-23, the sliced varactor, the replica preset and the regenerated gm table: code 1 in every entry) |
| R5 divclk and act crossing into clk_l | logic bench, group `edges` (divclk edges at 0, ±10 and ±100 ps from clk_l's edges and a 100 ppm sweep over 24 windows); the monitor rows on the model, the logic through d_cosim | met for the RTL: every count within one, and act sticky in the pfd until act_clr, sampled on clk_l's falling edge through two flops (`signoff sim … logic --corner typ`, 2026-12-22: failures = 0 of 200 checks). The RTL runs with no delays: the checks show the Gray-code counting and its one-count bound, not metastability. On the model: the logic through d_cosim (Icarus) counts the model's divclk and samples its act: lock, the monitor's flag and the re-lock come out as in the logic bench at typ and slow_hot (rows below; `signoff sim … model --corner C`, 2026-12-22) |
| R6 band search ending on a band that can't reach | row `band_search` (model with logic: searches from reset over targets swept across one band step, five a N, each N, every corner); logic bench, group `search` (behavioural ring, process factors 0.83 / 1 / 1.2, nine targets a N) | logic bench: 0 misses in 81 searches (2026-12-22). Model: 0 / 2 / 3 of 15 searches miss (pending; `signoff sim … model --corner C`, 2026-12-23), each at an end of the range (slow_hot N = 32 in band 0 at 0.78 and 0.86 of its span, fast_cold N = 24 in band 15 at 0.15 and 0.23, fast_cold N = 32 at 0.25); every search locked. The preset now follows the varactor (design note "Preset: a divider of vdd missed the varactor's steps over the corners"); a band step is about 0.45 of a band's span, so the ends need more range or a finer step. The model run locked at −40 °C and ramped to 125 °C is not run yet |
| R7 monitor flagging the acquisition window | row `monitor_quiet` (logic on the model: a long run in lock, then a 0.5 % error, a re-lock, and the first window after it); logic bench, group `monitor` | logic bench: ten windows in lock quiet, the first window after a re-lock quiet, windows outside lock never flag (2026-12-22). Model: 0 false flags at every corner over six windows in lock and the first window after a re-lock; a 0.5 % error flagged in 3.16 / 3.8 / 3.16 µs (`signoff sim … model --corner C`, 2026-12-23) |
| R8 transistor loop fits CI | the loop bench's `run_min` at every corner; the model bench's `run_min`; the CI log's time for the whole run | open (pending `loop_bench_time`, `model_bench_time`): with the sliced varactor the loop bench's main run took LOOP_TYP_MIN / 50.7 / 54.5 minutes (1.5 / 1.6 / 1.2 µs and the step's 0.4 µs; typ `signoff sim … loop --corner typ`, slow_hot and fast_cold run by hand in folders made the same way, 2026-12-23, five other runs on the machine), over the plan's 35; its time-out is 80 minutes. Model bench 21.3 / 24.6 / 25.7 minutes (eight runs on the machine), over the 10 asked. The CI time of the final commit is in the issue's closing note |

## Second review of the plan: its cases

| Case | Test or run | Status |
|---|---|---|
| 1 helper too weak to pull the loop off a wrong ring edge | benches `loop_dzp`, `loop_dzn`, `loop_t7p`, `loop_t7n`, `loop_tp`, `loop_tn` (`make starts`: the loop started at ±DZ, ±0.7 T and ±T of phase error with the ring at N·fref, N = 32); bench/loop.py --n 24\|28 | open: at N = 32 the loop locked from every start at every corner in 0.067 to 0.345 µs on the first cut's circuits (2026-12-22, before the lock-test repair F1); not run on the sliced varactor. At typ on the first cut with gm code 1 (2026-12-23): N = 24 and 28 ±DZ locked in 0.10 to 0.22 µs; N = 24 +T not settled within 0.8 µs (−53.5 ppm, no slip, helper silent); N = 24 −T and N = 28 ±T not finished |
| 2 a real frequency error drops lock before the monitor can flag it | logic bench, group `monitor` (act and divclk from one frequency offset); row `monitor_detect` on the model | built: the monitor's window running when act raises loss of lock goes on and may flag, and the sequencer waits for its verdict before a re-search. Logic bench: a 0.5 % error flagged 3.2 to 9.6 µs after it starts at window cycles 10, 320 and 600, and −0.5 % too; the re-search starts the cycle after the flag (2026-12-22). Model: a 0.5 % error forced on the ring (vctrl frozen, the sampler path as if dead) flagged 3.8 µs after it starts at typ and slow_hot, through a loss of lock raised by act; not measured at fast_cold (no lock; `signoff sim … model --corner C`, 2026-12-22) |
| 3 the loop-gain budget leaves out K_vco's change over process | the gm code from `gm_table` (rtl/gm_table.sv, generated by model/gm_table.py from the model bench's block figures at the three corners, model/figures/) indexed by nsel and the band in use; logic bench, group `regs` (gm equals the table); the model bench's bandwidth rows read the same table | met: rtl/gm_table.sv generated by the window-end rule (model/loop_lin.py: 3 to 8 MHz and at most 2 dB at both ends of each band's lock window at every corner where the band holds N fref) from the figures of `signoff sim … model --corner C` (2026-12-23, the sliced varactor): code 1 in every entry, every such bandwidth within 3.70 to 7.39 MHz; the model bench's rows read met with it (R4); the logic bench checks gm against it |
| 4 bands too narrow to hold lock over drift at N = 24 | model bench, drift runs (N = 32: the band nearest N fref placed at each end of its lock window, then 5 % of drift up and down; drift_held_pct) | open: 2.73 / 4.01 / 2.04 % held (`signoff sim … model --corner C`, 2026-12-23); both misses are the run from the window's high end drifting down, which loses lock where the sliced varactor's linear part ends (vctrl 0.69 V at typ, 0.63 V at fast_cold); the other three runs held 3.8 to 5 %. A re-centring step in the logic is not built. N = 24 not run |
| 5 loss of the reference can't be reported | logic bench, groups `refloss` and `watchdog` | built and met in the logic bench: the lock pin falls 264 ns (clk_l stopped low) and 319 ns (stopped high) after the reference stops, with no clk_l edge, and returns only on a clk_l edge; no false alarm with divclk from 45 to 210 MHz (2026-12-22) |

## Review of the first cut

| Finding | Test or run | Status |
|---|---|---|
| F1 a drifting loop read as locked | `python3 tests/run.py` (part of `make test`), cases lock_clean, lock_drift_5ppm, lock_drift_12ppm, lock_drift_50ppm, lock_slip_0p9us, lock_missing_edge_1p0us (tests/cases/, generated by tests/gen_cases.py); the loop and model benches' lock rule (bench/lockmeas.py: in the final window, fitted frequency error ≤ 10 ppm, no slip, every edge within 10 ps of the window's mean) | met in the test: the 50 and 12 ppm drifts and both slips read not locked, the clean lock and the 5 ppm drift read locked (failures = 0, 2026-12-22). Loop bench: locked at 0.576 / 0.747 / 0.354 µs with 8.5 / 2.87 / 1.72 ppm in the final 0.4 µs; slow_hot read 15.7 ppm in a 1.2 µs run (a settling tail, design note "Loop: a slow settling tail reads as a frequency error at slow_hot") and runs 1.6 µs since (`signoff sim … loop --corner C`, 2026-12-22) |
| F2 helper pulses counted only after lock | test case lock_late_limit_cycle (a limit cycle of 0.32 µs); the loop bench counts up and dn pulses over the fixed final 0.4 µs | met: the case reads 1 pulse in the window and not locked; loop bench 0 pulses in the final window at every corner (16 / 23 / 7 from the release; same runs as F1) |
| F3 divider residual from other runs' constants | divider bench | met: residual_ps, residual_iso25_ps and their constants removed; the loop bench measures the residual in place (−0.64 / −9.12 / +2.26 ps, same runs as F1) |
| F4 dead zone assumes a monotonic pfd; margin uses one side | pfd bench (`dz_monotonic`; 5 ps steps to 200 ps, 20 ps to 500 ps, 1 ps at the edge: a pass or gap of 5 ps below 200 ps, or 20 ps above, is seen); test cases pfd_monotonic, pfd_hole_80_120, pfd_hole_5ps; the loop's margin from both sides | met: monotonic at every corner, dead zone up / dn 75 / 77, 100 / 103, 59 / 61 ps (`signoff sim … pfd --corner C`, 2026-12-22); a non-monotonic pfd prints no dz_ps, so the row reads not measured (test cases) |
| F5 K_vco and ring fit at 0.9 V | tuning bench: K_vco at the preset (loop_filter's level, measured in the same run) and at each N's lock point; ring bench: a fit at the preset and at each N's lock point; model bench: K_vco of every band across vctrl | met: preset 0.799 / 0.773 / 0.831 V; K_vco at N = 32, preset / lock point 1688 / 1692, 1248 / 1481, 1487 / 1806 MHz/V; ring rows met at all six fit points at every corner (`signoff sim … tuning\|ring --corner C`, 2026-12-22). The slope where the loop runs is over twice the one gm code 3 was chosen from (design note "Loop: K_vco where the loop runs is more than twice the slope its gm code was chosen from"): the gm table (case 3) answers it in the model; the transistor loop bench still runs code 3 |
| F6 pulse width not held over corners | sspd bench's charge per held mV at every corner | open in the main line: 0.200 / 0.245 / 0.194 fC per held mV at vctrl 0.5 V (`signoff sim … sspd --corner C`, 2026-12-23), +22 % at slow_hot. Attempts 1 and 2 (two ramps) failed (note "Pulser: a second ramp to time the pulse's start ended the pulse after the hold"). Attempt 3 on branch issue7-f6-attempt3 (the ramp ends at an npn13G2's VBE): 0.1957 / 0.2111 / 0.2089 fC, −4.6 / +2.9 / +1.8 % of the mean, with no more charge outside the window, pulse end 4.18 ns at slow_hot and less zero-input charge at every corner (sspd bench on that branch, 2026-12-23); not yet run in the loop or the model |
| F7 pulser leaks into vctrl outside 0.6 to 1.2 V | sspd bench sweeping vctrl 0.3 to 1.5 V | met: drain switches on every segment leave 0.104 / 0.152 / 0.060 fC outside the pulse window at worst (at vctrl 1.5 V) over the sweep (`signoff sim … sspd --corner C`, 2026-12-23); zero-input charge 0.44 / 2.13 / 0.50 fC at vctrl 0.5 V |
| F8 comparator kicks the hold nodes inside the pulse | sspd bench's cmp_kick_mv | open: 0.475 / 0.464 / 0.906 mV decision-dependent inside the pulse window (`signoff sim … sspd --corner C`, 2026-12-23); the comparator is unchanged. The noise budget takes its kick as zero (listed as a source at 0) |
| F9 npn13G2 above its VCE limit | bias bench's worst VCE per block (bias_cgm, iso_buf, the ring) | met: bias_cgm 1.280 / 1.036 / 1.405 V, iso_buf 1.186 / 1.145 / 1.199 V, ring 0.947 / 0.908 / 1.041 V, under the model's 1.6 V at every corner (`signoff sim … bias --corner C`, 2026-12-23) |
| F10 ideal capacitors for the taps on pairs 2 and 3 | node_phase with real dummy taps (spice/ring_tap.sp in spice/tusring.sp, the ring bench and the model's ring) | met: node phase 119.47–120.43 / 119.41–120.56 / 119.59–120.28 deg with the real dummies (`signoff sim … ring --corner C`, 2026-12-23) |
| F11 supply pushing equals K_vco | tuning bench's push_mhz_per_v at each N's lock point | open: −65 to −100 MHz/V at typ, −145 to −220 at slow_hot, −56 to −106 at fast_cold, against K_vco of 400 to 1200 MHz/V (`signoff sim … tuning --corner C`, 2026-12-23): well under K_vco at typ and fast_cold, a fifth of it at slow_hot, where the ladder (fed by the bench's ideal 300 µA) rises with rppd; over the 200 budgeted at N = 32 |
| F12 shared tail reference bare | 1 kΩ rppd into 2 pF cap_cmim on each stage's tail base | built; its effect is inside the ring's measured noise (the noise budget runs on this ring: F13), not measured apart |
| F13 jitter budget | the noise budget in the model bench (bench/noise_ring.py: ISF from 22 kicks in one transient, `.noise` at 12 bias points; model/noise.py: in-band sources through the loop) | met at typ and slow_hot: 3.45 / 4.02 ps worst of the lock point and the window's ends (ring 3.26 / 3.97 ps; `signoff sim … model --corner C`, 2026-12-23); fast_cold not measured in that run, its ISF failed the linearity check (note "Noise: the kick phases read on the copy's cycle": mended, and the check then passed at every corner when run by hand); the figures of the CI run are in the issue's closing note |
| F14 varactor's curve a step (K_vco about 10:1 across a band) | tuning bench at 25 vctrl points a band; the model's varactor as 25 slices (model/ring_phase.va, fitted by linear least squares) | met at typ and slow_hot, open at fast_cold: K_vco within 1.9–3.2 / 1.2–2.4 / 19.1–20.2 % across each N's lock window (`signoff sim … tuning --corner C`, 2026-12-23); at fast_cold the linear part ends near 0.55 V and a window holds two or three 50 mV slopes |
