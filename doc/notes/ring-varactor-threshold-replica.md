# Ring: the varactor's linear part collapsed at slow devices and -40 C

**Seen** (`signoff sim signoff/tusring.toml tuning --corner slow_hot --at temp=-40 --out
build/base_sc`, on f835580, 2026-12-25): every code's linear span ran from 0.30 to 0.40 V,
`band_overlap` read 8.18 % (limit 10), the band step was 0.95 of a span, and the supply pushing
at the lock points reached -189 / -305 / -389 MHz/V (N = 24 / 28 / 32). At the other crossing
(fast devices, 125 C, vdd 1.71 V) code 0's linear span reached 0.75 V, the top of the bench's
grid for that corner, and the bench stopped.

**Cause.** Each slice steps where vctrl is about one NMOS threshold below its ladder tap. The
ladder stood on a resistor to vss and took an 8 uA copy of the ring's bias, whose VBE
difference made it about 40 % PTAT. At ss and -40 C the threshold rose about 0.1 V while the
taps fell about 0.1 V (1.32 V top tap at typ, 1.16 V there), so the steps moved about 0.2 V
down; at ff and 125 C both moved the other way. On the diagonal corners (ss hot, ff cold) the
two effects cancel, which is why slow_hot and fast_cold passed. A small-signal C-V sweep of one
stage at the five conditions (an AC run of the node at 3 GHz against vctrl, hand decks outside
the project, 2026-12-25) put the upper end of the steps at 0.43 / 0.63 / 0.68 / 0.55 / 0.88 V
(ss -40 C / typ / ss 125 C / ff -40 C / ff 125 C).

**Fix** (spice/ring_stage.sp, spice/loop_filter.sp). The ladder now stands on a
diode-connected sg13_hv_nmos of the slices' length (W 400u, L 3u, ng 20), so every tap carries
the threshold, and its current is a 50 uA copy of the stage's 100 uA mirror (18 mV of VBE
difference in place of 65 mV), so the tap spacing holds the bias's I·R. Replica widths of 20u,
40u, 120u, 200u and 400u were tried on the C-V sweep: a narrow replica runs at a large
overdrive, whose rise with temperature lifts the hot corners, and 400u left the smallest spread
(the upper end within 0.10 V over the five conditions). The preset follows the same way: its
replica is a copy of one stage's ladder on its own threshold replica, and the slice-like
follower's gate moved from the middle tap to halfway between the fifth and sixth taps, so pm
sits at the linear part's middle (preset bench, 2026-12-25: 0.493 / 0.488 / 0.494 V at typ /
slow_hot / fast_cold; settled 482 / 699 / 346 ns after switch-on, 1 us before the release).
The divider of vdd that the old preset mixed in is gone, as the follower no longer overshoots
the steps' movement.

**Results** on the final circuits, with bias_cgm's regulated VBE/R leg (`signoff sim
signoff/tusring.toml tuning --corner C --out build/t3_C`, and the crossings with `--at`,
2026-12-25, beside other runs), are given in the table below.

| Figure | typ | slow_hot | fast_cold | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| fmin_ghz (linear part) | 1.837 | 1.521 | 2.245 | 1.586 | 2.152 |
| fmax_ghz (linear part) | 4.033 | 3.346 | 4.837 | 3.667 | 4.506 |
| overlap_pct | 75.49 | 60.80 | 79.50 | 61.10 | 70.43 |
| step_of_span | 0.258 | 0.337 | 0.218 | 0.333 | 0.226 |
| linear part of code 0 (V) | 0.30 to 0.65 | 0.30 to 0.65 | 0.30 to 0.65 | 0.30 to 0.65 | 0.30 to 0.70 |
| vctrl_preset_v | 0.493 | 0.488 | 0.494 | 0.479 | 0.501 |
| push at the lock points, N = 24 / 28 / 32 (MHz/V) | -35 / -41 / -47 | -30 / -31 / -30 | -34 / -40 / -46 | -61 / -76 / -94 | -32 / -37 / -42 |

Before bias_cgm was mended (build/t2_C, the same varactor) the pushing at ss, -40 C read
-102 / -159 / -248 MHz/V, and every other figure within a few thousandths of these: there
bias_cgm's VBE/R loop had no headroom at 1.71 V and every bias current moved 0.8 per volt of
vdd (design note "bias_cgm: the VBE/R2 loop lost its gain at slow devices, -40 C and 1.71 V").
