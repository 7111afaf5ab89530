* bias_cgm: constant-swing bias for tusring (vdd = 1.8 V analog supply).
* I_out = k * (dVBE/R1 + VBE/R2): the PTAT and CTAT parts cancel to first order in temperature,
* and both resistors are rppd, so I_out is inversely proportional to rppd's sheet resistance and
* the I*R swings of the blocks it feeds (rppd loads) stay fixed over process.
* Outputs (PMOS mirror outputs sourcing from vdd into a block's ib pin at about 0.8 to 1.1 V):
*   ib0 = 300 uA (ring_vco: three ring_stage ib pins), ib1..ib6 = 100 uA each
*   (iso_buf, ss_pulser, cml_div2 a, cml_div2 b, out_buf, fll_cp).
* en (1.8 V) high = on; en low = every output off (gates pulled to the rails, no static current).
* Sum reference: 50 uA = 17.4 uA (PTAT copy Q4) + 32.5 uA (VBE3/R2 through M5) in diode Ms;
* a 10u/1u PMOS unit carries 6.25 uA, so Ms m=8, a 100 uA output m=16, the 300 uA output m=48.
.subckt bias_cgm vdd vss en ib0 ib1 ib2 ib3 ib4 ib5 ib6

* ---- dVBE/R1 core: Q2 is 8x Q1, equal collector currents forced by M1/M2 ----
XM1  vb  pgp vdd vdd sg13_hv_pmos w=10u l=1u m=4 ; 17.4 uA; L=1u for ro: M1 (VSD 1.08 V) vs M2 (0.8 V) current error < 0.3%
XM2  pgp pgp vdd vdd sg13_hv_pmos w=10u l=1u m=4 ; diode of the core mirror, 4.4 uA per unit (VSG about 0.8 V)
XQ1  vb  vb  vss vss npn13G2 Nx=1 m=2           ; unit side, 8.7 uA per emitter (VBE about 0.72 V)
XQ2  pgp vb  e2  vss npn13G2 Nx=1 m=16          ; 8x the emitter area of Q1: dVBE = VT*ln(8) = 54 mV at 27 C
XR1  e2  vss vss rppd w=2u l=24.3u               ; about 3.1 kohm: 54 mV / 3.1 kohm = 17.4 uA; w=2u for matching
XQ4  pgs vb  vss vss npn13G2 Nx=1 m=2           ; copy of Q1 (1:1): adds the PTAT 17.4 uA into the sum diode

* ---- VBE3/R2 leg: Q3 common emitter + M5 follower hold x at VBE3; M5 carries VBE3/R2 ----
XM3  c3  pgp vdd vdd sg13_hv_pmos w=10u l=1u m=2 ; 8.7 uA PTAT load of Q3 (sets VBE3 at 4.4 uA per emitter)
XQ3  c3q x   vss vss npn13G2 Nx=1 m=2           ; low current density keeps x (0.70 V) and c3 (1.56 V) below vdd - 0.25 V
XRQ3 c3  c3q vss rppd w=0.5u l=65u              ; ~34 kohm: drops ~0.3 V at 8.7 uA so Q3's VCE stays below the model's 1.6 V (1.62 V at fast_cold without it); in series with a current source, it leaves the VBE loop as it was
XM5  pgs c3  x   vss sg13_hv_nmos w=40u l=0.5u  ; wide follower: small overdrive under its body effect (c3 = x + 0.86 V)
XR2  x   vss vss rppd w=1u l=84u                ; about 21.7 kohm: 0.70 V / 21.7 kohm = 32.5 uA, sets the zero TC mix
XCc  c3  vss cap_cmim w=10u l=10u               ; 150 fF dominant pole of the VBE loop: phase margin 97 to 100 deg, UGF 175 to 290 MHz

* ---- sum diode and outputs ----
XMs  pgs pgs vdd vdd sg13_hv_pmos w=10u l=1u m=8  ; sum diode, 50 uA (PTAT 17.4 + CTAT 32.5)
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

* ---- enable: en low pulls both mirror gates to vdd, sn to vdd, and c3 to vss ----
XMip enb en  vdd vdd sg13_hv_pmos w=1u l=0.5u     ; inverter for enb
XMin enb en  vss vss sg13_hv_nmos w=1u l=0.5u
XPe1 pgp en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; core mirror off
XPe2 pgs en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; every output off
XPe3 sn  en  vdd vdd sg13_hv_pmos w=2u l=0.5u     ; injector off
XNe1 c3  enb vss vss sg13_hv_nmos w=1u l=0.5u     ; follower off (else vdd-Pe2-M5-R2 leaks about 25 uA)

* ---- estimated wire capacitance (nothing drawn yet; Metal2 at about 0.1 fF/um plus gates' fringe) ----
Cw1 pgp vss 5f   ; about 50 um linking M1, M2, M3, Msn gates
Cw2 vb  vss 5f   ; about 50 um to Q1, Q2, Q4 bases and Mk
Cw3 e2  vss 3f   ; about 30 um Q2 emitter to R1
Cw4 c3  vss 2f   ; about 20 um Q3 collector to M5 gate
Cw5 x   vss 3f   ; about 30 um to R2 and Q3 base
Cw6 pgs vss 20f  ; about 200 um gate line along the seven output devices
Cw7 sn  vss 1f   ; about 10 um
Cw8 enb vss 1f   ; about 10 um
.ends bias_cgm
