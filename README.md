# tusring

tusring is a 2.4 to 3.2 GHz sub-sampling ring PLL for the forwarded clock of a die-to-die link
on IHP SG13G2: it multiplies a 100 MHz reference by N = 24, 28 or 32. A three-stage npn13G2 ring
with a capacitor bank (four binary bits and a half-LSB bit) and a MOS varactor is steered in lock by a sub-sampling phase
detector alone (no divider in that path); a divider, a dead-zone PFD and a charge pump pull it
to N·fref and then stay silent. Analog 1.8 V, logic 1.2 V, −40 to 125 °C; every block is a
hand-written transistor subcircuit under `spice/`.

```
 ref ─► ref_buf ─┬─ clk_s ─► ss_sampler ◄─ iso_buf ◄─┐ (node pair 1)   ┌──► out_buf ─► ckoutp/n (200 fF each)
                 │             │ held ±              │                 │ (node pair 2)
                 │             ├──► ss_cmp ─► cmp ───┼─────────────────┼──────────┐
                 │             ▼                     │                 │          │
                 │          ss_pulser ─ i_ss ─┐      │                 │          │
                 │                            ▼      │                 │          │
                 │   fll_cp ─ i_fll ─►  loop_filter ─┴─ vctrl ─► ring_vco (3 × ring_stage, 3 × cap_bank)
                 │     ▲ up/dn (dead zone)                               │ band<3:0>, bandh (lvl_up)
                 ├─ clk_d ─► pfd ◄─ div ─ tspc_div678 ◄─ lvl_shift ◄─ cml_div2 ◄─ cml_div2 ◄─┘ (node pair 1)
                 │            │ act              │ divclk                                     │
                 └─ clk_l ─►  tusring_ctrl (rtl/, SystemVerilog, sg13g2_stdcell) ◄────────────┘ cmp
                              sequencer, band search, lock / loss of lock, registers, monitor,
                              reference watchdog ─► band, nsel, gm (table by N and band),
                              en_ring, en_ss, en_fll, preset, act_clr; pins lock, flag
 bias_cgm: every tail and mirror current.
```

The behavioural model (`model/`) is the same loop in the phase domain: the ring as an OpenVAF
phase integrator with the fitted K_vco(vctrl) of every band, the loop filter in Verilog-A, the
sampler, pulser, pfd and pump as ngspice and XSPICE sources, and `tusring_ctrl` itself through
d_cosim (Icarus). Its bench (`model`) measures every block at the corner, fits the model to
them and runs it with the logic.

## Results

