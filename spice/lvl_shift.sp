* lvl_shift: CML (second cml_div2's output, up to about 1.4 GHz) to 1.2 V CMOS on dvdd.
* Ports: vdd dvdd vss inp inn out
*   inp/inn  CML in: common mode about vdd-0.15 V, 0.3 V per side (a divide-by-2's output).
*   out      rail to rail on dvdd; out rises when inp falls.
* DC-coupled throughout, so its delay does not depend on the input's duty cycle or history:
* ref_buf's copy of this cell runs at 100 MHz with a duty cycle set by ref, the divider's at
* 50% (an AC-coupled first cut moved by 2 ps per % of duty: doc/notes/divider-lvl-shift-duty.md).
* An npn pair (two small bases on the divider's output) gives 0.5 V per side; npn followers
* bring both sides below dvdd (0.5 to 1.0 V); an lv nmos pair with a pmos mirror on dvdd
* compares them; two inverters square the result.
* npn13G2 with selft=0, as in cml_div2 (doc/notes/divider-hbt-selfheating-op.md).
.subckt lvl_shift vdd dvdd vss inp inn out

* ---- preamp: npn pair, resistor tail (the emitters sit at 0.85 V: the current holds +-10%) ----
XQA xo inp ex vss npn13G2 Nx=1 selft=0               ; smallest device: a few fF on the divider's output
XQB xi inn ex vss npn13G2 Nx=1 selft=0
XRT ex vss vss rppd w=0.5u l=10.7u                   ; 5.6 kohm: (1.65 - 0.8) V / 5.6 k = 0.15 mA
XRLA vdd xo vss rppd w=0.5u l=6.23u                  ; 3.3 kohm: 0.5 V per side; base-collector at most +0.5 V
XRLB vdd xi vss rppd w=0.5u l=6.23u
Cwex ex vss 1f                                       ; about 10 um of Metal1
Cwxo xo vss 1f
Cwxi xi vss 1f

* ---- followers: 1.3..1.8 V down to 0.5..1.0 V, under dvdd at every corner ----
XQEA vdd xo ea vss npn13G2 Nx=1 selft=0              ; follower
XQEB vdd xi eb vss npn13G2 Nx=1 selft=0
XREA ea vss vss rppd w=0.5u l=38.7u                  ; 20 kohm: about 40 uA
XREB eb vss vss rppd w=0.5u l=38.7u
Cwea ea vss 2f                                       ; about 20 um of Metal1 to the nmos pair
Cweb eb vss 2f

* ---- lv comparator: nmos pair, pmos mirror, nmos tail biased from a resistor ----
XRBN dvdd nb vss rppd w=0.5u l=34.5u                 ; 18 kohm: about 35 uA into the diode
XMB nb nb vss vss sg13_lv_nmos w=1.0u l=0.5u         ; tail mirror diode, long for a steady mirror
XMT tl nb vss vss sg13_lv_nmos w=4.0u l=0.5u         ; tail: 4x the diode, about 140 uA
XMN1 m1 ea tl vss sg13_lv_nmos w=1.0u l=0.13u        ; pair: small, the followers drive it
XMN2 o1 eb tl vss sg13_lv_nmos w=1.0u l=0.13u
XMP1 m1 m1 dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u     ; mirror
XMP2 o1 m1 dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u
Cwnb nb vss 1f                                       ; about 10 um of Metal1
Cwtl tl vss 1f
Cwm1 m1 vss 1f
Cwo1 o1 vss 1f

* ---- squaring and output drive ----
XM2N o2 o1 vss vss sg13_lv_nmos w=0.6u l=0.13u       ; small: the comparator's output is weak
XM2P o2 o1 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u
Cwo2 o2 vss 1f                                       ; about 10 um of Metal1
XM3N out o2 vss vss sg13_lv_nmos w=1.5u l=0.13u      ; drives the TSPC's three ck inputs (about 15 fF)
XM3P out o2 dvdd dvdd sg13_lv_pmos w=3.0u l=0.13u
Cwo out vss 3f                                       ; about 30 um of Metal2 to the TSPC
.ends lvl_shift
