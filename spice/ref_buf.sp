* ref_buf: reference squarer and the loop's three reference clocks.
* Ports: vdd dvdd vss ref clk_s clk_d clk_l
*   ref    100 MHz, 1.2 V CMOS in (100 ps edges).
*   clk_l  buffered ref, 1.2 V, for the logic.
*   clk_s  NOT ref at 1.8 V: high while the sampler tracks; its falling edge, just after ref
*          rises, is the sampling instant (a wide hv nmos driven at 1.2 V: a sharp edge).
*   clk_d  ref delayed, 1.2 V, to pfd.ref: in lock it meets the divided clock at the pfd
*          well inside the dead zone.
* In lock the ring edge the sampler holds lies TD before clk_s opens the sampler's switches
* (iso_buf and the sampler's tracking: TD = 65 to 105 ps over corners by bench sspd), and the
* divided clock reaches the pfd one divider path later (cml_div2 x 2, lvl_shift, TSPC: 306 to
* 549 ps). clk_d is taken from clk_s itself through copies of the two CMOS stages of that
* path, which are most of its delay and of its spread: a copy of lvl_shift (same cell, fed
* by clk_s attenuated to CML levels) and a copy of the TSPC output flop with its output
* inverter. The two CML divide-by-2 delays (56 to 112 ps) stand against TD: both are HBT
* and RC delays of the same size and spread, so the replica leaves out both.
* The copy's input crosses its reference when clk_s falls through 0.8 vdd (the trim; the
* sampler's switches open near 0.67 vdd). Residual -1 to +6 ps over corners (bench divider),
* unchanged within 1.5 ps for 60 to 130 fF on clk_s, and independent of ref's duty cycle
* (no AC coupling in the copy). See doc/notes/divider-ref-buf-trim.md.
* The TSPC copy has D tied so that stage 2 stays high; its output node falls through the same
* clocked pair as the divider's output flop, and a small pmos, off before each ck rise,
* precharges it back while ck is low. Dummy gates give its ck the load of the other flops.
* npn13G2 with selft=0, as in cml_div2 (doc/notes/divider-hbt-selfheating-op.md).
.subckt ref_buf vdd dvdd vss ref clk_s clk_d clk_l

* ==== squarer (dvdd) ====
XIAN rb ref vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2     ; first inverter: squares the 100 ps input edge
XIAP rb ref dvdd dvdd sg13_lv_pmos w=8.0u l=0.13u ng=2   ; drives the second inverter, clk_l and the 3 um hv gate
XIBN rp rb vss vss sg13_lv_nmos w=12u l=0.13u ng=6       ; drives the 120 um hv gate of the clk_s pull-down (about 300 fF)
XIBP rp rb dvdd dvdd sg13_lv_pmos w=24u l=0.13u ng=6
XILN clk_l rb vss vss sg13_lv_nmos w=2.0u l=0.13u        ; clk_l: about 20 fF into the logic's clock root
XILP clk_l rb dvdd dvdd sg13_lv_pmos w=4.0u l=0.13u
Cwrb rb vss 2f                                           ; about 20 um of Metal1
Cwrp rp vss 3f                                           ; about 30 um of Metal1 along the wide pull-down
Cwcl clk_l vss 3f                                        ; about 30 um of Metal2 toward the logic

* ==== clk_s: the level shifter's own node. A wide hv nmos driven at 1.2 V pulls it down ====
* ==== when ref rises (the sampling edge); cross-coupled pmos restore it when ref falls.  ====
* (hv nmos at 1.2 V gate drive gives 28 to 103 uA/um from slow_hot to fast_cold, hence the width;
* with about 90 fF of sampler, pulser and comparator gates on clk_s, the fall from 90% to 10%
* of vdd takes about 76 ps typ, 129 ps slow_hot, 48 ps fast_cold)
XMS1 clk_s rp vss vss sg13_hv_nmos w=120u l=0.45u ng=30  ; 3.4 mA at slow_hot; 30 fingers halve its drain capacitance
XMP1 clk_s sb vdd vdd sg13_hv_pmos w=8.0u l=0.45u        ; 15x weaker than XMS1; restores clk_s in about 1 ns (track phase)
XMS2 sb rb vss vss sg13_hv_nmos w=3.0u l=0.45u           ; complementary side, small
XMP2 sb clk_s vdd vdd sg13_hv_pmos w=1.0u l=0.45u        ; weaker than XMS2 at every corner
Cwsb sb vss 1f                                           ; about 10 um of Metal1
Cwcs clk_s vss 5f                                        ; about 50 um of Metal2 toward the sampler

* ==== replica clock: clk_s attenuated against 0.9 vdd, into the lvl_shift copy's pair ====
* cn = vdd - 0.5 (vdd - clk_s) crosses cpr = 0.9 vdd when clk_s falls through 0.8 vdd (the trim)
XRA1 vdd cn vss rppd w=0.5u l=9.46u                      ; 5 kohm to vdd, 5 kohm to clk_s: 0.9 V swing on cn
XRA2 cn clk_s vss rppd w=0.5u l=9.46u
XRA3 vdd cpr vss rppd w=0.5u l=19.2u                     ; 10 kohm over 90 kohm: cpr = 0.9 vdd
XRA4 cpr vss vss rppd w=0.5u l=174.9u
XCPR cpr vss cap_cmim w=6u l=6u                          ; 54 fF: a quiet reference
Cwcn cn vss 1f                                           ; about 10 um of Metal1
Cwcpr cpr vss 1f

* ==== lvl_shift copy ====
XQLA lxo cn lex vss npn13G2 Nx=1 selft=0                 ; as lvl_shift, same sizes; its base falls with clk_s, as inp in the divider
XQLB lxi cpr lex vss npn13G2 Nx=1 selft=0
XRLT lex vss vss rppd w=0.5u l=10.7u
XRLLA vdd lxo vss rppd w=0.5u l=6.23u
XRLLB vdd lxi vss rppd w=0.5u l=6.23u
XQLEA vdd lxo lea vss npn13G2 Nx=1 selft=0
XQLEB vdd lxi leb vss npn13G2 Nx=1 selft=0
XRLEA lea vss vss rppd w=0.5u l=38.7u
XRLEB leb vss vss rppd w=0.5u l=38.7u
XRLBN dvdd lnb vss rppd w=0.5u l=34.5u
XMLB lnb lnb vss vss sg13_lv_nmos w=1.0u l=0.5u
XMLT ltl lnb vss vss sg13_lv_nmos w=4.0u l=0.5u
XMLN1 lm1 lea ltl vss sg13_lv_nmos w=1.0u l=0.13u
XMLN2 lo1 leb ltl vss sg13_lv_nmos w=1.0u l=0.13u
XMLP1 lm1 lm1 dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u
XMLP2 lo1 lm1 dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u
XML2N lo2 lo1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XML2P lo2 lo1 dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u
XML3N lck lo2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XML3P lck lo2 dvdd dvdd sg13_lv_pmos w=3.0u l=0.13u
Cwlex lex vss 1f
Cwlxo lxo vss 1f
Cwlxi lxi vss 1f
Cwlea lea vss 2f
Cwleb leb vss 2f
Cwlnb lnb vss 1f
Cwltl ltl vss 1f
Cwlm1 lm1 vss 1f
Cwlo1 lo1 vss 1f
Cwlo2 lo2 vss 1f
Cwlck lck vss 3f

* ==== TSPC output flop copy (F4 of tspc_div678) and its output inverter ====
XF4P1 k4 dvdd dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u      ; stage 1 with D high: x4 stays low, y4 stays high
XF4P0 x4 lck k4 dvdd sg13_lv_pmos w=0.6u l=0.13u
XF4N1 x4 dvdd vss vss sg13_lv_nmos w=0.3u l=0.13u
XF4P4 y4 lck dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u
XF4N4 y4 x4 r4 vss sg13_lv_nmos w=1.5u l=0.13u
XF4N5 r4 lck vss vss sg13_lv_nmos w=1.5u l=0.13u
XF4P5 u4 y4 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u
XF4N6 u4 lck t4 vss sg13_lv_nmos w=0.6u l=0.13u          ; u4 falls through this pair on the ck rise, as in F4
XF4N7 t4 y4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XF4PR u4 lo1 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u       ; precharges u4 while ck is low; its gate leads ck by two inverters, so it is off before ck rises
XOP clk_d u4 dvdd dvdd sg13_lv_pmos w=2.0u l=0.13u       ; as tspc_div678's output inverter: drives pfd.ref
XON clk_d u4 vss vss sg13_lv_nmos w=1.0u l=0.13u
* dummy ck gates: the ck loads of tspc_div678's flops F1 and F2
XDP1 dvdd lck dvdd dvdd sg13_lv_pmos w=2.6u l=0.13u      ; pmos gates on ck: F1 1.0 + 0.5, F2 0.6 + 0.5
XDN1 vss lck vss vss sg13_lv_nmos w=3.4u l=0.13u         ; nmos gates on ck: F1 1.2 + 0.5, F2 1.2 + 0.5
Cwx4 x4 vss 1f
Cwy4 y4 vss 1f
Cwu4 u4 vss 1f
Cwk4 k4 vss 0.5f
Cwr4 r4 vss 0.5f
Cwt4 t4 vss 0.5f
Cwcd clk_d vss 3f                                        ; about 30 um of Metal2 to the pfd
.ends ref_buf
