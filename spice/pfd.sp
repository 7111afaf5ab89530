* pfd: tri-state phase-frequency detector of the frequency helper, with a dead-zone gate.
* dvdd 1.2 V; sg13g2_stdcell cells by name (signoff brings their SPICE), rppd and cap_cmim.
*   up = ref leads div (ring too slow); dn = div leads.
*   Each flop's Q feeds a long line, an R into a C (rppd, cap_cmim), read directly by gate
*   inputs, and is also used directly as the short copy.
*   Up side: a mutex (nand3 + nand2) sees the long qu (ur, the RC node) and the short qd; it
*   grants (um1 low) when ur crosses first, i.e. the error exceeds DZ. The grant is the up
*   pulse (one inverter): it starts DZ plus a gate after qu and ends when the reset falls
*   (a gate after dr crosses, DZ after qd), so a clear pulse is about as wide as the error.
*   ur ramps slowly into the mutex, so near a tie the mutex settles slowly and the reset cuts
*   the grant short: the threshold is graded over about 12 ps (fast_cold), 25 ps (typ) and
*   40 ps (slow_hot) of error (peak 0.05 to 1.0 V), monotonic, never of the wrong sign
*   (doc/notes/pfd-device-count.md). DZ is set by the RC and the gate thresholds together:
*   it spreads about 1.7x over the corners (59 to 103 ps, pfd bench).
*   The reset (rstb low) clears the grant at once; it ends when ur or dr falls, and the mutex
*   cannot grant again then, as its ur has fallen with dr (the lines match).
*   dn is the mirror image: the dead zone is symmetric by construction (within 2 to 3 ps).
*   rstb = !(ur & dr) & en: the flops reset DZ after the later one set (the delay in the
*   reset, kit notes); en low resets them and holds both grants off, so up/dn stay low.
*   act: NOR latch set by up or dn, cleared by act_clr high.
*   MOS count: 2 dfrbpq_2 (32 each) + a21oi_1 (6) + inv_1 (2) + 2 nand3_1 (6) + 2 nand2_1 (4)
*   + 2 inv_2 (2) + nor3_1 (6) + nor2_1 (4) = 106 (the previous design had 218).
.subckt pfd dvdd vss ref div en act_clr up dn act
* ---- phase-frequency detector (two kit flip-flops, D tied high) ----
XFU qu ref dvdd rstb dvdd vss sg13g2_dfrbpq_2    ; smallest kit flop with reset (Q only, 32 MOS); x2 output drives the R with a sharp step
XFD qd div dvdd rstb dvdd vss sg13g2_dfrbpq_2
XEN enb en dvdd vss sg13g2_inv_1                 ; en active high
XRS rstb ur dr enb dvdd vss sg13g2_a21oi_1       ; reset once both long lines have crossed (DZ after the later flop), or en low
* ---- long lines: R into C, read directly by the nand3 inputs ----
XRU qu ur vss rppd w=0.5u l=3.3u                 ; R about 1.7 kohm (6.6 squares at 260 ohm/sq)
XCU ur vss cap_cmim w=1.8u l=1.8u                ; C about 5 fF, plus about 3 fF of gate inputs: DZ about 75 ps at typ
XRD qd dr vss rppd w=0.5u l=3.3u                 ; the same for qd
XCD dr vss cap_cmim w=1.8u l=1.8u
* ---- up side: mutex of the long qu (ur) against the short qd; the grant is the pulse ----
XUM1 um1 ur um2 rstb dvdd vss sg13g2_nand3_1     ; falls when ur wins (error > DZ); rstb low releases it
XUM2 um2 qd um1 dvdd vss sg13g2_nand2_1          ; falls when qd wins (error < DZ): no up
XUO up um1 dvdd vss sg13g2_inv_2                 ; output: 10 fF (fll_cp input and wire)
* ---- dn side: the mirror image ----
XDM1 dm1 dr dm2 rstb dvdd vss sg13g2_nand3_1
XDM2 dm2 qu dm1 dvdd vss sg13g2_nand2_1
XDO dn dm1 dvdd vss sg13g2_inv_2
* ---- act: sticky flag (NOR latch), set by up or dn, cleared by act_clr high ----
XAS actb up dn act dvdd vss sg13g2_nor3_1        ; set: any passed pulse (one NMOS pulls actb down)
XAR act act_clr actb dvdd vss sg13g2_nor2_1      ; clear: act_clr high; drives the logic's input
* ---- estimated wire capacitance (compact cell rows, about 10 to 20 um of Metal1/2 a node at 0.1 fF/um) ----
Cw1 qu vss 2f
Cw2 qd vss 2f
Cw3 rstb vss 2f
Cw4 enb vss 0.5f
Cw5 um1 vss 1f
Cw6 dm1 vss 1f
Cw7 actb vss 1f
.ends pfd
