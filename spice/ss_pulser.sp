* ss_pulser: pulsed transconductor of the sub-sampling phase detector.
* Transconductor: two PMOS flipped voltage followers (inputs hp, hn; own n-wells on their
* sources) hold the two ends of an rppd R_deg at hp + Vsg and hn + Vsg, so the current through
* it is (hp - hn)/R_deg whatever the MOS gm; copies of the followers' currents meet in one NMOS
* diode node d1 with a fixed current I_f, so d1 carries I_f - 2*(hp - hn)/R_deg.
* Output: NMOS segments copy d1 and sink from iout; PMOS segments copy a fixed current (from a
* stiff, bypassed gate line) and source into iout: iout gets 2*(hp - hn)/R_deg x code/8.
* Only during Tp: the segments' sources are switched to their rails in the pulse and clamped to
* cut-off levels outside it (no tail current after the pulse), and a drain switch in series with
* each segment opens outside it, so no vctrl from 0.3 to 1.5 V can reverse an idle segment into
* its clamp (F7; the clamps alone leaked outside 0.6 to 1.2 V); dummy NMOS segments switched the
* other way keep d1 still at the edges.
* Tp: a ramp (cap_cmim charged by 2*Vgs/R_r, rppd) from 0 to one VBE, where an npn13G2 trips:
* Tp ~ C_r*R_r/2 x VBE/Vgs plus the trip and gate delays, independent of ib. VBE falls faster
* with temperature than Vgs, so the ramp's share of Tp shrinks at slow_hot, where the gate
* delays grow and R_deg rises with them; the charge per held mV stays within about 10 % over
* the corners. The ramp is released ~1 ns into the hold (an RC delay of clkb), once the
* followers have settled on the held value; the pulse current runs from ~1.4 to ~2.9 ns after
* clk_s falls (typical; to ~4.1 ns at slow_hot).
* hp > hn gives current INTO iout. gm<2:0> = gm2 gm1 gm0 (gm2 the MSB): gm = code/8 x 2/R_deg
* (output segments 1, 2, 4 units against an 8-unit diode), about 11 uA/V a unit.
* Bit k is k copies (m = 1, 2, 4) of one unit cell, fingers included: output device, switches,
* clamps, dummy, drain clamp, and its own NOR3, inverter and edge drivers (rsd_k, cmpe_k). A
* 4u finger against 1u ones, switches rounded to the narrowest device, and one end edge that
* the enabled bits' NOR3s slowed by their Miller charge gave the 4-unit segment only 3.0 to
* 3.4 units; as copies, codes 1, 2, 4 deliver 1 : 2 : 4 within about 2 % at every corner.
* en (1.8 V) high enables the pulses; with en low no current reaches iout.
* Controls (clk_s, en, gm2..gm0) are 1.8 V CMOS. ib: 100 uA in from bias_cgm (NMOS diode).
.subckt ss_pulser vdd vss hp hn clk_s en gm2 gm1 gm0 iout ib
* ---------------- bias ----------------
XMNB ib ib vss vss sg13_hv_nmos w=20u l=1u ng=2 ; 100 uA diode, Vov ~0.2 V; pin ~0.9 V
XMNR pg ib vss vss sg13_hv_nmos w=2u l=1u ; 10 uA into the PMOS reference diode
XMPR pg pg vdd vdd sg13_hv_pmos w=4u l=1u ; PMOS reference, 10 uA, Vov ~0.2 V (loads of the Vgs reference and the trip device)
* ---------------- transconductor: two flipped voltage followers and rppd ----------------
* XM1 carries a fixed I_b, so its source s1 sits one constant Vsg above hp (and s2 above hn);
* XM3 supplies whatever XRDG draws: the current through XRDG is (hp - hn)/R_deg exactly,
* with no 1/gm of the inputs in it. XM3 carries I_b + I_R, XM4 I_b - I_R; copies bring them
* to d1 so that d1 sinks I_f - 2*I_R: gm = 2/R_deg (x code/8 at the output).
XM1 y1 hp s1 s1 sg13_hv_pmos w=4u l=0.45u ; input at a fixed 20 uA; small, so little charge moves on the hold node while the loop settles; own n-well on s1 (no body effect)
XM2 y2 hn s2 s2 sg13_hv_pmos w=4u l=0.45u ; as XM1
XM3 s1 y1 vdd vdd sg13_hv_pmos w=4u l=0.45u ; feedback device: supplies I_b + I_R into s1; small gate keeps the loop fast
XM4 s2 y2 vdd vdd sg13_hv_pmos w=4u l=0.45u ; as XM3
XMB1 y1 ib vss vss sg13_hv_nmos w=4u l=1u ; I_b = 20 uA (well above I_R ~5 uA at full input)
XMB2 y2 ib vss vss sg13_hv_nmos w=4u l=1u ; as XMB1
XRDG s1 s2 vss rppd w=0.5u l=44.9u b=0 ; R_deg 23.3 kohm: 2/R_deg ~86 uA/V into d1, so the gm table's entries sit at codes 5 and 6; rppd like R1 of the filter (gm*R1 fixed); I_R ~5 uA at full input
XM3C d3 y1 vdd vdd sg13_hv_pmos w=4u l=0.45u ; copy of XM3: I_b + I_R
XM4C d1 y2 vdd vdd sg13_hv_pmos w=4u l=0.45u ; copy of XM4: I_b - I_R into d1
XND3 d3 d3 vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ; diode for I_b + I_R
XNM3 d1 d3 vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ; takes I_b + I_R out of d1
* ---------------- signal to one NMOS node; a fixed PMOS current opposite ----------------
* d1 sums I_f + (I_b - I_R) - (I_b + I_R) = I_f - 2*I_R (I_f fixed, 10 P units); the NMOS
* output copies it and sinks, the PMOS output copies the 8-unit gate line alone and sources:
* iout gets 2*I_R x code/8. Only NMOS mirrors carry the signal to the output (fast); the PMOS
* output gate line carries none, so it is bypassed and the switched segments do not disturb it.
XMF d1 pgo mfs vdd sg13_hv_pmos w=2u l=0.5u m=10 ; I_f ~19 uA into d1 (10 P units), above 2*I_R ~10 uA at full input. Not 8: the outputs' channel-length modulation left +0.41 fC a unit at zero input with vctrl at 0.5 V; with 10 the zero-input charge crosses zero near 0.43 V (typ), inside the lock window
XSP2 mfs vss vdd vdd sg13_hv_pmos w=1u l=0.45u m=10 ; always-on copy of the PMOS pulse switches (10 units)
XND1 d1 d1 nd1s vss sg13_hv_nmos w=1u l=0.5u m=8 ; 8-unit diode of unit fingers, N unit 1u/0.5u (Vov ~0.15 V: iout down to 0.3 V)
XSD1 nd1s vdd vss vss sg13_hv_nmos w=0.3u l=0.45u m=8 ; always-on copy of the pulse switches (8 units of 0.3u)
* stiff PMOS gate line for I_f and the PMOS outputs, 15 uA in 8 units
XMNF pgo ib vss vss sg13_hv_nmos w=3u l=1u ; 15 uA into the PMOS diode
XPF pgo pgo pfs vdd sg13_hv_pmos w=2u l=0.5u m=8 ; 8 P units of 2u/0.5u (Vov ~0.2 V: iout up to 1.5 V)
XSP4 pfs vss vdd vdd sg13_hv_pmos w=1u l=0.45u m=8 ; always-on copy of the PMOS pulse switches
XCPG pgo vdd cap_cmim w=28u l=28u ; 1.2 pF to vdd: the channel charge of the switched segments moves pgo by only ~10 mV
* output segments (bit k = 1, 2, 4 units), source-switched: in the pulse (and with gm_k set)
* each source reaches its rail through a pulse switch; otherwise the pulse switch is open and
* a clamp ties the source to vcn (0.6 V) or vcp (1.2 V), so an idle segment is cut off
* (Vgs ~ -0.2 V) instead of trickling a tail of current into iout. The diode legs carry
* always-on copies of the pulse switches, so the mirrors stay matched.
XNO0 ndr0 d1 ns0 vss sg13_hv_nmos w=1u l=0.5u m=1 ; 1 unit (an eighth of the diode), gm0
XNW0 io pn0 ndr0 vss sg13_hv_nmos w=0.5u l=0.45u m=1 ; drain switch, 0.5u a unit (~40 mV at full input): open outside the pulse, so no vctrl from 0.3 to 1.5 V turns the idle segment on backwards through its clamp (F7)
XNO1 ndr1 d1 ns1 vss sg13_hv_nmos w=1u l=0.5u m=2 ; 2 units, gm1
XNW1 io pn1 ndr1 vss sg13_hv_nmos w=0.5u l=0.45u m=2 ; drain switch, as XNW0
XNO2 ndr2 d1 ns2 vss sg13_hv_nmos w=1u l=0.5u m=4 ; 4 units, gm2
XNW2 io pn2 ndr2 vss sg13_hv_nmos w=0.5u l=0.45u m=4 ; drain switch, as XNW0
XNS0 ns0 pn0 vss vss sg13_hv_nmos w=0.3u l=0.45u m=1 ; pulse switch, 0.3u a unit, the narrowest (drop ~30 mV, copied by XSD1)
XNS1 ns1 pn1 vss vss sg13_hv_nmos w=0.3u l=0.45u m=2 ; as XNS0
XNS2 ns2 pn2 vss vss sg13_hv_nmos w=0.3u l=0.45u m=4 ; as XNS0
XNC0 ns0 pnb0 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=1 ; clamp to vcn when idle, 0.3u a unit
XNC1 ns1 pnb1 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=2 ; as XNC0
XNC2 ns2 pnb2 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=4 ; as XNC0
* dummy NMOS segments, switched the other way: when the output segments form their channels
* the dummies give theirs back, so d1 (which carries the signal) barely moves at the edges.
* Their current (outside the pulse) goes to vdd.
XNX0 vdd d1 nx0 vss sg13_hv_nmos w=1u l=0.5u m=1 ; dummy of XNO0
XNX1 vdd d1 nx1 vss sg13_hv_nmos w=1u l=0.5u m=2 ; dummy of XNO1
XNX2 vdd d1 nx2 vss sg13_hv_nmos w=1u l=0.5u m=4 ; dummy of XNO2
XNY0 nx0 pnb0 vss vss sg13_hv_nmos w=0.3u l=0.45u m=1 ; dummy pulse switch (on outside the pulse)
XNY1 nx1 pnb1 vss vss sg13_hv_nmos w=0.3u l=0.45u m=2 ; as XNY0
XNY2 nx2 pnb2 vss vss sg13_hv_nmos w=0.3u l=0.45u m=4 ; as XNY0
XNZ0 nx0 pn0 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=1 ; dummy clamp (on in the pulse)
XNZ1 nx1 pn1 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=2 ; as XNZ0
XNZ2 nx2 pn2 vcn vss sg13_hv_nmos w=0.3u l=0.45u m=4 ; as XNZ0
XPO0 pdr0 pgo ps0 vdd sg13_hv_pmos w=2u l=0.5u m=1 ; 1 unit (an eighth of XPF), gm0
XPW0 io pnb0 pdr0 vdd sg13_hv_pmos w=2u l=0.45u m=1 ; drain switch, 2u a unit: open outside the pulse (F7); at vctrl 0.3 V pdr0 rises to ~0.9 V to pass the current and XPO0 stays saturated. At 1u a unit the P side's drop let the N side lead by up to 2 uA within the pulse (2.4 fC peak to peak at code 5, fast_cold, most of release_kick) and left it short of headroom near vctrl 1.5 V
XPO1 pdr1 pgo ps1 vdd sg13_hv_pmos w=2u l=0.5u m=2 ; 2 units, gm1
XPW1 io pnb1 pdr1 vdd sg13_hv_pmos w=2u l=0.45u m=2 ; drain switch, as XPW0
XPO2 pdr2 pgo ps2 vdd sg13_hv_pmos w=2u l=0.5u m=4 ; 4 units, gm2
XPW2 io pnb2 pdr2 vdd sg13_hv_pmos w=2u l=0.45u m=4 ; drain switch, as XPW0
XPS0 ps0 pnb0 vdd vdd sg13_hv_pmos w=1u l=0.45u m=1 ; pulse switch, 1u a unit (drop ~25 mV, copied by XSP2, XSP4); wide for the reason of XPW0
XPS1 ps1 pnb1 vdd vdd sg13_hv_pmos w=1u l=0.45u m=2 ; as XPS0
XPS2 ps2 pnb2 vdd vdd sg13_hv_pmos w=1u l=0.45u m=4 ; as XPS0
XPC0 ps0 pn0 vcp vdd sg13_hv_pmos w=0.5u l=0.45u m=1 ; clamp to vcp when idle, 0.5u a unit
XPC1 ps1 pn1 vcp vdd sg13_hv_pmos w=0.5u l=0.45u m=2 ; as XPC0
XPC2 ps2 pn2 vcp vdd sg13_hv_pmos w=0.5u l=0.45u m=4 ; as XPC0
* Each PMOS segment's drain node is held at vck (3/4 vdd) while idle. Left floating it kept
* what the last pulse left (about 0.82 vdd), or what leakage left after a long time with en low
* (0 V in the loop bench), so the first pulse after en rose took about 4 fC from vctrl as its
* drain switch closed. At vcp (2/3 vdd) every pulse moved by -0.4 fC, at 5/6 vdd by +0.4 fC.
XPK0 pdr0 pn0 vck vdd sg13_hv_pmos w=0.5u l=0.45u m=1 ; drain clamp, off before the drain switch closes (pn leads pnb); 0.5u a unit: a few fF within the idle 8 ns
XPK1 pdr1 pn1 vck vdd sg13_hv_pmos w=0.5u l=0.45u m=2 ; as XPK0
XPK2 pdr2 pn2 vck vdd sg13_hv_pmos w=0.5u l=0.45u m=4 ; as XPK0
* clamp levels: a divider of vdd, ~10 uA
XRC1 vdd vck vss rppd w=0.5u l=86.25u b=0 ; ~45 kohm: vck at 3/4 vdd
XRC0 vck vcp vss rppd w=0.5u l=28.75u b=0 ; ~15 kohm
XRC2 vcp vcn vss rppd w=0.5u l=115u b=0 ; ~60 kohm
XRC3 vcn vss vss rppd w=0.5u l=115u b=0 ; ~60 kohm
XCCP vcp vss cap_cmim w=8u l=8u ; 96 fF: holds vcp while the clamps swap charge
XCCN vcn vss cap_cmim w=8u l=8u ; 96 fF: holds vcn
XCCK vck vss cap_cmim w=8u l=8u ; 96 fF: holds vck while the drain clamps take their charge
* per bit k: pn_k = /(rsd | cmpe | /gm_k) and pnb_k = /pn_k drive both sides: pn_k closes the
* NMOS pulse switch and opens the PMOS clamp, pnb_k closes the PMOS pulse switch and opens the
* NMOS clamp. The NMOS side starts and stops as pn_k moves, the PMOS side one inverter later as
* pnb_k moves: the two one-sided slivers (NMOS alone at the start, PMOS alone at the end) cancel.
XN0A n0m gmb0 vdd vdd sg13_hv_pmos w=10u l=0.45u m=1 ; NOR3 bit 0, series PMOS (static input on top)
XN0B n0n cmpe0 n0m vdd sg13_hv_pmos w=10u l=0.45u m=1 ; NOR3 bit 0, series PMOS
XN0C pn0 rsd0 n0n vdd sg13_hv_pmos w=10u l=0.45u m=1 ; NOR3 bit 0, series PMOS next to the output: the start edge finds the stack above precharged
XN0D pn0 rsd0 vss vss sg13_hv_nmos w=1u l=0.45u m=1 ; NOR3 bit 0
XN0E pn0 gmb0 vss vss sg13_hv_nmos w=1u l=0.45u m=1 ; NOR3 bit 0
XN0F pn0 cmpe0 vss vss sg13_hv_nmos w=2u l=0.45u m=1 ; NOR3 bit 0: ends the pulse
XN0G pnb0 pn0 vdd vdd sg13_hv_pmos w=6u l=0.45u m=1 ; inverter: pnb0, strong: it sets the sliver length
XN0H pnb0 pn0 vss vss sg13_hv_nmos w=3u l=0.45u m=1 ; inverter: pnb0
XG0P gmb0 gm0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; static inverse of gm0
XG0N gmb0 gm0 vss vss sg13_hv_nmos w=0.5u l=0.45u ; static inverse of gm0
XN1A n1m gmb1 vdd vdd sg13_hv_pmos w=10u l=0.45u m=2 ; NOR3 bit 1, series PMOS (static input on top)
XN1B n1n cmpe1 n1m vdd sg13_hv_pmos w=10u l=0.45u m=2 ; NOR3 bit 1, series PMOS
XN1C pn1 rsd1 n1n vdd sg13_hv_pmos w=10u l=0.45u m=2 ; NOR3 bit 1, series PMOS next to the output: the start edge finds the stack above precharged
XN1D pn1 rsd1 vss vss sg13_hv_nmos w=1u l=0.45u m=2 ; NOR3 bit 1
XN1E pn1 gmb1 vss vss sg13_hv_nmos w=1u l=0.45u m=2 ; NOR3 bit 1
XN1F pn1 cmpe1 vss vss sg13_hv_nmos w=2u l=0.45u m=2 ; NOR3 bit 1: ends the pulse
XN1G pnb1 pn1 vdd vdd sg13_hv_pmos w=6u l=0.45u m=2 ; inverter: pnb1, strong: it sets the sliver length
XN1H pnb1 pn1 vss vss sg13_hv_nmos w=3u l=0.45u m=2 ; inverter: pnb1
XG1P gmb1 gm1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; static inverse of gm1
XG1N gmb1 gm1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; static inverse of gm1
XN2A n2m gmb2 vdd vdd sg13_hv_pmos w=10u l=0.45u m=4 ; NOR3 bit 2, series PMOS (static input on top)
XN2B n2n cmpe2 n2m vdd sg13_hv_pmos w=10u l=0.45u m=4 ; NOR3 bit 2, series PMOS
XN2C pn2 rsd2 n2n vdd sg13_hv_pmos w=10u l=0.45u m=4 ; NOR3 bit 2, series PMOS next to the output: the start edge finds the stack above precharged
XN2D pn2 rsd2 vss vss sg13_hv_nmos w=1u l=0.45u m=4 ; NOR3 bit 2
XN2E pn2 gmb2 vss vss sg13_hv_nmos w=1u l=0.45u m=4 ; NOR3 bit 2
XN2F pn2 cmpe2 vss vss sg13_hv_nmos w=2u l=0.45u m=4 ; NOR3 bit 2: ends the pulse
XN2G pnb2 pn2 vdd vdd sg13_hv_pmos w=6u l=0.45u m=4 ; inverter: pnb2, strong: it sets the sliver length
XN2H pnb2 pn2 vss vss sg13_hv_nmos w=3u l=0.45u m=4 ; inverter: pnb2
XG2P gmb2 gm2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; static inverse of gm2
XG2N gmb2 gm2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; static inverse of gm2
* ---------------- pulse width: a ramp up to one VBE, charged by 2 Vgs/R ----------------
* XMV1 at ~10 uA sets vg1 = Vgs; the follower XQV2 holds vg1 across XRV, so the ramp current
* is 2*vg1/R_r (mirror 1:2); XQRD, an npn13G2 against a ~10 uA load, trips when the ramp
* reaches its VBE: Tp = C_r*R_r/2 x VBE/Vgs plus the trip and gate delays.
XMVL vd1 pg vdd vdd sg13_hv_pmos w=2u l=0.5u ; ~10 uA into XMV1
XMV1 vd1 vg1 vss vss sg13_hv_nmos w=4u l=0.45u ; Vgs reference
XQV2 vrd vd1 vg1 vss npn13G2 Nx=1 ; follower: drives vg1 and carries Vgs/R_r; keeps vd1 ~1.45 V so XMVL stays saturated
XRV vg1 vss vss rppd w=0.5u l=66u b=0 ; 35 kohm: ~20 uA at Vgs ~0.7 V
XCV vd1 vss cap_cmim w=3u l=3u ; 14 fF: compensates the XMV1-XQV2 loop
XMVP vrd vrd vdd vdd sg13_hv_pmos w=8u l=1u ; PMOS diode for Vgs/R_r (20 uA)
XMRI ramp vrd vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ; I_r = 2 Vgs/R_r (~40 uA) into the ramp cap: Tp ~ C_r R_r/2
XMRS ramp rstn vss vss sg13_hv_nmos w=2u l=0.45u ; ramp held at 0 until the delayed start (rstn high)
XCR ramp vss cap_cmim w=4.5u l=4.5u ; 30 fF: with ~10 fF of devices and wire, ramp time ~ 40 fF x 17.5 kohm x VBE/Vgs = 0.8 ns
XMRL2 cml pg vdd vdd sg13_hv_pmos w=2u l=0.5u ; ~10 uA load of the trip device, as XMVL
XMRK cmpo cmpb cml vdd sg13_hv_pmos w=1u l=0.45u ; opens as cmpb rises: the load lets go and cmpo falls fast (regenerative trip)
XMRU cmpo rel vdd vdd sg13_hv_pmos w=1u l=0.45u ; pulls cmpo back to vdd while the ramp is held (rel low)
XMRC cmpo vdd cmc vss sg13_hv_nmos w=4u l=0.45u ; cascode (gate at vdd): the fall of cmpo does not feed back onto the ramp; XQRD's VCE stays near 1 V
XQRD cmc ramp vss vss npn13G2 Nx=1 ; trip device: its collector current passes the load's ~10 uA once the ramp reaches one VBE, 60 mV a decade beyond, so the trip is sharp
XIC1P cmpb cmpo vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold (~1.1 V): cmpo need not fall far
XIC1N cmpb cmpo vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XIC1P
XIC2P cmpok cmpb vdd vdd sg13_hv_pmos w=6u l=0.45u ; buffer: drives the bits' cmpe drivers (28u of gate)
XIC2N cmpok cmpb vss vss sg13_hv_nmos w=6u l=0.45u ; as XIC2P
XIC3P0 cmpe0 cmpok vdd vdd sg13_hv_pmos w=3u l=0.45u m=1 ; cmpe_k rises at the trip and ends bit k's pulse; a driver a bit, scaled with it, so an enabled NOR3's Miller charge slows its own edge alone
XIC3N0 cmpe0 cmpok vss vss sg13_hv_nmos w=1u l=0.45u m=1 ; as XIC3P0
XIC3P1 cmpe1 cmpok vdd vdd sg13_hv_pmos w=3u l=0.45u m=2 ; as XIC3P0
XIC3N1 cmpe1 cmpok vss vss sg13_hv_nmos w=1u l=0.45u m=2 ; as XIC3N0
XIC3P2 cmpe2 cmpok vdd vdd sg13_hv_pmos w=3u l=0.45u m=4 ; as XIC3P0
XIC3N2 cmpe2 cmpok vss vss sg13_hv_nmos w=1u l=0.45u m=4 ; as XIC3N0
* ---------------- start: ~1 ns into the hold, once the transconductor has settled ----------------
* clkb through an RC (rppd, cap_cmim) and two inverters gives dly, high from ~1 ns after
* clk_s falls; the ramp is released when clkb, dly and en are all high (rel). The start delay
* needs no accuracy: Tp is timed from the same release.
XICKP clkb clk_s vdd vdd sg13_hv_pmos w=4u l=0.45u ; clk_s inverse (~10 fF on clk_s)
XICKN clkb clk_s vss vss sg13_hv_nmos w=2u l=0.45u ; as XICKP
XRDL clkb dlr vss rppd w=0.5u l=9.6u b=0 ; 5 kohm
XCDL dlr vss cap_cmim w=3.6u l=3.6u ; 19 fF: with ~5 fF of the resistor itself and the gate, dly ~1 ns after clkb
XID1P dlb dlr vdd vdd sg13_hv_pmos w=1u l=0.5u ; slow input edge: small devices keep the crowbar current low
XID1N dlb dlr vss vss sg13_hv_nmos w=0.5u l=0.5u ; as XID1P
XID2P dly dlb vdd vdd sg13_hv_pmos w=2u l=0.45u ; dly high ~1 ns after clkb rises
XID2N dly dlb vss vss sg13_hv_nmos w=1u l=0.45u ; as XID2P
XRSA rstn clkb vdd vdd sg13_hv_pmos w=2u l=0.45u ; NAND3: rstn low (ramp released) in the hold after the delay, with en high
XRSB rstn dly vdd vdd sg13_hv_pmos w=2u l=0.45u ; NAND3
XRSE rstn en vdd vdd sg13_hv_pmos w=2u l=0.45u ; NAND3: en low holds the ramp reset and the pulse off
XRSC rstn clkb rsm vss sg13_hv_nmos w=6u l=0.45u ; NAND3 stack
XRSD rsm dly rsn vss sg13_hv_nmos w=6u l=0.45u ; NAND3 stack
XRSF rsn en vss vss sg13_hv_nmos w=6u l=0.45u ; NAND3 stack
XREP rel rstn vdd vdd sg13_hv_pmos w=1u l=0.45u ; rel = /rstn (resets the trip node)
XRBP rsb rstn vdd vdd sg13_hv_pmos w=8u l=0.45u ; rstn buffered for the bits' rsd drivers (28u of gate), so rstn itself (ramp release) stays lightly loaded
XRBN rsb rstn vss vss sg13_hv_nmos w=4u l=0.45u ; as XRBP
XRDP0 rsd0 rsb vdd vdd sg13_hv_pmos w=2u l=0.45u m=1 ; rsd_k: bit k's NOR3 inputs (11u of gate a unit), a driver a bit, scaled with it
XRDN0 rsd0 rsb vss vss sg13_hv_nmos w=2u l=0.45u m=1 ; as XRDP0 (its falling edge starts the pulse)
XRDP1 rsd1 rsb vdd vdd sg13_hv_pmos w=2u l=0.45u m=2 ; as XRDP0
XRDN1 rsd1 rsb vss vss sg13_hv_nmos w=2u l=0.45u m=2 ; as XRDN0
XRDP2 rsd2 rsb vdd vdd sg13_hv_pmos w=2u l=0.45u m=4 ; as XRDP0
XRDN2 rsd2 rsb vss vss sg13_hv_nmos w=2u l=0.45u m=4 ; as XRDN0
XREN rel rstn vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XREP
* ---------------- output low-pass ----------------
* The segments drive io, which reaches iout through R_f with C_f on io (tau ~0.7 ns). The
* N and P segments start and stop a few tens of ps apart and their switches move charge at
* the edges: 2 to 4 fC of spikes within the pulse, which vctrl (2 pF) would carry as 1 to
* 2 mV of ripple in lock. The low-pass spreads them over about a nanosecond; the charge a
* cycle is unchanged and the pole (~230 MHz) is far above the loop.
XRF io iout vss rppd w=1u l=6.5u b=0 ; R_f ~1.75 kohm
XCF io vss cap_cmim w=16.3u l=16.3u ; C_f 400 fF: io moves ~10 mV at full scale, so the segments keep their headroom
* ---------------- estimated wire capacitance ----------------
Cws1 s1 vss 1f ; ~10 um
Cws2 s2 vss 1f ; ~10 um
Cwy1 y1 vss 1f ; ~10 um
Cwy2 y2 vss 1f ; ~10 um
Cwd1 d1 vss 2f ; ~20 um
Cwd3 d3 vss 2f ; ~20 um
Cwgp pgo vss 3f ; ~30 um to four gates
Cwvn vcn vss 1f ; ~10 um
Cwvp vcp vss 1f ; ~10 um
Cwvk vck vss 1f ; ~10 um
Cwin io vss 2f ; ~20 um inside the block
Cwio iout vss 5f ; ~50 um of Metal2 to the filter
Cwrp ramp vss 2f ; ~20 um
Cwvg vg1 vss 1f ; ~10 um
Cwvd vrd vss 2f ; ~20 um
Cwcm cmpo vss 1f ; ~10 um
Cwcc cmc vss 0.5f ; ~5 um
Cwcl cml vss 0.5f ; ~5 um
Cwce0 cmpe0 vss 1f ; ~10 um
Cwce1 cmpe1 vss 2f ; ~20 um
Cwce2 cmpe2 vss 4f ; ~40 um
Cwck cmpok vss 1f ; ~10 um
Cwcp cmpb vss 1f ; ~10 um
Cwcb clkb vss 1f ; ~10 um
Cwdl dlb vss 1f ; ~10 um
Cwdy dly vss 1f ; ~10 um
Cwrs rstn vss 1f ; ~10 um
Cwrb rsb vss 1f ; ~10 um
Cwrd0 rsd0 vss 1f ; ~10 um
Cwrd1 rsd1 vss 2f ; ~20 um
Cwrd2 rsd2 vss 4f ; ~40 um
Cwrl rel vss 1f ; ~10 um
Cwpg pg vss 3f ; ~30 um of bias line
Cwn0 pn0 vss 1f ; ~10 um
Cwm0 pnb0 vss 1f ; ~10 um
Cwn1 pn1 vss 2f ; ~20 um
Cwm1 pnb1 vss 2f ; ~20 um
Cwn2 pn2 vss 4f ; ~40 um
Cwm2 pnb2 vss 4f ; ~40 um
.ends ss_pulser
