* ref_buf: reference squarer and the loop's three reference clocks.
* Ports: vdd dvdd vss ref clk_s clk_d clk_l
*   ref    100 MHz, 1.2 V CMOS in (100 ps edges).
*   clk_l  buffered ref, 1.2 V, for the logic.
*   clk_s  NOT ref at 1.8 V: high while the sampler tracks; its falling edge, just after ref
*          rises, is the sampling instant (a wide hv nmos driven at 1.2 V: a sharp edge).
*   clk_d  ref delayed, 1.2 V, to pfd.ref: it rises a replica of the divider path after clk_s
*          falls, so that in lock it meets the divided clock at the pfd (architecture R1).
* The replica copies each cell type of the divider path: two CML latches like the slaves of
* cml_div2 (emitter followers, couplers, clock pair, tracking and hold pairs, same sizes), a
* copy of lvl_shift and a copy of the TSPC output flop with its output inverter. A latch whose
* D is tied high and whose hold pair is tied to the low state follows its clock with the
* slave's clock-to-Q delay: at every clock rise the tail current moves from the hold pair to
* the tracking pair, as in the divider at its slave's transparent edge. The TSPC copy has D
* tied so that stage 2 stays high; its output node falls through the same clocked pair as the
* divider's output flop and a small clocked pmos precharges it back while ck is low.
* The replica's clock is clk_s itself, attenuated to CML levels and squared by one CML buffer,
* so clk_d starts from the sampling edge. The buffer switches as clk_s falls through 0.8 vdd:
* that threshold is the trim. It takes out the buffer's own delay and the iso_buf delay (25 ps
* estimate) less the replica latches' lead (about 11 ps each: their hold pairs are not
* cross-coupled), and, as the clk_s edge is slower where the CML is slower, it evens the
* corners (doc/notes/divider-ref-buf-trim.md). Residual about +5 ps at every corner (bench
* divider). No ib pin: a resistor from vdd feeds the bias diode (100 uA typical).
* npn13G2 with selft=0: under 0.5 mW a device, self-heating is a few kelvin; with the kit's
* selft=1 the operating point meets a NaN in the thermal node (doc/notes/divider-hbt-selfheating-op.md).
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

* ==== bias: vdd -> 3.2 k -> vlo -> 5.0 k -> ibr (diode npn, 2 k degeneration): 100 uA ====
XRBA vdd vlo vss rppd w=0.5u l=5.95u                     ; 3.2 kohm x 100 uA: vlo = vdd - 0.32 V, the CML low level
XRBB vlo ibr vss rppd w=0.5u l=9.36u                     ; 4.95 kohm: (vdd - 0.32 - 0.98) / 100 uA
XQB ibr ibr nbe vss npn13G2 Nx=1 selft=0                 ; as cml_div2's bias diode
XRB nbe vss vss rppd w=0.5u l=3.62u                      ; 2.0 kohm, as cml_div2
Cwnb nbe vss 0.5f                                        ; about 5 um of Metal1
XCLO vlo vss cap_cmim w=6u l=6u                          ; 54 fF: holds vlo against the latch bases
Cwib ibr vss 3f                                          ; about 30 um of Metal2 to four bias resistors
Cwlo vlo vss 2f

* ==== replica clock: clk_s attenuated to CML against 0.9 vdd, then one CML buffer ====
* cn = vdd - 0.5 (vdd - clk_s) crosses cpr = 0.9 vdd as clk_s falls through 0.8 vdd (the trim).
XRA1 vdd cn vss rppd w=0.5u l=9.46u                      ; 5 kohm to vdd, 5 kohm to clk_s: 0.9 V swing on cn
XRA2 cn clk_s vss rppd w=0.5u l=9.46u
XRA3 vdd cpr vss rppd w=0.5u l=19.2u                     ; 10 kohm over 90 kohm: cpr = 0.9 vdd
XRA4 cpr vss vss rppd w=0.5u l=174.9u
XCPR cpr vss cap_cmim w=6u l=6u                          ; 54 fF: a quiet reference
XQBA bp cn bex vss npn13G2 Nx=1 selft=0                  ; CML buffer: bp rises as clk_s falls
XQBB bn cpr bex vss npn13G2 Nx=1 selft=0
XRBT bex vss vss rppd w=0.5u l=5.6u                      ; 3.0 kohm: (1.62 - 0.8) V / 3 k = 0.27 mA, a fast buffer
XRBLP vdd bp vss rppd w=0.5u l=1.87u                     ; 1.1 kohm: 0.3 V per side, the ring's levels
XRBLN vdd bn vss rppd w=0.5u l=1.87u
Cwcn cn vss 1f                                           ; about 10 um of Metal1
Cwcpr cpr vss 1f
Cwbex bex vss 1f
Cwbp bp vss 3f                                           ; about 30 um of Metal2 to the replica latch
Cwbn bn vss 3f

