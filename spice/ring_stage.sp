* ring_stage: one stage of the three-stage differential ring (tusring).
* npn13G2 emitter-coupled pair, rppd loads, rppd emitter degeneration, npn tail mirrored
* from ib (100 uA in), MOS varactor on each output to vctrl (higher vctrl, less C, faster).
* Ports: vdd vss inp inn outp outn vctrl ib. Inverting: inp high pulls outp low.
* Measured (ring bench, band 8, 0.9 V, 2026-12-21): A0 2.71 slow_hot, 2.88 typ, 2.99 fast_cold;
* 0.27 V peak-to-peak per side at typ; node CM 1.55 V typ (1.43 slow_hot, 1.67 fast_cold).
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
XQT t ib et vss npn13G2 Nx=10 ; tail 0.965 mA typ = ~10 x ib; VCE >= 0.51 V at every corner
XRT et vss vss rppd w=2u l=0.5u ; ~100 ohm: 0.1 V degeneration, 1/10 of XRB
XQB ib ib eb vss npn13G2 Nx=1 ; diode of the mirror, 100 uA in; ib pin 0.89 V typ (0.80 slow_hot, 0.94 fast_cold)
XRB eb vss vss rppd w=1u l=3.5u ; ~980 ohm: 0.1 V degeneration sets the 10:1 ratio
* varactors: NMOS gate on the node, S/D at vctrl (inversion at low vctrl); PMOS gate at
* vctrl, S/D on the node in vdd's n-well (inversion at low vctrl). Their C-V steps sit
* ~0.1 V apart in vctrl. Together 0.3 -> 1.5 V takes ~28 fF off the node: 3.0 bank LSBs
* (band overlap ~60% at typ). Tuning centre ~0.8 V at typ (doc/notes/ring-varactor-centre.md).
XVNp vctrl outp vctrl vss sg13_hv_nmos w=5u l=1u ng=4 ; NMOS half: ~16 fF swing; L=1u keeps Cmin/dC low
XVNn vctrl outn vctrl vss sg13_hv_nmos w=5u l=1u ng=4 ; as XVNp
XVPp outp vctrl outp vdd sg13_hv_pmos w=5u l=0.45u ng=4 ; PMOS half: ~12 fF swing, step ~0.1 V above the NMOS's
XVPn outn vctrl outn vdd sg13_hv_pmos w=5u l=0.45u ng=4 ; as XVPp
* fixed cap: sets the top of the range (band 0 at vctrl 1.5 V: 4.10 GHz typ, ~140 fF a node)
XCFp outp vss cap_cmim w=3.92u l=3.92u ; 23 fF: trims the top to 4.1 GHz typ
XCFn outn vss cap_cmim w=3.92u l=3.92u ; 23 fF
* estimated wire capacitance (not drawn yet)
Cwop outp vss 3f ; about 30 um of Metal2: loads, collectors, varactor, fixed cap
Cwon outn vss 3f ; as Cwop
Cwe1 e1 vss 0.5f ; about 5 um of Metal1
Cwe2 e2 vss 0.5f ; about 5 um of Metal1
Cwt t vss 1f ; about 10 um of Metal1 to the tail
Cwet et vss 0.5f ; about 5 um of Metal1
Cweb eb vss 0.5f ; about 5 um of Metal1
Cwib ib vss 1f ; about 10 um of Metal1 to the pin
.ends ring_stage
