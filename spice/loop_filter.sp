* ============================================================================================
* loop_filter.sp: passive loop filter and its preset source
* ============================================================================================
* R1 (rppd) in series with C1 (cap_cmim) to vss sets the zero; C2 (cap_cmim) from vctrl to vss
* the higher pole (C2 = C1/20). Preset (1.8 V high) closes an sg13_hv switch from pm to C1's
* node n1; vctrl follows through R1 (R1 C2 ~11 ns). pm is a replica of the ring's varactor: the slices step where vctrl is one
* slice threshold below their ladder taps (spice/ring_stage.sp), and the taps are a copy of the
* ring's bias current through rppd, so both move with corner. A copy of the stage's ladder (its
* mirror from the ring's ib node) and an NMOS follower of the slices' kind (body at vss, as
* theirs) from its top tap put pm about one slice threshold below the middle tap vt (design
* note "Preset: a divider of vdd missed the varactor's steps over the corners").
* On power-up the preset must bring C1 from 0 V to pm before the release, and the bias, the
* replica and the filter all start together. C1 therefore has its own switch, so R1 is not in
* its path, and the replica, the follower's output resistor and the divider run at four to
* twelve times their first currents (design note "Preset: C1 half charged at the release").
* The replica ladder draws ~32 uA while the ring is biased; the follower and the divider draw
* only while preset is high.
* Ports: vdd vctrl vss preset ibr (the ring's bias node, ring_vco's ib: the base line of its
* stages' mirrors).
.subckt loop_filter vdd vctrl vss preset ibr
* ---- filter ----
XR1 vctrl n1 vss rppd w=2u l=41.5u b=0 ; R1 ~5.4 kohm (260 ohm/sq x 20.75 sq + contacts): loop zero with C1
XC1A n1 vss cap_cmim w=81.6u l=81.6u ; C1 = 4 x 10 pF = 40 pF
XC1B n1 vss cap_cmim w=81.6u l=81.6u ; C1, second quarter
XC1C n1 vss cap_cmim w=81.6u l=81.6u ; C1, third quarter
XC1D n1 vss cap_cmim w=81.6u l=81.6u ; C1, fourth quarter
XC2 vctrl vss cap_cmim w=36.5u l=36.5u ; C2 = 2 pF = C1/20
* ---- preset: a replica of the varactor's middle tap, and a slice-like follower below it ----
XQR lr ibr er vss npn13G2 Nx=1 m=4 ; four of the stage's ladder mirror (XQL): ~32 uA from the ring's ib node, so the top tap comes up in ~130 ns (8 uA: ~400 ns into the follower's gate)
XRER er vss vss rppd w=2u l=40u ; four of the stage's XREL in parallel
XMRD lr lr vdd vdd sg13_hv_pmos w=10u l=1u m=32 ; W/L four times the stage's XMLD for four times its current (same drop), at the same gate area
XMRM rt lr vdd vdd sg13_hv_pmos w=10u l=1u m=32 ; as XMRD
XRR0 rr1 vss vss rppd w=2u l=204u ; the stage's XRL0 at four times the width (tap r1)
XRR1 rr2 rr1 vss rppd w=2u l=24.6u ; as XRL1 (r2)
XRR2 rr3 rr2 vss rppd w=2u l=24.6u ; as XRL2 (r3)
XRR3 vt rr3 vss rppd w=2u l=12.3u ; half of XRL3: vt halfway from r3 to r4, the middle of the six taps (a probe point)
XRR4 rr4 vt vss rppd w=2u l=12.3u ; the other half (r4)
XRR5 rr5 rr4 vss rppd w=2u l=24.6u ; as XRL4 (r5)
XRR6 rt rr5 vss rppd w=2u l=24.6u ; as XRL5 (r6, the top)
XCR rt vss cap_cmim w=10u l=10u ; 150 fF: holds the follower's gate against its kick when preset switches
XMF vdd rt fs vss sg13_hv_nmos w=100u l=3u ng=10 ; follower of the slices' kind (L = 3u as theirs, body at vss: the same body effect), gate on the top tap; W sets its Vgs at the sink's ~40 uA (with fs as the preset alone: 0.478 / 0.584 / 0.411 V at typ / slow_hot / fast_cold, operating point with bias_cgm and ring_vco, 2026-12-23; W = 40u: 0.41 / 0.50 / 0.35)
XRFS fs pf vss rppd w=1u l=46u b=0 ; ~12 kohm sink: ~40 uA at 0.48 V
* the follower alone moved about 1.5 times as far over the corners as the steps' middle (model
* bench's searches, 2026-12-23: middle ~0.48 / 0.555 / 0.44 V), so pm takes two thirds of it and
* one third of a divider of vdd (vdd moves the other way, 1.71 V at slow_hot, 1.89 at fast_cold)
XRFM fs pm vss rppd w=12u l=36.5u b=0 ; ~0.8 kohm: with the follower's ~0.9 kohm it keeps the follower's weight near two thirds against the divider's 5 kohm; pm's source ~1.3 kohm
XRPA vdd pm vss rppd w=4u l=308u b=0 ; ~20 kohm top of the divider: 0.247 vdd open-circuit, 5 kohm Thevenin with XRPB
XRPB pm pf vss rppd w=4u l=101u b=0 ; ~6.6 kohm bottom, to the foot switch: the divider draws only in preset. pm 0.480 / 0.554 / 0.439 V at typ / slow_hot / fast_cold (preset bench), within 2 mV of the first sizes
XSPF pf preset vss vss sg13_hv_nmos w=12u l=0.45u ; foot switch: follower's sink and the divider off when preset is low (~110 uA through it)
* No switch on vctrl: its channel charge landed on C2 and, while the release edge fell, it pulled
* vctrl toward pm (design note "Loop: the release kick at fast_cold reached 1.001 mV").
XSPC n1 preset pm vss sg13_hv_nmos w=10u l=0.45u ; C1's own switch: ~0.4 kohm, small against pm's source (5u: 850 ns to settle at slow_hot, 10u: 729 ns with vctrl through R1)
XSPD n1 presb pm vdd sg13_hv_pmos w=40u l=0.45u ; its PMOS half takes back XSPC's channel charge at the release (without it C1 moved -0.28 / -0.40 mV, with it +0.01 / -0.05 mV at typ / fast_cold)
XIPP presb preset vdd vdd sg13_hv_pmos w=1u l=0.45u ; preset inverse
XIPN presb preset vss vss sg13_hv_nmos w=0.5u l=0.45u ; preset inverse
* ---- estimated wire capacitance ----
Cwn1 n1 vss 10f ; ~100 um of wide Metal across the C1 array
Cwpm pm vss 2f ; ~20 um
Cwfs fs vss 2f ; ~20 um
Cwrt rt vss 2f ; ~20 um along the replica ladder
Cwpf pf vss 1f ; ~10 um
Cwpb presb vss 1f ; ~10 um
.ends loop_filter
