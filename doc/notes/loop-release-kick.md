# Loop: the release kicks vctrl

**Seen**: in the loop bench's transistor run started in lock, vctrl moved by several millivolts
within 5 ns of the release, where the sampler's first correction is worth well under one. The
charge that stayed on C1 fed the slow tail of the phase. The figure is now printed by the bench
as `release_kick_mv`, vctrl's largest excursion from its value at the release over the 5 ns
after it.

## 1. Runs

Every run below is a short run of the transistor loop (`bench/loop.sp` after the corner's
header and the cells' netlist, as `spice()` in `bench/loop.py` writes the deck) at the step
run's placement (start error 0, release 2 ns before the first comparison), 2026-12-24. Band,
gm code and the hold vctrl come from `bench/loop.py`'s own `pick_band`, `gm_code` and
`find_hold`, called from a script outside the project with each corner's header written by
hand from the kit's corner libraries (the same lines as signoff's), not through `signoff sim`.
They are listed in the table below.

| corner    | band | gm code | hold vctrl (V) | preset vctrl (V) | release (ns) |
|-----------|------|---------|----------------|------------------|--------------|
| typ       | 3    | 1       | 0.4456         | 0.4714           | 30.356       |
| slow_hot  | 0    | 1       | 0.6256         | 0.5383           | 21.484       |
| fast_cold | 8    | 1       | 0.4936         | 0.4334           | 30.536       |

The edges were then moved one at a time in a copy of `bench/loop_top.sp` that gives the hold,
preset, en_ss and en_fll each a time of its own (typ, up to the release + 15 ns, base commit
3314411). The table gives vctrl less its value at the release.

| run | edge moved                              | 1 ns (mV) | 2 ns (mV) | 5 ns (mV) | largest (mV)      |
|-----|-----------------------------------------|-----------|-----------|-----------|-------------------|
| A   | none                                    | -0.85     | -1.93     | -2.58     | -3.74 at 1.34 ns  |
| G   | preset never falls                      | +1.30     | +2.51     | +4.16     | +4.20 at 3.56 ns  |
| C   | preset falls 5 ns before the hold opens | -0.01     | 0.00      | -1.21     | -1.76 at 4.38 ns  |
| D   | en_ss never rises                       | -0.85     | -1.93     | -1.41     | -3.74 at 1.34 ns  |
| E   | en_fll never rises                      | -0.85     | -1.93     | -2.58     | -3.74 at 1.34 ns  |
| B   | hold opens 5 ns after the release       | -0.35     | 0.00      | -0.03     | -0.38 at 1.04 ns  |

Later runs of the same kind had the small preset gate and the hold on presh in place and saved
the pulser's nodes: N3 (as A) and N2 (en_ss 20 ns before the release) at typ, K1 and K2 (the
same with drain clamps to vcp), FC1 and FC2 (fast_cold, as K1 and K2), FC3 (fast_cold as FC2
without the clamps), V1 to V4 (typ and fast_cold, clamps to 5/6 vdd) and W2 and W4 (clamps to
vck, en_ss 20 ns early).

## 2. Causes

Three sources add up, and the helper's pump plays no part (E equals A).

1. The preset gate's channel charge. lvl_up lets presh fall about 1.1 ns after the release, and
   vctrl fell by 4.8 mV as it did (A, D), about 10 fC on C2 from the 8u NMOS half. The node pm
   behind the gate is small and fell 46 mV while the gate was still on, so little of the
   channel's charge stayed on that side. With
   loop_filter, lvl_up and bias_cgm alone (three ring-bias diodes on ibr, vctrl at the preset
   level, no hold) the drop was 5.3, 3.3 and 7.8 mV at typ, slow_hot and fast_cold.
2. The bench's hold. It opened at the release while the gate still tied vctrl to the preset
   level (26 mV above the hold vctrl at typ, 87 and 60 mV below it at slow_hot and fast_cold),
   so vctrl ran toward that level at about 1.7 mV/ns at typ until the gate opened (G).
3. The pulser's first pulse after en_ss rose. With the two fixes above in place, the first
   pulse at typ took vctrl down by 1.6 mV for a held sample (hp - hn = +9.9 mV) that asks for
   +0.4 mV (run N3). With en_ss raised 20 ns before the release, so that the pulses before it
   went into the hold, the first pulse after the release gave +0.44 mV (run N2). The PMOS
   segment's drain node pdr0, between its current source and its drain switch, floats while
   the segment is idle. Between pulses it sat at 1.47 V, but before the first pulse it was at
   0 V (the operating point with `rshunt`, and in silicon whatever leakage leaves), and the
   drain switch took about 4 fC from vctrl to charge it.

## 3. Fix

The gate is made small in `spice/loop_filter.sp`: XSPV 8u to 1u and XSPP 16u to 4u (the PMOS
half's overlap charge, as presb rises, offsets what is left of the NMOS half's). In the
stand-alone deck the peak is now 0.51, 0.33 and 0.74 mV and the net change 5 ns after the
release 0.00, +0.07 and -0.08 mV (typ, slow_hot, fast_cold). The cost is a slower preset, since
the gate's resistance now adds to pm's. The stand-alone deck gives the times below for vctrl to
come within 10 mV of the preset level, starting from 0 V or 1.5 V.

| corner    | from 0 V, 8u/16u (µs) | from 0 V, 1u/4u (µs) | from 1.5 V, 8u/16u (µs) | from 1.5 V, 1u/4u (µs) |
|-----------|-----------------------|----------------------|-------------------------|------------------------|
| typ       | 1.76                  | 2.34                 | 2.29                    | 3.37                   |
| slow_hot  | 2.38                  | 3.84                 | 3.09                    | 5.57                   |
| fast_cold | 1.35                  | 1.63                 | 1.78                    | 2.26                   |

