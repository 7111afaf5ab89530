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

Figures of the first cut: transistor schematics with estimated wire loads, typ / slow_hot /
fast_cold, from the table (`spec/table.md`, `spec/values.csv`) of `signoff run
signoff/tusring.toml` on a clean clone of commit 30207cf, run by `.ci/run` on 2026-12-22
(verdict SIGNOFF OPEN: every item that failed stands in `signoff/pending`; 2767 s on this
machine). The loop figures are the transistor loop at N = 32 from a preset band and vctrl
(bench `loop`). What is not met or not built stands in `signoff/pending`.

| Row | Limit | typ | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| stage_gain (V/V) | ≥ 2 | 2.88 | 2.71 | 2.99 | met |
| startup_margin (x) | ≥ 2; ≤ 3 at slow_hot | 2.99 | 2.50 | 3.35 | met |
| node_phase (deg) | 115 to 125 | 119.98 | 119.98 | 119.98 | met |
| ring_prediction (%) | ≤ 10 | 3.74 | 3.85 | 3.41 | met |
| range_low: fmin (GHz) | ≤ 2.4 | 1.829 | 1.524 | 2.211 | met |
| range_high: fmax (GHz) | ≥ 3.2 | 4.099 | 3.400 | 4.892 | met |
| band_overlap (%) | ≥ 10 | 60.0 | 52.4 | 66.5 | met |
| divider_range (miscounts) | 0 | 0 | 0 | 0 | met |
| dead_zone (ps) | ≤ 156 | 77 | 103 | 61 | met |
| tr_lock_typ, tr_lock (µs) | ≤ 3 | 0.595 | 0.717 | 0.354 | met |
| helper_silent (pulses in lock) | 0 | 0 | 0 | 0 | met |
| dead_zone_margin (ps) | ≥ 10 | 75.7 | 45.8 | 58.9 | met |
| power (mW), typ | ≤ 28 | 17.5 | (14.7) | (20.6) | met |
| model, logic, spur, duty cycle, agreement rows | | not built yet | | | **pending** |

![Lock transient at typ](doc/plots/lock.png)

The lock transient (`doc/plots/lock.png`, drawn by `bench/plot_lock.py` from the loop bench's
run `signoff sim signoff/tusring.toml loop --corner typ`, 2026-12-22): vctrl, and the output's
phase error against an ideal 3.2 GHz grid.

## Two commands

```
make loop    # the main job: the transistor loop at typical (N = 32), lock transient in doc/plots/lock.png
make test    # the tests: signoff run signoff/tusring.toml
```

Both set themselves up on a fresh machine (`make setup`: the Python packages in
`requirements.txt`). They need three tools that the machine provides: ngspice 45, the IHP
SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason, which CI (`.ci/run`) prints.

While designing, one bench at one corner: `make ring|tuning|divider|pfd|sspd|bias CORNER=typ`
(`signoff sim signoff/tusring.toml BENCH --corner typ`). `make starts` runs the loop started at
±dead zone, ±0.7 and ±1 ring period of phase error with the ring at N·fref (six runs side by
side, about 20 minutes). `make ideal` runs the loop with ideal
blocks (`model/loop_ideal.sp`).

## Where things are

| Folder | Holds |
|---|---|
| `spice/` | one block a file: the cells, and the parents `ring_vco` and `tusring` |
| `bench/` | command benches (Python, writing plain ngspice decks) and plot scripts |
| `model/` | the loop with ideal blocks; the behavioural model comes later |
| `signoff/` | `tusring.toml`, the locked limits, `pending` |
| `doc/` | review table, design notes (`doc/notes/`), plots |
| `tb/faults/` | deliberate test bugs that the sign-off plants in a copy |
