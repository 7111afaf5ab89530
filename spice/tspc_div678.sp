* tspc_div678: TSPC divide by 6, 7 or 8 on dvdd (sg13_lv), the helper's last divider.
* Ports: dvdd vss ck nsel0 nsel1 out
*   ck       1.2 V CMOS clock from lvl_shift (up to about 1.4 GHz)
*   nsel1,nsel0 = 00: /6, 01: /7, 10: /8 (11: /8). Static 1.2 V levels; may change at any time.
*   out      1.2 V CMOS, one rising edge every N ck rising edges, retimed on ck (one flop's
*            clock-to-out plus an inverter after the ck edge).
* Counter: a divide-by-3/4 prescaler of two flops (F1, F2) and a toggle flop F3 that counts
* its cycles; mode m = 1 gives /3: m = 1 (/6), m = 0 (/8), or m alternating with F3 (/7).
* With Q1, Q2 the prescaler state:  Q1+ = NOR(Q2, Q1.m), Q2+ = Q1.  /4: 00-10-11-01, /3:
* 00-10-01; every state of (Q1, Q2, Q3) leads into the count, and m is read only when leaving
* state 10, where either value gives a legal next state, so a change of nsel at any moment
* cannot lock it up. F3 toggles on entering state 01; m is read three ck edges later.
* Each flop is the 9-transistor TSPC positive-edge flop: stage 1 a complementary gate G with
* its pull-up through a ck pmos next to the stage-1 node (else that node takes charge from
* the pull-up network while ck is high: doc/notes/divider-tspc-charge-sharing.md), stage 2
* precharged, stage 3 clocked. Its output = G(inputs) sampled at the rising ck edge. Stage 2's
* evaluate pair is wider than stage 3's clocked pair, so a held-high output barely dips at the
* ck edge (doc/notes/divider-tspc-output-glitch.md).
* u1 = Q1b, u2 = Q2b, u3 = Q3 (either sense), u4 = NOT u3. 52 MOS, 0.03 mW (bench divider, typ).
.subckt tspc_div678 dvdd vss ck nsel0 nsel1 out

* ---- F1 (ck): u1+ = OAI21(u1, mb; u2) = NOT((u1 + mb).u2) = Q1.m + Q2 = NOT Q1+ ----
XF1P1 k1 u2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u    ; pull-up of G1: u2 parallel to (u1 series mb)
XF1P2 s1 u1 dvdd dvdd sg13_lv_pmos w=1.0u l=0.13u    ; series pair, wider
XF1P3 k1 mb s1 dvdd sg13_lv_pmos w=1.0u l=0.13u
XF1P0 x1 ck k1 dvdd sg13_lv_pmos w=1.0u l=0.13u      ; ck pmos next to x1: no charge sharing onto x1 while ck is high
XF1N1 x1 u2 p1 vss sg13_lv_nmos w=0.5u l=0.13u       ; series with the parallel pair
XF1N2 p1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XF1N3 p1 mb vss vss sg13_lv_nmos w=0.5u l=0.13u
XF1P4 y1 ck dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u    ; stage 2 precharge
XF1N4 y1 x1 r1 vss sg13_lv_nmos w=1.2u l=0.13u       ; stage 2 evaluate, wider than stage 3: y1 falls before stage 3 can dip u1
XF1N5 r1 ck vss vss sg13_lv_nmos w=1.2u l=0.13u
XF1P5 u1 y1 dvdd dvdd sg13_lv_pmos w=1.0u l=0.13u    ; stage 3: drives G1, the Q1 inverter, F3's clock
XF1N6 u1 ck t1 vss sg13_lv_nmos w=0.5u l=0.13u       ; stage 3 clocked pair narrow (doc/notes/divider-tspc-output-glitch.md)
XF1N7 t1 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Cwx1 x1 vss 1f                                       ; about 10 um of Metal1 on each inner node
Cwy1 y1 vss 1f
Cwu1 u1 vss 2f                                       ; about 20 um of Metal1: three fan-outs
Cwk1 k1 vss 0.5f
Cwr1 r1 vss 0.5f                                     ; about 5 um of Metal1 between series devices
Cwt1 t1 vss 0.5f
Cws1 s1 vss 0.5f
Cwp1 p1 vss 0.5f

* ---- q1 = Q1 = NOT u1 (static) ----
XIQP q1 u1 dvdd dvdd sg13_lv_pmos w=1.0u l=0.13u
XIQN q1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Cwq1 q1 vss 1f

