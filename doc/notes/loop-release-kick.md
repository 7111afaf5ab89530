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
same with the pulser's drain clamps), FC1 and FC2 (fast_cold, as K1 and K2) and FC3 (fast_cold
as FC2 without the clamps).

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

Each PMOS segment of `spice/ss_pulser.sp` gets a drain clamp (XPK0 to XPK2, 0.5u) to vcp,
gated by pn_k, so that pdr_k starts every pulse from the same level. pn_k rises before pnb_k
falls, so the clamp is open before the drain switch closes. With the clamp the first pulse
matches a pulse in steady state (+0.28 mV at 5 ns against +0.19 mV with en_ss raised 20 ns
early, typ). Each pulse now starts from vcp rather than from where the last one left the node,
so the pulse's own charge in steady state moved too. With en_ss raised 20 ns early, the first
pulse after the release read +0.19 mV at 5 ns against +0.40 mV without the clamp at typ (runs K2,
N2), and -0.52 against -0.27 mV at fast_cold (runs FC2, FC3): about -0.4 to -0.5 fC a pulse.
At about 0.19 fC a picosecond (typ, gm code 1) that moves the loop's lock phase by 2 to 3 ps.
No lock run long enough to show it was made here.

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
3314411, hold opening at tpre) and after (commit 837abbe, the three fixes).

| corner    | before (mV) | after (mV) | after: part of the largest excursion                         |
|-----------|-------------|------------|--------------------------------------------------------------|
| typ       | 3.739       | 0.355      | the first pulse's correction, +0.34 mV at 4.2 ns             |
| slow_hot  | 7.368       | 0.282      | the first pulse's start; its net +0.62 mV falls at 7 ns       |
| fast_cold | 9.610       | 0.999      | a 0.2 ns spike at the first pulse's end, -0.47 mV net after  |

At fast_cold the figure meets the 1 mV limit with no margin. It is set by the first correction
and its edges, not by the release: with en_ss raised 20 ns early, so that the first pulse after
the release is one in steady state, the largest excursion was 1.081 mV at 3.79 ns (run FC2),
and 0.830 mV without the drain clamps (run FC3). The held sample at the first comparison was
+5.0 mV, so the bench's start of error 0 is a few picoseconds from the pulser's own balance
point at that corner, and the first correction moves the loop there.

A run at typ up to the release + 100 ns (commit 837abbe) held the output phase error within
-0.56 to +0.23 ps of the first edge's, and divclk less clk_d at the ten comparisons read -0.4
to -0.7 ps, falling to -0.2 ps.