Figures of this cut (transistor schematics with estimated wire loads; the control logic in
RTL; the behavioural model fitted at each corner), typ / slow_hot / fast_cold, from the CI run
of commit ad91bfc (`.ci/run` on a clean clone, 2026-12-25: `signoff run
signoff/tusring.toml`, every bench at once on 8 cores, with `make loop-crossing` beside it for
its first 38 minutes). The loop is at N = 32 (bench `loop`),
in two runs that stand in for the whole transistor lock. The settling run has a behavioural
ring and divider fitted at the corner and every other block on transistors. It starts as the
IP starts: the preset code, vctrl and C1 where the loop filter's own preset path puts them, the
sampler and helper enabled at the release, and the reference wherever its edges fall. The
preset is a five-bit code (the bank's four bits and its half-step bit), as the IP's preset
register holds it. It lasts
1.5 / 1.6 / 1.6 µs, lock judged over its last 0.3 µs and counted from the release
(`tr_lock`). The transistor run starts in lock and takes the 20 ps reference step
(`agreement`). Its ten reference cycles after the step must count N ring cycles each and move
the output the step's way, and it gives the helper pulses from the release, the power, the
residual and the kick that the release puts on vctrl. The model rows take the worst of N = 24,
28 and 32 (bench `model`). What is not met or not built stands in `signoff/pending` with its
reason; the review table (`doc/design_review.rst`) names each finding's run.

| Row | Limit | typ | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| stage_gain (V/V) | ≥ 2 | 2.87 | 2.68 | 2.99 | met |
| startup_margin (x) | ≥ 2; ≤ 3 at slow_hot | 2.96 | 2.42 | 3.34 | met |
| node_phase (deg) | 115 to 125 | 119.48–120.42 | 119.41–120.55 | 119.57–120.31 | met |
| ring_prediction (%) | ≤ 10 | 3.80–3.89 | 1.77–1.97 | 5.19–5.28 | met |
| range_low: fmin on the linear part (GHz) | ≤ 2.4 | 1.837 | 1.521 | 2.245 | met |
| range_high: fmax on the linear part (GHz) | ≥ 3.2 | 4.033 | 3.346 | 4.837 | met |
| band_overlap (%) | ≥ 10 | 75.5 | 60.8 | 79.5 | met |
| band step against a code's linear span (`step_of_span`) | ≤ 0.4 (the plan's) | 0.258 | 0.337 | 0.218 | met |
| supply_pushing at each N's lock point (MHz/V; the project's own row) | ≤ 200 | 35–47 | 30–31 | 34–46 | met |
| divider_range (miscounts at 1.1 × the ring's measured top: 4.62 / 3.77 / 5.63 GHz) | 0 | 0 | 0 | 0 | met |
| dead_zone (ps) | ≤ 156 | 77 | 103 | 61 | met |
| tr_lock_typ, tr_lock (µs, settling run from the preset) | ≤ 3 | 0.732 | 0.946 | 0.586 | met |
| helper_silent (pulses, transistor run) | 0 | 0 | 0 | 0 | met |
| dead_zone_margin (ps, transistor run) | ≥ 10 | 73.4 | 52.1 | 56.1 | met |
| power (mW, transistor run), typ | ≤ 28 | 18.8 |  |  | met |
| agreement (%) | ≤ 20 | 4.34 | 9.49 | 8.62 | met |
| release_kick (mV, transistor run; the project's own row) | ≤ 1 | 0.383 | 0.141 | 0.341 | met |
| logic_bench (failures) | 0 | 0 of 213 checks (one corner: RTL and synthesis) | | | met |
| lock_time, model (µs) | ≤ 3 | 0.944 | 1.174 | 0.883 | met |
| band_search, model (misses of 15 or 16, crossover targets included) | 0 | 0 | 0 | 0 | met |
| drift held, model, N = 24 / 28 / 32 (%, the worst end of the lock window) | | 3.38 / 4.06 / 4.76 | 3.24 / 3.72 / 4.40 | 3.71 / 4.32 / 5.00 | |
| ring's own drift from −40 to 125 °C at the lock points, N = 24 / 28 / 32 (%) | | −5.73 / −6.44 / −7.27 | −6.81 / −7.97 / −9.39 | −5.09 / −5.57 / −6.06 | |
| drift_margin_pct, model (held less the ring's drift, worst N; the second review's case 4) | ≥ 0 | −2.52 | −5.00 | −1.38 | **pending** |
| cold_lock_us, model, from power-up by the preset band / by the search (µs) | | 2.01 / 15.99 | 2.24 / 16.25 | 1.95 / 16.04 | |
| monitor_detect, model (µs; one +0.5 % error at N = 32) | ≤ 20 | 3.84 | 3.84 | 3.84 | met |
| monitor_quiet, model (flags) | 0 | 0 | 0 | 0 | met |
| bandwidth, model (MHz) | 3 to 8 | 4.64–6.03 | 4.61–6.27 | 4.91–6.39 | met |
| peaking, model (dB) | ≤ 2 | 1.33–1.55 | 1.21–1.42 | 1.46–1.72 | met |
| jitter with the varactor ladders, model (ps at 3.2 GHz) | ≤ 8 (stretch 6) | 3.25–3.37 | 3.87–4.09 | 2.88–2.95 | met |
| logic flow, spur, duty cycle | | not built yet | | | **pending** |

The ring's prediction is the stage's 60° phase point from its AC run: the six AC-coupled
varactor slices load each node with a loss that the one-pole rule (√3·f3dB) turns into a
9 to 10 % error (design note "Ring: the one-pole prediction falls short with the sliced
varactor").

The monitor flags an error at the end of the first armed 6.4 µs window whose count the error
moves by two or more. In lock every window is armed, and the windows run back to back, also
across a loss of lock raised by the helper's pulses. A 0.5 % error moves a whole window by 3.2
counts, so a held error that begins in lock with more than 4 µs of its window left is flagged at
the end of that window, and one that begins later at the end of that window or the next one.
That is at most 10.42 µs after it began (4 µs, one window and the count synchroniser's two
reference cycles), and monitor_detect is the time for one such error. Any held error above
0.3125 % (two counts in a window) that begins in lock is flagged within two windows and two
cycles (12.82 µs). These two bounds are read from the RTL (`tusring_mon`, `tusring_ctrl`,
`tusring_seq`, `tusring_count`), not from a run.

That run's verdict was SIGNOFF OPEN: everything that failed stands in `signoff/pending` with
its reason, and the four faults were caught. Each ring stage's varactor ladder now stands on a
replica of the slices' threshold, so the linear part runs from 0.30 to 0.65 V at every corner
and at both crossings of the specification's ranges (design note "Ring: the varactor's linear
part collapsed at slow devices and -40 C"), and bias_cgm keeps its regulation at slow devices,
−40 °C and 1.71 V (design note "bias_cgm: the VBE/R2 loop lost its gain at slow devices, -40 C
and 1.71 V"). The lock holds less drift than the ring's own drift over the temperature range
(`drift_margin`, pending: the re-centring step is not built). The loop bench took 28.4 / 29.1 /
34.2 minutes: at fast_cold it is over 30 (`ci_time`).

### Acquisition from the preset

The settling run's acquisition in the CI run of ad91bfc is given below. The phase error at
the first comparison after the release falls where the free divider and the reference put it,
so the helper first pulls vctrl well away and back before the sampler takes over.

| Figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| run length (µs) | 1.5 | 1.6 | 1.6 |
| preset code (half steps) | 6 | 0 | 14 |
| acq_start_ppm (ring at the release against N·fref) | −406 | −15829 | +2520 |
| lock_us (from the release) | 0.732 | 0.946 | 0.586 |
| acq_travel_mv (release to lock) | +1.6 | +44.6 | −7.4 |
| freq_err_ppm, final 0.3 µs | 1.50 | 2.69 | 0.18 |
| settling run (minutes) | 22.8 | 22.2 | 25.9 |
| transistor run (minutes) | 21.8 | 19.7 | 24.1 |
| whole bench, `run_min` (minutes) | 28.4 | 29.1 | 34.2 |

No cycle slipped in any final window. At fast_cold a 1.25 µs run still drifted 40 ppm over its
final window (loop bench, commit 116d91e), so that corner runs 1.6 µs.

### Whole transistor lock

The whole transistor loop from the same preset start at every corner (`make corners`: bench
`loop_whole`, 2.4 µs on transistors, lock judged over the last 0.3 µs, the three corners side
by side, commit 947eedb, 2026-12-24, beside other runs and the CI run of 7b27b7c at a load of
4 to 16 of 8 cores) is given below. These runs are on the circuits before the half-step bank
and the 10 fF fixed capacitance, and have not been run again on this tree.

Every corner locked with no slipped cycle, and the helper was silent over the final window.

| Figure | typ | slow_hot | fast_cold |
|---|---|---|---|
| preset band | 3 | 0 | 7 |
| acq_start_ppm | +1154 | −39277 | +21079 |
| first comparison after the release, divclk less clk_d (ps) | −181 | +1747 | −934 |
| lock_us (from the release) | 0.115 | 1.145 | 0.567 |
| acq_travel_mv | −3.2 | +121.8 | −59.0 |
| freq_err_ppm, final 0.3 µs | 0.00 | −0.05 | 0.01 |
| helper pulses from the release | 4 | 64 | 34 |
| dz_margin_ps | 69.96 | 38.31 | 58.52 |
| residual_ps | −5.04 | −14.94 | 0.48 |
| power_mw | 18.01 | 15.04 | 21.20 |
| run_min (whole bench) | 68.1 | 68.5 | 83.5 |

The transistor ring's preset frequency and its divider's phase at the release differ from the
behavioural ones of the settling run, so the two runs start from other errors. At typ the
transistor ring sat only 1154 ppm from N·fref with a small phase error and locked in 0.115 µs.

### Crossings

The ring's bands, the divider and the whole transistor loop were run at the crossings of the
specification's ranges: ss devices with wcs passives at −40 °C and 1.71 V, and ff devices
with bcs passives at 125 °C and 1.71 V (`make tuning-crossings`, `make divider-crossings`,
`make loop-crossing`, outside CI, 2026-12-25, on the circuits of ad91bfc). The tuning bench's
figures there are given below.

| Figure | ss, −40 °C | ff, 125 °C |
|---|---|---|
| fmin / fmax on the linear part (GHz) | 1.586 / 3.667 | 2.152 / 4.506 |
| band_overlap (%) | 61.1 | 70.4 |
| step_of_span | 0.333 | 0.226 |
| code 0's linear part (V) | 0.30 to 0.65 | 0.30 to 0.70 |
| supply pushing at the lock points, N = 24 / 28 / 32 (MHz/V) | −61 / −76 / −94 | −32 / −37 / −42 |

The divider counted every edge at 1.1 times the ring's measured top, 4.133 GHz (ss, −40 °C)
and 5.173 GHz (ff, 125 °C). The whole transistor loop from the preset at ss and −40 °C locked
at both ratios, with no slipped cycle and the helper silent in lock, as given below.

| Figure | N = 24 | N = 32 |
|---|---|---|
| preset code (half steps) | 12 | 2 |
| acq_start_ppm | +2344 | −6151 |
| lock_us (from the release) | 0.366 | 0.548 |
| vctrl at the release / in lock (V) | 0.471 / 0.463 | 0.471 / 0.487 |
| freq_err_ppm, final 0.3 µs | −0.01 | 0.00 |
| helper pulses from the release / in lock | 0 / 0 | 47 / 0 |
| dz_margin_ps | 53.9 | 52.4 |
| power_mw | 15.7 | 15.7 |
| run_min | 53.2 | 82.5 |

### Run time and memory

The CI run of ad91bfc took 67.9 minutes on 8 cores (`make test` 4071 s: the spec stage 2438 s,
the faults stage 1629 s), with the two whole-loop runs of `make loop-crossing` beside it for its
first 38 minutes, against the 45 minutes asked (the specification aims at 30). The CI run of
c16c2a2, with nothing beside it, took 53.5 minutes. The benches' times in the CI run of ad91bfc
are given below in minutes.

| Bench | typ | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| loop (whole bench, `run_min`) | 28.4 | 29.1 | 34.2 | 30 |
| model (`run_min`) | 14.26 | 13.76 | 11.67 | 10 |
| tuning (32 half-step codes) | 21.63 | 21.08 | 29.46 | |
| bank fault (tuning bench on the patched copy) | 12.29 | 12.25 | 14.87 | |
| pulser fault (model bench on the patched copy) | 8.20 | 8.38 | 8.47 | |

The tuning bench runs a code's flat top only where its linear span needs it (design note
"Tuning bench: the flat top run only where a span needs it"). The loop bench's ngspice runs
peaked at 210 MB each (`loop_peak_mb`). The model bench's time and the CI time stand open in
`signoff/pending` (`model_bench_time`, `ci_time`).

### Settling

The model's lock time for each N (µs, the last moment the output phase lies more than 10 ps
from its final mean, after the release), from the IP's preset band and preset vctrl and from
vctrl and C1 held at the lock point with divclk 0.7 of a ring period behind clk_d (the start
runs), as the model bench printed them in the CI run of a8ee76f. Every run reads 0.000 ppm over
its last 0.3 µs.

| Corner | From the preset, N = 24 / 28 / 32 | From the lock point at +0.7 T, N = 24 / 28 / 32 |
|---|---|---|
| typ | 0.651 / 1.028 / 0.968 | 0.489 / 0.388 / 0.348 |
| slow_hot | 0.775 / 1.137 / 1.047 | 0.485 / 0.398 / 0.431 |
| fast_cold | 1.125 / 0.871 / 0.707 | 0.378 / 0.310 / 0.316 |

The tail after the helper lets go is the filter's integral path (slowest closed-loop pole
211 ns). Neither a weaker or stronger helper nor a faster integral path within the bandwidth
and peaking rows (C1 × 0.8 with R1 × 1.1: 184 ns at 1.99 dB) brings the +0.7 T start near
0.2 µs (design note "Model: from the lock point the loop still settles in 0.3 to 0.5 us"), so
the circuits' settling is unchanged in this cut. On transistors at fast_cold the settling run
from the preset still drifted 40 ppm over the final window of a 1.25 µs run, so it runs
1.6 µs there (design note "Loop: the settling run showed no acquisition"). On transistors at
typ the start-phase runs (`make starts N=24`, `N=28` and `N=32`, 0.8 µs each, 2026-12-24, on
the circuits before the release kick was mended) all came back to the right ring edge with no
slipped cycle, but only three of the eighteen (N = 28 from −DZ, N = 32 from ±DZ) met the lock
rule; the others still rang back after the helper let go, 13 to 175 ppm over their last
0.4 µs (design note "Loop: the start-phase runs do not settle in 0.8 us").

![Lock transient at typ](doc/plots/lock.png)

The loop at typ (`doc/plots/lock.png`, drawn by `bench/plot_lock.py` from the loop bench's
folder of the CI run of ad91bfc, 2026-12-25, tr_lock 0.7319 µs, release_kick 0.383 mV): vctrl and the output's
phase error against an ideal 3.2 GHz grid in the settling run from the preset, shaded the final
window where lock is judged, and the transistor run's response to the 20 ps reference step
beside the model's.

![Model lock transient at typ](doc/plots/model_lock.png)

The model's lock transients from the preset band for N = 24, 28 and 32 at typ
(`doc/plots/model_lock.png`, drawn by `bench/plot_model.py` from the model bench's folder of
the CI run of ad91bfc, 2026-12-25).

![Phase noise by source at typ](doc/plots/phase_noise.png)

Phase noise by source at 3.2 GHz (`doc/plots/phase_noise.png`, drawn by `bench/plot_noise.py`
from the phase_noise.csv of the model bench at typ in the CI run of ad91bfc, 2026-12-25;
jitter 3.263 ps at the lock point, 3.368 ps at most over the lock window, 3.160 ps at the lock
point without the varactor ladders; the split by source is in the plot): the ring's measured impulse sensitivity and
`.noise` sources through 1 − H, the varactor ladders (a `.noise` of one ladder's taps times the
frequency's slope with the ladders' current), the sampler's kT/C, iso_buf, the pulser, R1 and
the reference through the loop. With the ladders the jitter is 3.368 / 4.088 / 2.947 ps at
most over the lock window at typ / slow_hot / fast_cold (the same CI run); the ladders alone
give 0.815 / 0.913 / 0.723 ps.

![Tuning curves at typ](doc/plots/tuning.png)

The ring's tuning curves at typ, the 32 half-step codes, and their slope
(`doc/plots/tuning.png`, drawn by `bench/plot_tuning.py` from the tuning bench's run `signoff sim
signoff/tusring.toml tuning --corner typ --out build/t3_typ` on the circuits of ad91bfc,
2026-12-25): the sliced varactor is near linear from 0.3 to about 0.65 V and flat above; red,
each N's lock window. The range and the overlap are read on each code's linear span, where
K_vco lies within 15 % of its mean. A band step is 0.258 / 0.337 / 0.218 of that span
(`step_of_span`, typ / slow_hot / fast_cold, CI run of ad91bfc), so a target at the crossover
of two codes still lies in one code's central half. The supply pushing at each N's lock point,
with the ring biased from bias_cgm as in the loop, is −30 to −47 MHz/V over the corners (row
`supply_pushing`, the same CI run).

## Two commands

```
make loop    # the main job: the whole transistor loop at typical (N = 32), lock transient in doc/plots/lock.png
make test    # the tests: python3 tests/run.py, then signoff run signoff/tusring.toml
```

Both set themselves up on a fresh machine (`make setup`: the Python packages in
`requirements.txt`). They need tools that the machine provides: ngspice 45 (with XSPICE and
d_cosim), OpenVAF, Icarus Verilog 13, Verilator, Yosys (read_slang built in), the IHP SG13G2
kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command. `tests/run.py` runs
the project's own tests of its measurements: the lock measurement and the pfd's judge on
synthetic cases (`tests/cases/`, generated by `tests/gen_cases.py`), and the short tests in
`tests/test_*.py` (the ring's fit, prediction and node phase, overlap and K_vco, the divider's
count, the step comparison, the settling run's ring waveform and parameters, the acquisition's
travel and start error, the release kick, the ten reference cycles' count and correction,
bandwidth and peaking, the jitter integral, the band search's
central half and the monitor's flag time); a failing test named in `tests/misses.txt` is a
listed miss (none now). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason, which CI (`.ci/run`) prints.

While designing, one bench at one corner: `make ring|tuning|divider|pfd|sspd|bias CORNER=typ`
(`signoff sim signoff/tusring.toml BENCH --corner typ`). `make model` runs the model bench at
typical and draws its lock transient and phase noise (`doc/plots/model_lock.png`,
`doc/plots/phase_noise.png`); `make logic` runs the
logic's bench. `make tuning-crossings`, `make divider-crossings` and `make loop-crossing` run the
tuning and divider benches at both crossings of the specification's ranges and the whole
transistor loop at N = 24 and 32 at the slow and cold one (section "Crossings"). `make corners` runs the whole transistor loop from the preset (2.4 µs) at
the three corners side by side, the runs that the sign-off's loop bench stands in for. `make starts
N=24` runs the whole transistor lock run alone started at ±dead zone, ±0.7 and ±1 ring period of
phase error with the ring at N·fref (six runs side by side, one core each). `make ideal` runs the
loop with ideal blocks (`model/loop_ideal.sp`).

## Where things are

| Folder | Holds |
|---|---|
| `spice/` | one block a file: the cells, and the parents `ring_vco`, `fb_div` and `tusring` |
| `bench/` | benches: plain ngspice decks (`loop.sp`, `loop_settle.sp` with the behavioural ring and divider of `loop_beh.sp`, both over `loop_top.sp`; `model_*.sp`) and the Python that sets, runs and measures them; the shared lock measurement (`lockmeas.py`) and wave helpers (`waves.py`); plot scripts |
| `model/` | the behavioural loop: `ring_phase.va`, `loop_filter.va`, `tusring_model.sp`, the logic's d_cosim wrapper; `gm_table.py` and the block figures it reads (`figures/`); the loop with ideal blocks (`loop_ideal.sp`) |
| `rtl/` | the control logic `tusring_ctrl` (SystemVerilog, one block a file; register map in `tusring_regs.sv`; `gm_table.sv` generated) |
| `tb/` | the logic's bench (`logic.py`, testbench, behavioural ring) |
| `tests/` | the project's own tests (`run.py`) and their cases (`cases/`) |
| `signoff/` | `tusring.toml`, the locked limits, `pending` |
| `doc/` | review table (`design_review.rst`), design notes (`doc/notes/`), plots |
| `tb/faults/` | deliberate test bugs that the sign-off plants in a copy |