* ==== replica latch 1 (the first cml_div2's slave), clocked by the buffer bp/bn ====
XQF1P vdd bp e1p vss npn13G2 Nx=1 selft=0                ; as cml_div2: follower, 8 k pull-down, 0.6 pF coupler, 40 k feed
XQF1N vdd bn e1n vss npn13G2 Nx=1 selft=0
XRF1P e1p vss vss rppd w=0.5u l=15.3u
XRF1N e1n vss vss rppd w=0.5u l=15.3u
XCC1P e1p c1p cap_cmim w=20u l=20u
XCC1N e1n c1n cap_cmim w=20u l=20u
XRC1P ibr c1p vss rhigh w=0.5u l=13.4u
XRC1N ibr c1n vss rhigh w=0.5u l=13.4u
XRL1P vdd r1p vss rppd w=0.5u l=2.94u                    ; 1.65 kohm loads
XRL1N vdd r1n vss rppd w=0.5u l=2.94u
XQT1A r1n vdd t1 vss npn13G2 Nx=1 selft=0                ; tracking pair, D tied high
XQT1B r1p vlo t1 vss npn13G2 Nx=1 selft=0
XQH1A r1p vdd h1 vss npn13G2 Nx=1 selft=0                ; hold pair tied to the low state
XQH1B r1n vlo h1 vss npn13G2 Nx=1 selft=0
XQC1A t1 c1p m1 vss npn13G2 Nx=1 selft=0                 ; clock pair
XQC1B h1 c1n m1 vss npn13G2 Nx=1 selft=0
XRT1 m1 vss vss rppd w=0.5u l=2.45u                      ; 1.4 kohm tail
XQD1P vdd r1p d1 vss npn13G2 Nx=1 selft=0                ; dummy bases: the divider's output also drives
XQD1N vdd r1n d1 vss npn13G2 Nx=1 selft=0                ; its own hold pair and the master's input pair
XRD1 d1 vss vss rppd w=0.5u l=58.1u                      ; 30 kohm: about 30 uA keeps the dummies biased
Cwe1p e1p vss 6f                                         ; wire and bottom-plate estimates as in cml_div2
Cwe1n e1n vss 6f
Cwc1p c1p vss 3f
Cwc1n c1n vss 3f
Cwr1p r1p vss 5f                                         ; the next latch's follower is the next load, as in the divider
Cwr1n r1n vss 5f
Cwt1 t1 vss 1f
Cwh1 h1 vss 1f
Cwm1 m1 vss 1f
Cwd1 d1 vss 1f

* ==== replica latch 2 (the second cml_div2's slave), clocked by r1p/r1n ====
XQF2P vdd r1p e2p vss npn13G2 Nx=1 selft=0               ; as latch 1
XQF2N vdd r1n e2n vss npn13G2 Nx=1 selft=0
XRF2P e2p vss vss rppd w=0.5u l=15.3u
XRF2N e2n vss vss rppd w=0.5u l=15.3u
XCC2P e2p c2p cap_cmim w=20u l=20u
XCC2N e2n c2n cap_cmim w=20u l=20u
XRC2P ibr c2p vss rhigh w=0.5u l=13.4u
XRC2N ibr c2n vss rhigh w=0.5u l=13.4u
XRL2P vdd r2p vss rppd w=0.5u l=2.94u                    ; 1.65 kohm loads
XRL2N vdd r2n vss rppd w=0.5u l=2.94u
XQT2A r2n vdd t2 vss npn13G2 Nx=1 selft=0                ; tracking pair, D tied high
XQT2B r2p vlo t2 vss npn13G2 Nx=1 selft=0
XQH2A r2p vdd h2 vss npn13G2 Nx=1 selft=0                ; hold pair tied to the low state
XQH2B r2n vlo h2 vss npn13G2 Nx=1 selft=0
XQC2A t2 c2p m2 vss npn13G2 Nx=1 selft=0                 ; clock pair
XQC2B h2 c2n m2 vss npn13G2 Nx=1 selft=0
XRT2 m2 vss vss rppd w=0.5u l=2.45u                      ; 1.4 kohm tail
XQD2P vdd r2p d2 vss npn13G2 Nx=1 selft=0                ; dummy bases: the divider's output also drives
XQD2N vdd r2n d2 vss npn13G2 Nx=1 selft=0                ; its own hold pair and the master's input pair
XRD2 d2 vss vss rppd w=0.5u l=58.1u                      ; 30 kohm: about 30 uA keeps the dummies biased
Cwe2p e2p vss 6f                                         ; wire and bottom-plate estimates as in cml_div2
Cwe2n e2n vss 6f
Cwc2p c2p vss 3f
Cwc2n c2n vss 3f
Cwr2p r2p vss 5f                                         ; lvl_shift's preamp is the next load, as in the divider
Cwr2n r2n vss 5f
Cwt2 t2 vss 1f
Cwh2 h2 vss 1f
Cwm2 m2 vss 1f
Cwd2 d2 vss 1f

* ==== lvl_shift copy: its input falls as r2p rises (as lvl_shift's inp falls in the divider) ====
XQLA lxo r2n lex vss npn13G2 Nx=1 selft=0               ; as lvl_shift, same sizes
XQLB lxi r2p lex vss npn13G2 Nx=1 selft=0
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
XF4P1 k4 dvdd dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u     ; stage 1 with D high: x4 stays low, y4 stays high
XF4P0 x4 lck k4 dvdd sg13_lv_pmos w=0.6u l=0.13u
XF4N1 x4 dvdd vss vss sg13_lv_nmos w=0.3u l=0.13u
XF4P4 y4 lck dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u
XF4N4 y4 x4 r4 vss sg13_lv_nmos w=1.5u l=0.13u
XF4N5 r4 lck vss vss sg13_lv_nmos w=1.5u l=0.13u
XF4P5 u4 y4 dvdd dvdd sg13_lv_pmos w=0.8u l=0.13u
XF4N7 u4 y4 t4 vss sg13_lv_nmos w=0.6u l=0.13u          ; u4 falls through this pair on the ck rise, as in F4
XF4N6 t4 lck vss vss sg13_lv_nmos w=0.6u l=0.13u
XF4PR u4 lo1 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u       ; precharges u4 while ck is low; its gate leads ck by two inverters, so it is off before ck rises
XOP clk_d u4 dvdd dvdd sg13_lv_pmos w=2.0u l=0.13u      ; as tspc_div678's output inverter: drives pfd.ref
XON clk_d u4 vss vss sg13_lv_nmos w=1.0u l=0.13u
* dummy ck gates: the ck loads of tspc_div678's flops F1 and F2
XDP1 dvdd lck dvdd dvdd sg13_lv_pmos w=2.6u l=0.13u     ; pmos gates on ck: F1 1.0 + 0.5, F2 0.6 + 0.5
XDN1 vss lck vss vss sg13_lv_nmos w=3.4u l=0.13u        ; nmos gates on ck: F1 1.2 + 0.5, F2 1.2 + 0.5
Cwx4 x4 vss 1f
Cwy4 y4 vss 1f
Cwu4 u4 vss 1f
Cwk4 k4 vss 0.5f
Cwr4 r4 vss 0.5f
Cwt4 t4 vss 0.5f
Cwcd clk_d vss 3f                                       ; about 30 um of Metal2 to the pfd
.ends ref_buf
