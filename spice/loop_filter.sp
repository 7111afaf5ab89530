* loop_filter: passive loop filter on vctrl, and the preset of vctrl to ~0.29 vdd.
* R1 (rppd) in series with C1 (cap_cmim) to vss sets the zero; C2 (cap_cmim) from vctrl to vss
* the higher pole (C2 = C1/20). Preset (1.8 V high) closes an sg13_hv switch from vctrl to a
* divider of vdd; the divider's own foot switch opens when preset is low, so it draws nothing
* then, and its top node then sits at vdd behind an open switch.
* Port vdd added ahead of the plan's ports (vctrl vss preset): the divider needs it.
.subckt loop_filter vdd vctrl vss preset
* ---- filter ----
XR1 vctrl n1 vss rppd w=2u l=41.5u b=0 ; R1 ~5.4 kohm (260 ohm/sq x 20.75 sq + contacts): loop zero with C1
XC1A n1 vss cap_cmim w=81.6u l=81.6u ; C1 = 4 x 10 pF = 40 pF
XC1B n1 vss cap_cmim w=81.6u l=81.6u ; C1, second quarter
XC1C n1 vss cap_cmim w=81.6u l=81.6u ; C1, third quarter
XC1D n1 vss cap_cmim w=81.6u l=81.6u ; C1, fourth quarter
XC2 vctrl vss cap_cmim w=36.5u l=36.5u ; C2 = 2 pF = C1/20
* ---- preset: vctrl -> ~0.52 V through a divider that draws only while preset is high ----
XRPA vdd pm vss rppd w=1u l=55.7u b=0 ; 14.6 kohm top: pm ~ 0.29 vdd = 0.52 V, the middle of the sliced varactor's linear part at typ (design note "ring: distributed-bias varactor")
XRPB pm pf vss rppd w=1u l=21.5u b=0 ; 5.6 kohm bottom (+ ~0.3 kohm of XSPF): ~88 uA in preset, as before
XSPF pf preset vss vss sg13_hv_nmos w=4u l=0.45u ; foot switch: divider off when preset is low
XSPV vctrl preset pm vss sg13_hv_nmos w=8u l=0.45u ; preset transmission gate, NMOS half
XSPP vctrl presb pm vdd sg13_hv_pmos w=16u l=0.45u ; PMOS half: keeps the gate low-ohmic over the whole vctrl range it may be pulled to
XIPP presb preset vdd vdd sg13_hv_pmos w=1u l=0.45u ; preset inverse
XIPN presb preset vss vss sg13_hv_nmos w=0.5u l=0.45u ; preset inverse
* ---- estimated wire capacitance ----
Cwn1 n1 vss 10f ; ~100 um of wide Metal across the C1 array
Cwpm pm vss 2f ; ~20 um
Cwpf pf vss 1f ; ~10 um
Cwpb presb vss 1f ; ~10 um
.ends loop_filter
