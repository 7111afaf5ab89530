# Pulser: a second ramp to time the pulse's start ended the pulse after the hold (F6, open)

**Tried** (review of the first cut, F6: the pulse's start and end through one path). Two ramps
released together by the hold, each into its own copy of the trip detector (a copy of the Vgs
reference against its ~10 uA load); ramp A trips first and starts the pulse through the NOR3s,
ramp B trips later and ends it, so the release and the gates before the NOR3s are common.
1. Equal slopes, ramp A lifted at the release by stepping the bottom plate of an 87 fF
   cap_cmim from vss to vg1 (Tp = C*vg1/I_r = C*R_r/2).
2. Slopes 3:1 (ramp A carries only the devices' own ~40 fF, ramp B that plus C_B), so
   Tp = C_B*R_r/2 plus the difference of the two trip delays.
3. Equal slopes (C_t ~ 100 fF each), ramp A lifted by a 26 fF cap_cmim whose bottom plate
   rel steps from vss to vdd (Tp = vdd*C_c/I_r; vdd/vg1 moves 2.44 to 2.51 over the corners),
   trip detectors at 4 x the first cut's current.

**Seen** (the sspd bench's vctrl sweep at 0.9 V alone, run by hand under the sspd run folder's
corner header, 2026-12-23; code 4, held +-40 mV for the charge per millivolt):
- 1: ramp A's displacement current (~30 uA) ran through its bottom plate into vg1, turned the
  follower XQV2 off and starved both ramps (vrd 0.75 to 0.91 V): at typ ramp B tripped only
  4.4 ns after clk_s fell.
- 2, C_B 87 fF: typ 0.373 fC/mV, window 1.40 to 4.19 ns after the sampling edge; slow_hot
  window to 5.0 ns (the pulse ran into the track phase; 18.9 fC outside the window).
- 2, C_B 44 fF: slow_hot 0.273 fC/mV (window to 4.50 ns), fast_cold 0.159 fC/mV: 1.72:1,
  worse than the first cut's 1.55:1.
- 3: slow_hot 0.326 fC/mV, window 2.0 to 4.99 ns: ramp A's detector tripped 1.35 ns after its
  crossing, ramp B's 2.0 ns after its own at about the same slope, so the pulse ended at the
  hold's end.

**Cause.** The trip detectors need 1.0 to 2.0 ns past the crossing (slow_hot the longest):
their threshold sits above vg1 (the load and trip device do not see the Vds of XMVL and XMV1,
so the excess current grows slowly), that time depends on the ramp's slope, so with slopes
3:1 most of it does not cancel, and even at equal slopes the two detectors differed by
0.65 ns at slow_hot (ramp A's trip moves the shared load line pg, and the two chains after the
detectors are sized differently); the NOR3's start edge (three series PMOS) and end edge (one NMOS) also differ
by up to 0.4 ns at slow_hot. With the pulse ~1.2 ns after clk_s at the earliest, a 1.5 ns
pulse ends past the 5 ns hold at slow_hot.

**Kept**: the first cut's timing (one ramp from the release, rsd starts the pulse), with the
drain switches of F7. **Next**: equal slopes with ramp A's start level from a stiff reference
(not a capacitor plate on vg1), trip detectors fast enough (a preamplifier at ~40 uA) that
their delay is small beside Tp, and start and end edges of the same kind at the NOR3s.
