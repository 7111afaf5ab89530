* ============================================================================================
* ring_stage.sp: one differential stage of the three-stage ring
* ============================================================================================
* npn13G2 emitter-coupled pair with rppd loads and emitter degeneration, an npn tail mirrored
* from ib (100 uA in), and on each output a varactor of six AC-coupled MOS slices biased from a
* ladder that stands on a threshold replica (higher vctrl, less C, faster). Inverting: inp
* high pulls outp low.
.subckt ring_stage vdd vss inp inn outp outn vctrl ib
* loads: full-switch swing = tail x RL
XRLp vdd outp vss rppd w=2u l=3.73u ; RL ~520 ohm typ: I RL = 0.5 V gives 0.27 V pp per side at A0 ~2.9 (the ring does not switch its pairs fully)
XRLn vdd outn vss rppd w=2u l=3.73u ; RL as XRLp
* emitter-coupled pair
XQ1 outp inp e1 vss npn13G2 Nx=1 ; Nx=1: least Cbc (its Miller share of C spoils the linear prediction); 1 mA peak < ikf 2.25 mA
XQ2 outn inn e2 vss npn13G2 Nx=1 ; as XQ1
XRE1 e1 t vss rppd w=3u l=0.66u ; RE ~81 ohm: A0 ~2.7 at slow_hot (gm falls with T, RL rises)
XRE2 e2 t vss rppd w=3u l=0.66u ; RE as XRE1
* tail mirrored from ib: emitter area 10:1 and emitter rppd 1:10
XQT t tb et vss npn13G2 Nx=10 ; tail 0.965 mA typ = ~10 x ib; VCE >= 0.51 V at every corner
XRT et vss vss rppd w=2u l=0.5u ; ~100 ohm: 0.1 V degeneration, 1/10 of XRB
XQB ib ib eb vss npn13G2 Nx=1 ; diode of the mirror, 100 uA in; ib pin 0.89 V typ (0.80 slow_hot, 0.94 fast_cold)
XRB eb vss vss rppd w=1u l=3.5u ; ~980 ohm: 0.1 V degeneration sets the 10:1 ratio
* the tail's base line, decoupled: ib is shared by the three
* stages; each stage takes its tail base through an rppd into a cap_cmim, so the shared node no
* longer carries the tails' 2f kick-back and the diodes' noise above ~80 MHz is shunted
XRF ib tb vss rppd w=2u l=7.3u ; ~1 kohm: a few uA of base current drop ~2 mV (about 1.5% of the tail)
XCT tb vss cap_cmim w=36.5u l=36.5u ; 2 pF: 80 MHz with XRF; 6 pF on the shared reference with the other two stages
* varactor, distributed-bias so that K_vco stays flat across a lock window: six
* slices a side. Each slice is an sg13_hv_nmos with S/D at vctrl, its gate AC-coupled to the node
* through cap_cmim and biased through rhigh from a tap of a ladder referred to vss, so its C-V
* step (inversion to depletion, C falls as vctrl rises) sits at vctrl = Vref_k - Vth(vctrl) and
* neither vdd nor the node's common mode reaches it. Taps 0.1 V apart put the six steps about
* 0.07 V apart in vctrl (body effect): their sum is near linear in vctrl from about 0.3 to 0.7 V
* at typ. The gates carry no DC current, so the taps set them exactly.
* ---- slice bias ladder ----
* The slices step where vctrl is one NMOS threshold below their taps, and that threshold moves
* about 0.1 V each way over process and temperature (ss at -40 C up, ff at 125 C down). The ladder
* therefore stands on a diode-connected replica of the slices' device instead of on a resistor,
* so the taps carry the threshold and the steps keep their place in vctrl.
XQL lc tb el vss npn13G2 Nx=1 ; ~50 uA copy of XQB's 100 uA: VBE only 18 mV lower, so the tap spacing holds the bias's I*R with little PTAT (an 8 uA copy moved it -12 / +11 % at -40 / 125 C)
XREL el vss vss rppd w=1u l=8.2u ; ~2.2 kohm: XRB's 0.095 V plus the 18 mV
XMLD lc lc vdd vdd sg13_hv_pmos w=10u l=2u m=14 ; PMOS diode of the ladder mirror; L=2u for ro (vdd pushing through the mirror), W/L 70 at 50 uA
XMLM r6 lc vdd vdd sg13_hv_pmos w=10u l=2u m=14 ; ladder source: 0.41 V from vdd at ss, 1.71 V, -40 C (the highest top tap)
XMRF foot foot vss vss sg13_hv_nmos w=400u l=3u ng=20 ; threshold replica, L as the slices': at 0.125 uA/um its VGS follows their threshold over corners within ~40 mV (W 20u to 400u tried; a narrower replica's overdrive grows too fast with temperature)
XRL0 r1 foot vss rppd w=0.5u l=8.9u ; ~4.6 kohm: r1 0.24 V above the replica, so the linear part runs from about 0.3 to 0.65 V at every corner (6.2u: the lowest step fell below 0.3 V)
XRL1 r2 r1 vss rppd w=0.5u l=3.65u ; ~2 kohm: 0.1 V a step (steps ~0.07 V apart in vctrl, narrower than one step's width)
XRL2 r3 r2 vss rppd w=0.5u l=3.65u ; as XRL1
XRL3 r4 r3 vss rppd w=0.5u l=3.65u ; as XRL1
XRL4 r5 r4 vss rppd w=0.5u l=3.65u ; as XRL1
XRL5 r6 r5 vss rppd w=0.5u l=3.65u ; as XRL1
XCL r6 vss cap_cmim w=26u l=26u ; 1 pF on the top tap: shunts the mirror's noise above ~15 MHz
* slices: k = 1 (lowest tap, step at the lowest vctrl) .. 6, widths graded 1.19:1 from k = 1
* to 6 (K_vco ~ dC/dV / C^2: the lower slices step where the node's C is larger; 1.42:1
* tilted K_vco down by 6 to 9% across the lock window at typ); gate bias rhigh ~68 kohm each
* (six a side load the node with ~11 kohm through the coupling: ~4% of 1/RL)
XCC1p outp g1p cap_cmim w=5.5u l=5.5u ; 45 fF coupling: ~6x the slice's largest C, keeps ~85% of its change
XCC1n outn g1n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG1p g1p r1 vss rhigh w=0.5u l=25u ; gate bias from tap r1: ~68 kohm (1.2 fF of its own to the substrate; 60u gave 2.8 fF); x 50 fF: 3 ns, far below the ring
XRG1n g1n r1 vss rhigh w=0.5u l=25u ; as XRG1p
XV1p vctrl g1p vctrl vss sg13_hv_nmos w=0.785u l=3u ng=1 ; slice: ~3.5 fF change at the node, six: ~3.8 bank LSBs; L=3u: overlap small against Cox, Cmin/dC ~0.7 (L=1u: ~1.0)
XV1n vctrl g1n vctrl vss sg13_hv_nmos w=0.785u l=3u ng=1 ; as XV1p
XCC2p outp g2p cap_cmim w=5.5u l=5.5u ; as XCC1p
XCC2n outn g2n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG2p g2p r2 vss rhigh w=0.5u l=25u ; as XRG1p, tap r2
XRG2n g2n r2 vss rhigh w=0.5u l=25u ; as XRG1p, tap r2
XV2p vctrl g2p vctrl vss sg13_hv_nmos w=0.76u l=3u ng=1 ; as XV1p
XV2n vctrl g2n vctrl vss sg13_hv_nmos w=0.76u l=3u ng=1 ; as XV1p
XCC3p outp g3p cap_cmim w=5.5u l=5.5u ; as XCC1p
XCC3n outn g3n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG3p g3p r3 vss rhigh w=0.5u l=25u ; as XRG1p, tap r3
XRG3n g3n r3 vss rhigh w=0.5u l=25u ; as XRG1p, tap r3
XV3p vctrl g3p vctrl vss sg13_hv_nmos w=0.735u l=3u ng=1 ; as XV1p
XV3n vctrl g3n vctrl vss sg13_hv_nmos w=0.735u l=3u ng=1 ; as XV1p
XCC4p outp g4p cap_cmim w=5.5u l=5.5u ; as XCC1p
XCC4n outn g4n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG4p g4p r4 vss rhigh w=0.5u l=25u ; as XRG1p, tap r4
XRG4n g4n r4 vss rhigh w=0.5u l=25u ; as XRG1p, tap r4
XV4p vctrl g4p vctrl vss sg13_hv_nmos w=0.705u l=3u ng=1 ; as XV1p
XV4n vctrl g4n vctrl vss sg13_hv_nmos w=0.705u l=3u ng=1 ; as XV1p
XCC5p outp g5p cap_cmim w=5.5u l=5.5u ; as XCC1p
XCC5n outn g5n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG5p g5p r5 vss rhigh w=0.5u l=25u ; as XRG1p, tap r5
XRG5n g5n r5 vss rhigh w=0.5u l=25u ; as XRG1p, tap r5
XV5p vctrl g5p vctrl vss sg13_hv_nmos w=0.685u l=3u ng=1 ; as XV1p
XV5n vctrl g5n vctrl vss sg13_hv_nmos w=0.685u l=3u ng=1 ; as XV1p
XCC6p outp g6p cap_cmim w=5.5u l=5.5u ; as XCC1p
XCC6n outn g6n cap_cmim w=5.5u l=5.5u ; as XCC1p
XRG6p g6p r6 vss rhigh w=0.5u l=25u ; as XRG1p, tap r6
XRG6n g6n r6 vss rhigh w=0.5u l=25u ; as XRG1p, tap r6
XV6p vctrl g6p vctrl vss sg13_hv_nmos w=0.66u l=3u ng=1 ; as XV1p
XV6n vctrl g6n vctrl vss sg13_hv_nmos w=0.66u l=3u ng=1 ; as XV1p
* fixed cap: sets the top of the range, read where the varactor is still linear
XCFp outp vss cap_cmim w=2.6u l=2.6u ; 10 fF: code 0 at slow_hot reaches 3.31 GHz at 0.7 V, the top of its linear span (16 fF gave 3.18); code 31 moves 2 % against 4.4 % at the top
XCFn outn vss cap_cmim w=2.6u l=2.6u ; as XCFp
* estimated wire capacitance (not drawn yet)
Cwop outp vss 3f ; about 30 um of Metal2: loads, collectors, varactor, fixed cap
Cwon outn vss 3f ; as Cwop
Cwe1 e1 vss 0.5f ; about 5 um of Metal1
Cwe2 e2 vss 0.5f ; about 5 um of Metal1
Cwt t vss 1f ; about 10 um of Metal1 to the tail
Cwet et vss 0.5f ; about 5 um of Metal1
Cweb eb vss 0.5f ; about 5 um of Metal1
Cwib ib vss 1f ; about 10 um of Metal1 to the pin
Cwtb tb vss 1f ; about 10 um of Metal1 to the tail and ladder bases
Cwlc lc vss 1f ; about 10 um, ladder mirror gates
Cwr r6 vss 2f ; about 20 um of Metal1 along the ladder (top)
Cwf foot vss 2f ; about 20 um of Metal1 from the ladder's foot to the replica
Cwg1p g1p vss 0.3f ; about 3 um from coupling cap to slice gate (each slice)
Cwg1n g1n vss 0.3f
Cwg2p g2p vss 0.3f
Cwg2n g2n vss 0.3f
Cwg3p g3p vss 0.3f
Cwg3n g3n vss 0.3f
Cwg4p g4p vss 0.3f
Cwg4n g4n vss 0.3f
Cwg5p g5p vss 0.3f
Cwg5n g5n vss 0.3f
Cwg6p g6p vss 0.3f
Cwg6n g6n vss 0.3f
.ends ring_stage
