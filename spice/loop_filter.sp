* ============================================================================================
* loop_filter.sp: passive loop filter and its preset source
* ============================================================================================
* R1 (rppd) in series with C1 (cap_cmim) to vss sets the zero, C2 (cap_cmim) from vctrl to vss
* the higher pole (C2 = C1/20). Preset high (1.8 V) closes C1's own switch from pm, and vctrl
* follows through R1.
* pm is a replica of the varactor's middle: a copy of one stage's slice ladder, standing on its
* own threshold replica as the stage's does, and an NMOS follower of the slices' kind (L = 3u,
* body at vss) whose gate sits between the fifth and sixth taps. The slices step one threshold
* below their taps, so the follower's source lands in the middle of the linear part and moves
* with it over process and temperature.
* On power-up the preset brings C1 from 0 V to pm before the release, with the bias, the
* replica and the filter starting together (design note "Preset: C1 half charged at the
* release"). The replica ladder draws ~50 uA while the ring is biased, the follower only while
* preset is high.
.subckt loop_filter vdd vctrl vss preset ibr
* ---- filter ----
XR1 vctrl n1 vss rppd w=2u l=41.5u b=0 ; R1 ~5.4 kohm (260 ohm/sq x 20.75 sq + contacts): loop zero with C1
XC1A n1 vss cap_cmim w=81.6u l=81.6u ; C1 = 4 x 10 pF = 40 pF
XC1B n1 vss cap_cmim w=81.6u l=81.6u ; C1, second quarter
XC1C n1 vss cap_cmim w=81.6u l=81.6u ; C1, third quarter
XC1D n1 vss cap_cmim w=81.6u l=81.6u ; C1, fourth quarter
XC2 vctrl vss cap_cmim w=36.5u l=36.5u ; C2 = 2 pF = C1/20
* ---- preset: a replica of one stage's ladder, and a slice-like follower ----
XQR lr ibr er vss npn13G2 Nx=1 ; as the stage's ladder copy XQL: ~50 uA from the ring's ib node
XRER er vss vss rppd w=1u l=8.2u ; as XREL
XMRD lr lr vdd vdd sg13_hv_pmos w=10u l=2u m=14 ; as XMLD
XMRM rt lr vdd vdd sg13_hv_pmos w=10u l=2u m=14 ; as XMLM
XMRF rf rf vss vss sg13_hv_nmos w=400u l=3u ng=20 ; as the stage's threshold replica XMRF
XRR0 rr1 rf vss rppd w=0.5u l=8.9u ; as XRL0 (tap r1)
XRR1 rr2 rr1 vss rppd w=0.5u l=3.65u ; as XRL1 (r2)
XRR2 rr3 rr2 vss rppd w=0.5u l=3.65u ; as XRL2 (r3)
XRR3 rr4 rr3 vss rppd w=0.5u l=3.65u ; as XRL3 (r4)
XRR4 rr5 rr4 vss rppd w=0.5u l=3.65u ; as XRL4 (r5)
XRR5 vg rr5 vss rppd w=0.5u l=1.825u ; half of XRL5: vg halfway from r5 to r6
XRR6 rt vg vss rppd w=0.5u l=1.825u ; the other half (r6, the top)
XCR vg vss cap_cmim w=10u l=10u ; 150 fF: holds the follower's gate against its kick when preset switches
XMF vdd vg pm vss sg13_hv_nmos w=100u l=3u ng=10 ; follower: its VGS at ~40 uA puts pm at the linear part's middle (gate at r5: 35 mV low at every corner, operating point 2026-12-25)
XRFS pm pf vss rppd w=1u l=46u b=0 ; ~12 kohm sink: ~40 uA at 0.49 V
XSPF pf preset vss vss sg13_hv_nmos w=12u l=0.45u ; foot switch: the follower's sink off when preset is low
* No switch on vctrl: its channel charge landed on C2 and, while the release edge fell, it pulled
* vctrl toward pm (design note "Loop: the release kick at fast_cold reached 1.001 mV").
XSPC n1 preset pm vss sg13_hv_nmos w=10u l=0.45u ; C1's own switch: ~0.4 kohm, small against pm's source
XSPD n1 presb pm vdd sg13_hv_pmos w=40u l=0.45u ; its PMOS half takes back XSPC's channel charge at the release (without it C1 moved -0.28 / -0.40 mV, with it +0.01 / -0.05 mV at typ / fast_cold)
XIPP presb preset vdd vdd sg13_hv_pmos w=1u l=0.45u ; preset inverse
XIPN presb preset vss vss sg13_hv_nmos w=0.5u l=0.45u ; preset inverse
* ---- estimated wire capacitance ----
Cwn1 n1 vss 10f ; ~100 um of wide Metal across the C1 array
Cwpm pm vss 2f ; ~20 um
Cwrt rt vss 2f ; ~20 um along the replica ladder
Cwrf rf vss 2f ; ~20 um from the replica's foot
Cwpf pf vss 1f ; ~10 um
Cwpb presb vss 1f ; ~10 um
.ends loop_filter
