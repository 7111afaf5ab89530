# tusring

tusring is a 2.4 to 3.2 GHz sub-sampling ring PLL for the forwarded clock of a die-to-die link
on IHP SG13G2: it multiplies a 100 MHz reference by N = 24, 28 or 32. A three-stage npn13G2 ring
with a 4-bit capacitor bank and a MOS varactor is steered in lock by a sub-sampling phase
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
                 │     ▲ up/dn (dead zone)                               │ band<3:0> (lvl_up)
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
RTL; the behavioural model fitted at each corner), typ / slow_hot / fast_cold, each from the
bench runs `signoff sim signoff/tusring.toml BENCH --corner C` on this machine on 2026-12-23,
on the circuits after the first repairs of the review of the first cut (F7, F9, F10, F12 and
F14: a six-slice varactor biased from a ladder, real dummy taps, a decoupled tail reference,
pulser drain switches, lower VCE) and a preset that follows the varactor (a replica of its
ladder in `loop_filter`). The divider and pfd rows are from the CI run of commit 70d80ec
(2026-12-23; their circuits have not changed since); the loop bench at slow_hot and fast_cold
was run by hand in folders made as signoff makes them. The transistor loop is at N = 32 from a
preset band and vctrl (bench `loop`); the model rows take the worst of N = 24, 28 and 32 (bench
`model`). What is not met or not built stands in `signoff/pending` with its reason; the review
table (`doc/review.md`) names each finding's run.

| Row | Limit | typ | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| stage_gain (V/V) | ≥ 2 | 2.87 | 2.69 | 2.99 | met |
| startup_margin (x) | ≥ 2; ≤ 3 at slow_hot | 2.96 | 2.43 | 3.34 | met |
| node_phase (deg) | 115 to 125 | 119.47–120.43 | 119.41–120.56 | 119.59–120.28 | met |
| ring_prediction (%) | ≤ 10 | 9.32–10.21 | 8.50–9.75 | 8.94–10.33 | **pending** |
| range_low: fmin (GHz) | ≤ 2.4 | 1.879 | 1.531 | 2.349 | met |
| range_high: fmax (GHz) | ≥ 3.2 | 4.092 | 3.406 | 4.892 | met |
| band_overlap (%) | ≥ 10 | 49.4 | 55.4 | 35.7 | met |
| divider_range (miscounts) | 0 | 0 | 0 | 0 | met |
| dead_zone (ps) | ≤ 156 | 77 | 103 | 61 | met |
| tr_lock_typ, tr_lock (µs) | ≤ 3 | 0.085 | not locked at 1.6 µs (−11.2 ppm) | 0.574 | **pending** |
| helper_silent (pulses, final 0.4 µs) | 0 | 0 | not measured (unlocked; 0) | 0 | **pending** |
| dead_zone_margin (ps) | ≥ 10 | 70.2 | not measured (unlocked; 38.8) | 57.8 | **pending** |
| power (mW), typ | ≤ 28 | 18.0 | (15.0, unlocked) | (21.2) | met |
| agreement (%) | ≤ 20 | 4.55 | not measured (unlocked) | 8.21 | **pending** |
| logic_bench (failures) | 0 | 0 of 199 checks (one corner: RTL and synthesis) | | | met |
| lock_time, model (µs) | ≤ 3 | 1.052 | 1.151 | 1.126 | met |
| band_search, model (misses of 15) | 0 | 0 | 2 | 3 | **pending** |
| monitor_detect, model (µs) | ≤ 20 | 3.16 | 3.8 | 3.16 | met |
| monitor_quiet, model (flags) | 0 | 0 | 0 | 0 | met |
| bandwidth, model (MHz) | 3 to 8 | 3.85–5.97 | 3.80–5.43 | 4.33–7.03 | met |
| peaking, model (dB) | ≤ 2 | 1.32–1.73 | 1.26–1.55 | 1.37–1.85 | met |
| jitter, model (ps at 3.2 GHz) | ≤ 8 (stretch 6) | 3.45 | 3.99 | 2.86 | met |
| logic flow, spur, duty cycle | | not built yet | | | **pending** |

The agreement figures are from the CI run of commit ee81e14 (2026-12-23), in which the loop
bench took 50.8 / 49.2 / 53.7 minutes. Run times on one core, other runs beside it: the
transistor loop's main run 41.9 / 50.7 / 54.5 minutes (1.5 / 1.6 / 1.2 µs of loop and the
step's 0.4 µs; bench `loop`, over the plan's 35: pending `loop_bench_time`), the model bench
17.7 / 19.9 / 21.2 minutes (every block measured, 3 lock runs, 15 searches, the noise budget,
4 drift runs and an 87 µs monitor run; bench `model`, over the 10 asked: pending
`model_bench_time`), the logic bench 20 s. The CI time of this commit is in the issue's closing
note.