* ---- F2 (ck): u2+ = NOT q1 = Q2b+ ----
XF2P1 k2 q1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u    ; F2 only needs to make the next ck edge: small
XF2P0 x2 ck k2 dvdd sg13_lv_pmos w=0.6u l=0.13u      ; ck pmos next to x2
XF2N1 x2 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XF2P4 y2 ck dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u
XF2N4 y2 x2 r2 vss sg13_lv_nmos w=1.2u l=0.13u       ; stage 2 wider than stage 3, as F1
XF2N5 r2 ck vss vss sg13_lv_nmos w=1.2u l=0.13u
XF2P5 u2 y2 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u
XF2N6 u2 ck t2 vss sg13_lv_nmos w=0.5u l=0.13u
XF2N7 t2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Cwx2 x2 vss 1f
Cwy2 y2 vss 1f
Cwu2 u2 vss 1f
Cwk2 k2 vss 0.5f
Cwr2 r2 vss 0.5f                                     ; about 5 um of Metal1 between series devices
Cwt2 t2 vss 0.5f

* ---- F3 (clocked by u1, which rises on entering state 01): toggle, u3+ = NOT u3 ----
XF3P1 k3 u3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u    ; runs at ck/6..ck/8: small
XF3P0 x3 u1 k3 dvdd sg13_lv_pmos w=0.6u l=0.13u      ; clock pmos next to x3
XF3N1 x3 u3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XF3P4 y3 u1 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u
XF3N4 y3 x3 r3 vss sg13_lv_nmos w=1.0u l=0.13u       ; stage 2 wider than stage 3, as F1
XF3N5 r3 u1 vss vss sg13_lv_nmos w=1.0u l=0.13u
XF3P5 u3 y3 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u
XF3N6 u3 u1 t3 vss sg13_lv_nmos w=0.4u l=0.13u
XF3N7 t3 y3 vss vss sg13_lv_nmos w=0.4u l=0.13u
Cwx3 x3 vss 1f
Cwy3 y3 vss 1f
Cwu3 u3 vss 2f                                       ; about 20 um of Metal1: to F4 and the mode gate
Cwk3 k3 vss 0.5f
Cwr3 r3 vss 0.5f                                     ; about 5 um of Metal1 between series devices
Cwt3 t3 vss 0.5f

* ---- mode: m = AOI21(nsel0, u3; nsel1) = NOT(nsel0.u3 + nsel1), mb = NOT m ----
XMAP1 am nsel1 dvdd dvdd sg13_lv_pmos w=1.0u l=0.13u
XMAP2 m nsel0 am dvdd sg13_lv_pmos w=1.0u l=0.13u
XMAP3 m u3 am dvdd sg13_lv_pmos w=1.0u l=0.13u
XMAN1 m nsel0 bm vss sg13_lv_nmos w=0.5u l=0.13u
XMAN2 bm u3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMAN3 m nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMIP mb m dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u
XMIN mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
Cwm m vss 1f
Cwmb mb vss 1f
Cwam am vss 0.5f
Cwbm bm vss 0.5f

* ---- F4 (ck): retime, u4+ = NOT u3 ----
XF4P1 k4 u3 dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u    ; stages 1 and 2 are off the output's timing: small
XF4P0 x4 ck k4 dvdd sg13_lv_pmos w=0.6u l=0.13u      ; ck pmos next to x4
XF4N1 x4 u3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XF4P4 y4 ck dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u
XF4N4 y4 x4 r4 vss sg13_lv_nmos w=1.5u l=0.13u       ; stage 2 wide: y4 must fall before the narrow stage 3 pulls u4 down (else out glitches high)
XF4N5 r4 ck vss vss sg13_lv_nmos w=1.5u l=0.13u      ; as XF4N4
XF4P5 u4 y4 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u
XF4N6 u4 ck t4 vss sg13_lv_nmos w=0.6u l=0.13u       ; out rises through this pair; narrow so that u4 barely dips while y4 falls (doc/notes/divider-tspc-output-glitch.md)
XF4N7 t4 y4 vss vss sg13_lv_nmos w=0.6u l=0.13u      ; as XF4N6
Cwx4 x4 vss 1f
Cwy4 y4 vss 1f
Cwu4 u4 vss 1f
Cwk4 k4 vss 0.5f
Cwr4 r4 vss 0.5f                                     ; about 5 um of Metal1 between series devices
Cwt4 t4 vss 0.5f

* ---- output inverter: out rises on the ck edge after u3 fell ----
XOP out u4 dvdd dvdd sg13_lv_pmos w=2.0u l=0.13u     ; drives pfd.div (two flop inputs, about 10 fF)
XON out u4 vss vss sg13_lv_nmos w=1.0u l=0.13u
Cwo out vss 3f                                       ; about 30 um of Metal2 to the pfd
.ends tspc_div678
