* out_buf: two-stage CML output buffer for tusring (vdd = 1.8 V).
* In: ring node pair 2 (CML near vdd, common mode about vdd - 0.2 V, about 0.3 V per side,
* 2.4 to 3.2 GHz in use, up to about 5.6 GHz). Out: outp/outn into the link's clock driver,
* 200 fF per side (not in this cell), at least 2 x 300 mV peak-to-peak differential at 3.2 GHz.
* outp is in phase with inp (two inversions). Symmetric by construction: the crossings sit at
* 50% duty with no trim; mismatch is the only source of duty error.
* Bias: ib is a current input (100 uA from bias_cgm, pin about 0.88 V). Unit npn13G2 (Nx=1)
* at 100 uA each with 100 mV of rppd emitter degeneration mirrors it to the tails:
* stage 1 tail 0.8 mA (x8), stage 2 tail 2.0 mA (x20). An npn tail keeps the pairs' common
* emitter nodes light (an NMOS tail's drain capacitance pumped 2f current into the loads).
* Supply current about 2.7 mA + ib 0.1 mA: 5.0 mW at typical (bias bench; budget 7.2 mW).
.subckt out_buf vdd vss inp inn outp outn ib

* ---- tail mirror: 100 uA reference, equal current density in every unit emitter ----
XQr  ib  ib  er  vss npn13G2 Nx=1             ; reference diode, 100 uA
XRer er  vss vss rppd w=1u l=3.8u             ; about 1 kohm: 100 mV degeneration, pin at VBE + 0.1 V
XQt1 t1  ib  et1 vss npn13G2 Nx=1 m=8         ; stage 1 tail 0.8 mA (8 units at 100 uA)
XRe1 et1 vss vss rppd w=8u l=3.8u             ; 1 kohm / 8, same 100 mV drop
XQt2 t2  ib  et2 vss npn13G2 Nx=1 m=20        ; stage 2 tail 2.0 mA (20 units at 100 uA)
XRe2 et2 vss vss rppd w=20u l=3.8u            ; 1 kohm / 20, same 100 mV drop

* ---- stage 1: small pair, input capacitance a few fF per side ----
XQ1a o1n inp t1 vss npn13G2 Nx=1              ; smallest emitter: 0.8 mA is below the peak-fT current of Nx=1
XQ1b o1p inn t1 vss npn13G2 Nx=1
XR1a top1 o1n vss rppd w=2u l=2.0u            ; about 290 ohm: 0.23 V per side, enough to switch stage 2 fully
XR1b top1 o1p vss rppd w=2u l=2.0u
* Rsh shifts stage 1 down so neither pair's base-collector junction sees more than about 0.3 V forward
XRsh vdd top1 vss rppd w=4u l=1.9u            ; about 140 ohm common to both loads: 0.11 V down-shift

* ---- stage 2: drives 200 fF per side ----
XQ2a outn o1p t2 vss npn13G2 Nx=2             ; Nx=2 carries the full 2.0 mA near peak fT
XQ2b outp o1n t2 vss npn13G2 Nx=2
XR2a vdd outn vss rppd w=2u l=1.4u            ; about 215 ohm: 0.43 V per side settled; tau = 215 ohm x 0.23 pF = 50 ps
XR2b vdd outp vss rppd w=2u l=1.4u

* ---- estimated wire capacitance (nothing drawn yet; Metal2 at about 0.1 fF/um) ----
Cw1 o1p  vss 5f   ; about 50 um stage 1 to stage 2
Cw2 o1n  vss 5f   ; about 50 um stage 1 to stage 2
Cw3 t1   vss 3f   ; about 30 um tail to pair
Cw4 t2   vss 3f   ; about 30 um tail to pair
Cw5 top1 vss 3f   ; about 30 um
Cw6 er   vss 1f   ; about 10 um
Cw7 et1  vss 2f   ; about 20 um
Cw8 et2  vss 3f   ; about 30 um
.ends out_buf
