* lvl_shift: CML (second cml_div2's output, up to about 1.4 GHz) to 1.2 V CMOS on dvdd.
* Ports: vdd dvdd vss inp inn out
*   inp/inn  CML in: common mode about vdd-0.15 V, 0.3 V per side, 50% duty (a divide-by-2).
*   out      rail to rail on dvdd, near 50% duty; out rises when inp falls.
* An HBT pair (two small bases on the CML nodes) gives 0.5 V per side; one side is AC-coupled
* by a cap_cmim onto an lv inverter held at its own switching threshold by a replica inverter
* (input tied to output) through a large rhigh resistor; a second inverter drives the TSPC.
* The other side carries an equal coupler into dummy gates, so the pair stays balanced.
* (A coupler straight on the CML nodes loaded the divider and gave 0.14 V at the gate: over
* 200 ps; doc/notes/divider-lvl-shift-slow-first-inverter.md.)
* npn13G2 with selft=0, as in cml_div2 (doc/notes/divider-hbt-selfheating-op.md).
.subckt lvl_shift vdd dvdd vss inp inn out

* ---- preamp: npn pair, resistor tail (the emitters sit at 0.85 V: the current holds +-10%) ----
XQA xo inp ex vss npn13G2 Nx=1 selft=0               ; smallest device: a few fF on the divider's output
XQB xi inn ex vss npn13G2 Nx=1 selft=0
XRT ex vss vss rppd w=0.5u l=6.35u                   ; 3.4 kohm: (1.65 - 0.8) V / 3.4 k = 0.25 mA
XRLA vdd xo vss rppd w=0.5u l=3.62u                  ; 2.0 kohm: 0.5 V per side; base-collector at most +0.5 V
XRLB vdd xi vss rppd w=0.5u l=3.62u
Cwex ex vss 1f                                       ; about 10 um of Metal1
Cwxo xo vss 2f                                       ; about 20 um of Metal2 to the coupler
Cwxi xi vss 2f

* ---- threshold reference: half-size replica of the first inverter, input tied to output ----
XMRN vt vt vss vss sg13_lv_nmos w=0.75u l=0.13u      ; half the first inverter, same ratio: same threshold
XMRP vt vt dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u     ; pmos twice as wide: threshold near dvdd/2
XCT vt vss cap_cmim w=6u l=6u                        ; 54 fF: keeps the bias quiet against the couplers' kick
Cwt vt vss 2f                                        ; about 20 um of Metal1 to the two feed resistors

* ---- couplers and bias feed (tau = 100 fF x 200 kohm = 20 ns) ----
XCA xo a cap_cmim w=8.2u l=8.2u                      ; 100 fF: about 85% of the swing reaches the first gate
XCB xi b cap_cmim w=8.2u l=8.2u                      ; equal load on the other side
XRA vt a vss rhigh w=0.5u l=67u                      ; 200 kohm: droop 3% a half cycle at 800 MHz
XRB vt b vss rhigh w=0.5u l=67u
Cwa a vss 1f                                         ; about 10 um of Metal1
Cwb b vss 1f

* ---- first inverter at its threshold (+-0.2 V in); dummy gates on the other side ----
XM1N a1 a vss vss sg13_lv_nmos w=1.5u l=0.13u        ; fan-out 2 into the output inverter
XM1P a1 a dvdd dvdd sg13_lv_pmos w=3.0u l=0.13u
XMDN vss b vss vss sg13_lv_nmos w=1.5u l=0.13u       ; dummy gates: the same capacitance on xi
XMDP dvdd b dvdd dvdd sg13_lv_pmos w=3.0u l=0.13u
Cwa1 a1 vss 1f                                       ; about 10 um of Metal1

* ---- output drive ----
XM2N out a1 vss vss sg13_lv_nmos w=1.5u l=0.13u      ; drives the TSPC's three ck inputs (about 15 fF)
XM2P out a1 dvdd dvdd sg13_lv_pmos w=3.0u l=0.13u
Cwo out vss 3f                                       ; about 30 um of Metal2 to the TSPC
.ends lvl_shift
