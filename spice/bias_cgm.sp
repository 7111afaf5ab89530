* ------------------------------------------------------------------------------------------
* bias_cgm.sp  constant-swing bias, PTAT plus VBE/R currents
* ------------------------------------------------------------------------------------------
* I_out = k * (dVBE/R1 + VBE/R2): the PTAT and CTAT parts cancel to first order in temperature,
* and both resistors are rppd, so I_out is inversely proportional to rppd's sheet resistance and
* the I*R swings of the blocks it feeds (rppd loads) stay fixed over process.
* ib0 sources 300 uA (ring_vco), ib1..ib6 100 uA each (iso_buf, ss_pulser, cml_div2 a and b,
* out_buf, fll_cp), into block pins at about 0.8 to 1.1 V. en low turns every output off and
* leaves no static current.
* Sum diode Ms: 50 uA = 17.6 uA (PTAT copy Q4) + 32.4 uA (M7, a copy of VBE3/R2). A 10u/1u
* PMOS unit carries 6.25 uA, so Ms m=8, a 100 uA output m=16, the 300 uA output m=48.
.subckt bias_cgm vdd vss en ib0 ib1 ib2 ib3 ib4 ib5 ib6

* ---- dVBE/R1 core: Q2 is 8x Q1, equal collector currents forced by M1/M2 ----
XM1  vb  pgp vdd vdd sg13_hv_pmos w=10u l=1u m=4 ; 17.6 uA; L=1u for ro: M1 (VSD 1.08 V) vs M2 (0.8 V) current error < 0.3%
XM2  pgp pgp vdd vdd sg13_hv_pmos w=10u l=1u m=4 ; diode of the core mirror, 4.4 uA per unit (VSG about 0.8 V)
XQ1  vb  vb  vss vss npn13G2 Nx=1 m=2           ; unit side, 8.8 uA per emitter (VBE about 0.72 V)
XQ2  pgp vb  e2  vss npn13G2 Nx=1 m=16          ; 8x the emitter area of Q1: dVBE = VT*ln(8) = 54 mV at 27 C
XR1  e2  vss vss rppd w=2u l=24.0u               ; about 3.1 kohm: 54 mV / 3.1 kohm = 17.6 uA; w=2u for matching
XQ4  pgs vb  vss vss npn13G2 Nx=1 m=2           ; copy of Q1 (1:1): adds the PTAT 17.6 uA into the sum diode

* ---- VBE3/R2 leg ----
* Q3 holds x at VBE3 through an inverting NMOS stage (M4) and a PMOS mirror (M6 to M5), so no
* node stacks VBE and an NMOS threshold under a PMOS: c3 sits at VGS(M4) + I*Rs4, 0.87 to 1.12 V.
XM3  c3  pgp vdd vdd sg13_hv_pmos w=10u l=1u m=2 ; 8.8 uA PTAT load of Q3, VSD at least 0.59 V
XQ3  c3  x   vss vss npn13G2 Nx=1 m=2           ; 4.4 uA per emitter sets VBE3; VCE = c3, at most 1.12 V
XM4  pgc c3  s4  vss sg13_hv_nmos w=4u l=2u      ; inverting stage, 6.5 uA; 4u/2u keeps c3 (VGS + I*Rs4) under 1.12 V
XRs4 s4  vss vss rppd w=0.5u l=38u              ; about 20 kohm: cuts M4's gm about 2.5 times and bounds its start-up current
XM6  pgc pgc vdd vdd sg13_hv_pmos w=10u l=1u     ; diode, 1/5 of M5 at the sum diode's density
XM5  x   pgc vdd vdd sg13_hv_pmos w=10u l=1u m=5 ; loop output: VBE3/R2 plus Q3's base current, 32.4 uA in five units
XR2  x   vss vss rppd w=1u l=84.4u              ; about 21.8 kohm: 0.70 V / 21.8 kohm = 32.4 uA, sets the zero TC mix
XRz  x   zc  vss rppd w=1u l=25u                ; about 6.5 kohm nulling resistor: puts Cm's zero in the left half plane
XCm  c3  zc  cap_cmim w=26u l=26u               ; 1.0 pF Miller across Q3: PM 76 to 89 deg, UGF 10 to 20 MHz
XM7  pgs c3  s7  vss sg13_hv_nmos w=4u l=2u m=5  ; 5x M4 = M5's current into the sum diode
XRs7 s7  vss vss rppd w=0.5u l=38u m=5         ; five Rs4 units in parallel for M7's 5x current

* ---- sum diode and outputs ----
XMs  pgs pgs vdd vdd sg13_hv_pmos w=10u l=1u m=8  ; sum diode, 50 uA (PTAT 17.6 + CTAT 32.4)
XCd  pgs vdd cap_cmim w=20u l=20u                 ; 600 fF: holds the output gates against kick-back from the blocks
XMo0 ib0 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=48 ; 300 uA to ring_vco (6x the sum diode)
XMo1 ib1 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to iso_buf
XMo2 ib2 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to ss_pulser
XMo3 ib3 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to cml_div2 a
XMo4 ib4 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to cml_div2 b
XMo5 ib5 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to out_buf
XMo6 ib6 pgs vdd vdd sg13_hv_pmos w=10u l=1u m=16 ; 100 uA to fll_cp

* ---- start-up: with the core off, sn is low and Mk injects into vb; once the core runs,
* Msn (a 1/4 copy of M2) lifts sn to vdd against the weak Mpd and Mk turns off ----
XMsn sn  pgp vdd vdd sg13_hv_pmos w=10u l=1u m=1  ; 4.4 uA sense copy of the core current
XMpd sn  en  vss vss sg13_hv_nmos w=0.5u l=20u    ; weak pull-down (about 1 uA), off while en is low
XMk  vb  sn  vdd vdd sg13_hv_pmos w=1u l=1u       ; injector: tens of uA into Q1/Q2 bases while sn is low

* ---- enable: en low pulls the PMOS gates and sn to vdd, and c3 to vss ----
XMip enb en  vdd vdd sg13_hv_pmos w=1u l=0.5u     ; inverter for enb
XMin enb en  vss vss sg13_hv_nmos w=1u l=0.5u
XPe1 pgp en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; core mirror off
XPe2 pgs en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; every output off
XPe3 sn  en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; injector off
XPe4 pgc en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; VBE3/R2 leg off
XNe1 c3  enb vss vss sg13_hv_nmos w=1u l=0.5u     ; M4 and M7 off

* ---- estimated wire capacitance (nothing drawn yet; Metal2 at about 0.1 fF/um plus gates' fringe) ----
Cw1 pgp vss 5f   ; about 50 um linking M1, M2, M3, Msn gates
Cw2 vb  vss 5f   ; about 50 um to Q1, Q2, Q4 bases and Mk
Cw3 e2  vss 3f   ; about 30 um Q2 emitter to R1
Cw4 c3  vss 3f   ; about 30 um Q3 collector to M4, M7 gates and Cm
Cw10 s4 vss 1f   ; about 10 um
Cw11 s7 vss 1f   ; about 10 um
Cw5 x   vss 3f   ; about 30 um to R2, Rz and Q3 base
Cw9 pgc vss 3f   ; about 30 um linking M5, M6 gates
Cw6 pgs vss 20f  ; about 200 um gate line along the seven output devices
Cw7 sn  vss 1f   ; about 10 um
Cw8 enb vss 1f   ; about 10 um
.ends bias_cgm