A search keeps preset high for 8.4 to 13.6 µs, so it still ends settled. With the preset band
(use_preset) the release comes 320 ns after preset, where neither size has settled: from 0 V
vctrl is then 149 mV (8u) or 191 mV (1u) below the preset level at typ, and the helper does the
rest in either case.

Each PMOS segment of `spice/ss_pulser.sp` gets a drain clamp (XPK0 to XPK2, 0.5u), gated by
pn_k, so that pdr_k starts every pulse from the same level. pn_k rises before pnb_k falls, so
the clamp is open before the drain switch closes. The level sets the charge of every pulse in
steady state, and so the loop's lock phase (about 0.19 fC a picosecond at typ, gm code 1). The
table compares the first pulse after the release with en_ss raised 20 ns early (a pulse in
steady state), as vctrl less its value at the release 5 ns after it.

| drain clamp           | typ (mV) | runs   | fast_cold (mV) | runs   |
|-----------------------|----------|--------|----------------|--------|
| none                  | +0.40    | N2     | -0.27          | FC3    |
| vcp, 2/3 vdd          | +0.19    | K2     | -0.52          | FC2    |
| 5/6 vdd               | +0.60    | V2     | -0.10          | V4     |
| vck, 3/4 vdd          | +0.40    | W2     | -0.31          | W4     |

vcp moved every pulse by about -0.4 fC and 5/6 vdd by about +0.4 fC, so the clamp goes to a
new tap vck at 3/4 vdd, between them (XRC1 split into 45 and 15 kohm, 96 fF on the tap). There
a pulse in steady state carries what it carried without the clamp to within 0.04 mV (0.08 fC),
so the lock phase stays where it was. With any level the first pulse after en_ss rose matched
one in steady state to within 0.1 mV (K1 against K2, V1 against V2).

The bench's hold now lets go as the IP's own shifted preset (presh) starts to fall, at 0.9 vdd,
not at tpre (`bench/loop_top.sp`). Holding the start by `.ic` on vctrl and C1's node in place
of the switches was considered and not taken. While preset is high the gate pulls vctrl to the
preset level with a time constant of about 15 ns through C2, and the release comes 21 to 31 ns
after the run's start, so the run would reach the release near the preset level, 26 to 87 mV
from the vctrl where the ring runs at N fref, and not in lock. Releasing preset early instead
would move the IP's preset edge away from the enables and let the gate's charge spread into
C1 before the release. With the hold on presh, the preset and enable edges stay where the IP
has them, vctrl does not run toward the preset level in between, and the gate's charge still
lands on C2. The enables rise while the hold is still closed (presh falls 1.06 ns after the
release at typ), but runs C, D and E show no charge from their edges before the first pulse,
which comes later than 3 ns.

## 4. Figures

The table gives `release_kick_mv` from short runs up to the release + 10 ns, before (commit
3314411, hold opening at tpre) and after (commit a990e5a, the three fixes).

| corner    | before (mV) | after (mV) | where the largest excursion after the fixes lies            |
|-----------|-------------|------------|-------------------------------------------------------------|
| typ       | 3.739       | 0.581      | the first correction, +0.58 mV at 4.18 ns                   |
| slow_hot  | 7.368       | 0.282      | the first pulse's start, +0.28 mV at 4.05 ns                |
| fast_cold | 9.610       | 0.751      | the end of the first pulse, -0.75 mV at 3.81 ns for 0.2 ns |

What is left is the sampler's first correction and its edges, not the release. At typ the held
sample at the first comparison was +9.9 mV, which asks for about +0.4 mV. At fast_cold it was
+5.0 mV, yet the pulse in steady state (W4) also reads -0.31 mV at 5 ns. The bench's start of
error 0 lies a few picoseconds from the pulser's own balance point there, and the first
correction moves the loop toward it. At slow_hot the pulse's net correction (+0.80 mV at 7 ns)
falls after the window.

Runs at typ up to the release + 100 ns (commit 3314411) and + 200 ns (commit a990e5a) show
the lock, as the output phase error from the first edge after the release and divclk less clk_d
at the comparisons. The table gives the mean of the phase error over each window.

| window after the release | before (ps) | after (ps) |
|--------------------------|-------------|------------|
| 0 to 20 ns               | +5.97       | -0.77      |
| 20 to 40 ns              | +10.31      | -2.41      |
| 40 to 60 ns              | +6.81       | -3.68      |
| 60 to 80 ns              | +2.47       | -4.29      |
| 80 to 100 ns             | -1.12       | -4.53      |
| 80 to 200 ns             |             | -4.59      |

Before the fixes the phase swung out to +11 ps and back through -2.5 ps, still moving at
100 ns. After them it goes straight to the loop's own lock phase, divclk 4.7 ps ahead of clk_d,
and from the 9th to the 20th comparison divclk less clk_d read -4.6 to -4.8 ps (output phase
error -4.36 to -4.75 ps over 80 to 200 ns). The start of error 0 lies that far from the lock
phase at typ, and the sampler's first corrections close it.

## 5. In the sign-off

The loop bench printed `release_kick_mv` 0.457 / 0.289 / 0.554 mV (typ / slow_hot / fast_cold)
in the CI run of 7b27b7c, now a row of the project's at most 1 mV. The step comes 0.15 µs after
the release at every corner, where it had waited 0.2 and 0.3 µs at typ and slow_hot, and the
phase spanned 0.73 / 7.61 / 1.77 ps over the 0.1 µs before it. In the same run the model's
bandwidth read 3.68 to 6.58 MHz and its peaking at most 1.92 dB, against 3.80 to 7.03 MHz and
1.85 dB in the CI run of eb76525. The model bench's block runs changed in between too (one band
a run), and the share of each change was not separated.
