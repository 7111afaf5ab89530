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
bench runs `signoff sim signoff/tusring.toml BENCH --corner C` on this machine: the transistor
rows 2026-12-22 (the loop bench after the lock-test repair of the review of the first cut, F1),
the model rows 2026-12-23 (the model bench with the generated gm table, bandwidth and peaking
from the fitted model's sampled linear transfer at both ends of each N's lock window, and the
noise budget). The circuit repairs of the review of the first cut (F6 to F14) are a first
attempt on the branch `issue7-circuits-attempt1`, not in these figures. The transistor loop is at N = 32 from a preset band and vctrl (bench
`loop`); the model rows take the worst of N = 24, 28 and 32 (bench `model`). What is not met
or not built stands in `signoff/pending` with its reason; the review table (`doc/review.md`)
names each finding's run.

| Row | Limit | typ | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| stage_gain (V/V) | ≥ 2 | 2.88 | 2.71 | 2.99 | met |
| startup_margin (x) | ≥ 2; ≤ 3 at slow_hot | 2.99 | 2.50 | 3.35 | met |
| node_phase (deg) | 115 to 125 | 119.97–120.00 | 119.96–120.02 | 119.97–120.00 | met |
| ring_prediction (%) | ≤ 10 | 3.67–4.28 | 2.87–3.81 | 2.81–4.06 | met |
| range_low: fmin (GHz) | ≤ 2.4 | 1.829 | 1.524 | 2.211 | met |
| range_high: fmax (GHz) | ≥ 3.2 | 4.099 | 3.400 | 4.892 | met |
| band_overlap (%) | ≥ 10 | 60.0 | 52.4 | 66.5 | met |
| divider_range (miscounts) | 0 | 0 | 0 | 0 | met |
| dead_zone (ps) | ≤ 156 | 77 | 103 | 61 | met |
| tr_lock_typ, tr_lock (µs) | ≤ 3 | 0.576 | 0.747 | 0.354 | met |
| helper_silent (pulses, final 0.4 µs) | 0 | 0 | 0 | 0 | met |
| dead_zone_margin (ps) | ≥ 10 | 74.4 | 44.1 | 56.7 | met |
| power (mW), typ | ≤ 28 | 17.5 | (14.7) | (20.6) | met |
| logic_bench (failures) | 0 | 0 of 200 checks (one corner: RTL and synthesis, 1285 cells) | | | met |
| lock_time, model (µs) | ≤ 3 | 1.443 | 1.695 | N = 32 does not lock | **pending** |
| band_search, model (misses of 15) | 0 | 0 | 7 | 8 | **pending** |
| monitor_detect, model (µs) | ≤ 20 | 3.8 | 4.44 | not measured (no lock) | **pending** |
| monitor_quiet, model (flags) | 0 | 0 | 0 | not measured (no lock) | **pending** |
| bandwidth, model (MHz) | 3 to 8 | 6.74–10.25 | 5.73–7.84 | 7.67–13.53 | **pending** |
| peaking, model (dB) | ≤ 2 | 1.04–1.24 | 1.07–1.22 | 1.05–1.31 | met |
| jitter, model (ps at 3.2 GHz) | ≤ 8 (stretch 6) | 2.64 | not measured | not measured | **pending** |
| agreement (%) | ≤ 20 | not measured in the sign-off (run time) | | | **pending** |
| logic flow, spur, duty cycle | | not built yet | | | **pending** |

Run times on one core: the transistor loop 26.0 / 29.6 / 32.9 minutes (1.2 / 1.6 / 1.2 µs of
loop; bench `loop`), the model bench 10.2 / 11.1 / 11.8 minutes (every block measured, 3 lock
runs, 15 searches and an 87 µs monitor run; bench `model`, over the 10 minutes asked: pending
`model_bench_time`), the logic bench 20 s. In `.ci/run` on a clean clone of commit ab279de
(2026-12-22, 8 cores, every bench side by side) the same figures came out, with the loop bench
at 26.3 / 33.2 / 34.4 minutes and the model bench at 10.5 / 11.9 / 12.8; `make test` took
4065 s. That run's verdict was SIGNOFF FAIL on one item, the model's planted fault, aimed at a
row that fails without it at fast_cold; it is now listed in `signoff/pending` as signoff asks.

![Lock transient at typ](doc/plots/lock.png)

The transistor loop's lock transient (`doc/plots/lock.png`, drawn by `bench/plot_lock.py` from
the loop bench's run `signoff sim signoff/tusring.toml loop --corner typ`, 2026-12-22): vctrl,
and the output's phase error against an ideal 3.2 GHz grid; shaded, the final window where lock
is judged.

![Model lock transient at typ](doc/plots/model_lock.png)

The model's lock transients from the preset band for N = 24, 28 and 32 at typ
(`doc/plots/model_lock.png`, drawn by `bench/plot_model.py` from the model bench's run
`signoff sim signoff/tusring.toml model --corner typ`, 2026-12-22).

![Phase noise by source at typ](doc/plots/phase_noise.png)

Phase noise by source at 3.2 GHz (`doc/plots/phase_noise.png`, drawn by `bench/plot_noise.py`
from the phase_noise.csv of the model bench's run `signoff sim signoff/tusring.toml model
--corner typ`, 2026-12-23; jitter 2.57 ps at the lock point): the ring's
measured impulse sensitivity and `.noise` sources through 1 − H, the sampler's kT/C, iso_buf,
the pulser, R1 and the reference through the loop.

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