![Lock transient at typ](doc/plots/lock.png)

The transistor loop's lock transient (`doc/plots/lock.png`, drawn by `bench/plot_lock.py` from
the loop bench's run `signoff sim signoff/tusring.toml loop --corner typ`, 2026-12-22, on the
first cut's circuits: not drawn again on this cut's): vctrl,
and the output's phase error against an ideal 3.2 GHz grid; shaded, the final window where lock
is judged.

![Model lock transient at typ](doc/plots/model_lock.png)

The model's lock transients from the preset band for N = 24, 28 and 32 at typ
(`doc/plots/model_lock.png`, drawn by `bench/plot_model.py` from the model bench's run
`signoff sim signoff/tusring.toml model --corner typ`, 2026-12-23, the sliced varactor).

![Phase noise by source at typ](doc/plots/phase_noise.png)

Phase noise by source at 3.2 GHz (`doc/plots/phase_noise.png`, drawn by `bench/plot_noise.py`
from the phase_noise.csv of the model bench's run `signoff sim signoff/tusring.toml model
--corner typ`, 2026-12-23, the sliced varactor; jitter 3.30 ps at the lock point, the ring
3.26 ps of it, free ring L(1 MHz) −84.4 dBc/Hz): the ring's
measured impulse sensitivity and `.noise` sources through 1 − H, the sampler's kT/C, iso_buf,
the pulser, R1 and the reference through the loop.

![Tuning curves at typ](doc/plots/tuning.png)

The ring's tuning curves at typ, 16 bands at 25 vctrl points each, and their slope
(`doc/plots/tuning.png`, drawn by `bench/plot_tuning.py` from the tuning bench's run `signoff sim
signoff/tusring.toml tuning --corner typ`, 2026-12-23): the sliced varactor is near linear from
0.3 to about 0.65 V and flat above; red, each N's lock window.

## Two commands

```
make loop    # the main job: the transistor loop at typical (N = 32), lock transient in doc/plots/lock.png
make test    # the tests: python3 tests/run.py, then signoff run signoff/tusring.toml
```

Both set themselves up on a fresh machine (`make setup`: the Python packages in
`requirements.txt`). They need tools that the machine provides: ngspice 45 (with XSPICE and
d_cosim), OpenVAF, Icarus Verilog 13, Verilator, Yosys (read_slang built in), the IHP SG13G2
kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command. `tests/run.py` runs
the project's own tests of its lock and dead-zone measurements on synthetic cases
(`tests/cases/`, generated by `tests/gen_cases.py`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason, which CI (`.ci/run`) prints.

While designing, one bench at one corner: `make ring|tuning|divider|pfd|sspd|bias CORNER=typ`
(`signoff sim signoff/tusring.toml BENCH --corner typ`). `make model` runs the model bench at
typical and draws its lock transient and phase noise (`doc/plots/model_lock.png`,
`doc/plots/phase_noise.png`); `make logic` runs the
logic's bench. `make starts` runs the loop started at
±dead zone, ±0.7 and ±1 ring period of phase error with the ring at N·fref (six runs side by
side, about 20 minutes). `make ideal` runs the loop with ideal
blocks (`model/loop_ideal.sp`).

## Where things are

| Folder | Holds |
|---|---|
| `spice/` | one block a file: the cells, and the parents `ring_vco` and `tusring` |
| `bench/` | benches: plain ngspice decks (`loop.sp`, `model_*.sp`) and the Python that sets, runs and measures them; the shared lock measurement (`lockmeas.py`) and wave helpers (`waves.py`); plot scripts |
| `model/` | the behavioural loop: `ring_phase.va`, `loop_filter.va`, `tusring_model.sp`, the logic's d_cosim wrapper; `gm_table.py` and the block figures it reads (`figures/`); the loop with ideal blocks (`loop_ideal.sp`) |
| `rtl/` | the control logic `tusring_ctrl` (SystemVerilog, one block a file; register map in `tusring_regs.sv`; `gm_table.sv` generated) |
| `tb/` | the logic's bench (`logic.py`, testbench, behavioural ring) |
| `tests/` | the project's own tests (`run.py`) and their cases (`cases/`) |
| `signoff/` | `tusring.toml`, the locked limits, `pending` |
| `doc/` | review table (`review.md`), design notes (`doc/notes/`), plots |
| `tb/faults/` | deliberate test bugs that the sign-off plants in a copy |
