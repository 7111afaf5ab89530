# ring: distributed-bias varactor, and what it costs in vctrl (review of the first cut, F11, F14)

**Seen** (review of the first cut, F14 and F11; ring-varactor-centre.md): the NMOS and PMOS
varactor halves on each node stepped within about 0.3 V of vctrl, so K_vco changed about
10:1 across a band; and their bias was the node's common mode (vdd - I R/2), so vdd +10 mV
moved the ring by -3.1 MHz where vctrl +10 mV moved it +3.1 MHz (band 4, typ).

**Fix** (spice/ring_stage.sp, 2026-12-23): six slices a side, each an sg13_hv_nmos (S/D at
vctrl) whose gate is AC-coupled to the node by cap_cmim and biased through rhigh from a tap
of an rppd ladder referred to vss (taps about 0.83 to 1.33 V at typ, 0.1 V apart, fed by a
PMOS copy of the stage's mirror). The node's common mode and vdd no longer bias any varactor;
the steps sit about 0.07 V apart in vctrl and their sum is near linear from below 0.3 to
about 0.65 V at typ.

**Measured** (`signoff sim signoff/tusring.toml tuning --corner C --out /tmp/w_B/tuning_C`,
2026-12-23, with the first ladder: taps 0.90 to 1.45 V, 14 uA, PMOS source W/L 10; typ with
a 4 ns staircase hold, slow_hot with 5 ns):

| corner | fmin | fmax | overlap | N | band | K_vco spread in window | window mean | push at lock |
|---|---|---|---|---|---|---|---|---|
| typ | 1.854 | 4.091 | 56.7% | 24 / 28 / 32 | 10 / 6 / 4 | 1.20 / 0.82 / 0.40% | 542 / 769 / 936 MHz/V | -44 / -85 / -14 MHz/V |
| slow_hot | 1.533 | 3.406 | 54.5% | 24 / 28 / 32 | 6 / 3 / 0 | 1.37 / 3.32 / 0.45% | 558 / 752 / 1074 MHz/V | -109 / -262 / -577 MHz/V |

**Open: pushing at slow_hot.** The benches drive ib from an ideal 300 uA, so the ladder's
I x R rises with rppd (wcs, +10%) and with the ladder copy's PTAT part: the top tap reached
1.53 V at vdd 1.71 V and the PMOS source sat in triode, moving the taps by 0.73 V per volt of
vdd (ngspice dc of ring_vco at slow_hot, band 8, vctrl 0.8 V). Taps lowered 8% and the source
widened (W/L 40): 0.35 V/V, and -173 MHz/V of pushing at band 3, 0.75 V (quick check, four
single transients at slow_hot). Now W/L 80 at 8 uA: 0.23 V/V at slow_hot, 0.017 at typ,
0.011 at fast_cold (same dc check); the tuning bench was not rerun at slow_hot with it.
With bias_cgm's constant I x R the top tap would sit at about 1.33 V there.

**Open: the steps move with corner.** The taps are I x rppd (flat, or rising with rppd in the
benches) while the slices' threshold falls with temperature: the linear part runs from below
0.3 V to about 0.55 V at fast_cold (band 0: 4.34 GHz at 0.3 V, flat above 0.55 V; a lock
window holds only two or three 0.05 V slopes there) and from about 0.4 to 0.8 V at slow_hot.
Taps that fall with temperature as the threshold does (a VBE-referred ladder current) would
hold the steps in place; not done.

**Failures met on the way** (tuning exploration decks and the tuning bench, typ unless said):
- Six slices of 5u/1u (two fingers), 74 fF coupling, rhigh 0.5u/60u: band 0 fell to 3.12 GHz
  at 1.5 V (4.10 before). rhigh 0.5u/60u brings 2.8 fF of its own to the substrate (an AC run
  of one slice at 3 GHz), and L = 1u leaves Cmin about equal to the change. Now L = 3u (Cmin
  about 0.7 of the change) and rhigh 0.5u/25u (about 1.2 fF).
- 1.4u/3u slices: a band spanned 5.6 band steps (K_vco about 2.7 GHz/V in band 0): slices
  cut to about 0.6 of that width, a band now spans about 3 band steps.
- The first ladder (taps to 1.45 V at typ, PMOS source W/L 10) left the source in triode
  at slow_hot with the benches' ideal ib: -577 MHz/V of pushing at N = 32 (above).
- Widths graded 1.42:1 (meant for K_vco ~ dC/dV / C^2) tilted K_vco down by 6 to 9% across
  the lock window; now 1.19:1.
- The range of the steps: an NMOS slice with S/D at vctrl steps at vctrl = Vref - Vth(vctrl),
  and its threshold rises with vctrl (body effect). The top tap cannot pass about 1.45 V
  (the ladder's PMOS source needs about 0.25 V at vdd 1.71 V), so the highest step sits near
  0.7 V at typ, about 0.8 V at slow_hot and 0.55 V at fast_cold. A PMOS slice (gate at vctrl,
  S/D and well on the coupled node) steps about 0.15 V higher for the same tap, but its C rises
  again above the step (accumulation of the well: +2.3 fF from 0.4 to 1.5 V on a 10 fF slice),
  a slope of the wrong sign over the top of the range; not used.

**Consequence for the loop (open, not this block's files):** each band's lock window now lies
near vctrl 0.45 to 0.62 V at typ, while loop_filter presets vctrl to 0.433 vdd (0.78 V), on
the flat top of every band. The preset should move to the middle of the curves (about
0.29 vdd, 0.52 V at typ) and the pulser must hold its gain down to about 0.3 V.

**Followed up** (2026-12-23): the preset moved first to 0.29 vdd, then to a replica of this
varactor in loop_filter (design note "Preset: a divider of vdd missed the varactor's steps over
the corners").
