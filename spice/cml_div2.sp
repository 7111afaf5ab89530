* cml_div2: HBT CML master-slave divide-by-2 (the helper's divider, first and second stage).
* Ports: vdd vss ckp ckn qp qn ib
*   ckp/ckn  clock in, CML at the ring's levels (common mode about vdd-0.2 V, 0.3 V per side).
*            Each input is the base of a small emitter follower (a few fF).
*   qp/qn    output, CML: loads to vdd, 0.3 V per side, common mode vdd-0.15 V, so that a
*            second cml_div2 takes it. qp/qn toggle on each rising crossing of ckp over ckn.
*   ib       bias current input, 100 uA from vdd (bias_cgm), sits at about 1.0 V.
* Headroom: two stacked VBE levels (data pair over clock pair) plus a resistor tail do not fit
* under a follower's output at 1.71 V, so the followers drive the clock pairs through
* cap_cmim couplers and the clock bases sit at the bias diode's level (VBE + 0.2 V). The
* clock pairs then sit 0.1 to 0.3 V forward on their base-collector junction, far from
* conduction, and the tails keep 0.2 V across a resistor.
* The couplers' time constant is 2.5 ns: from a static start the clock levels centre within
* about 8 ns (doc/notes/divider-replica-coupler-droop.md).
* Current at typical: followers 2 x 0.1 mA, latch tails about 2 x 0.2 mA (the clock's peak
* lifts the tail node), bias 0.1 mA: 0.69 mA, 1.24 mW a stage (bench divider, typ).
* npn13G2 with selft=0: under 0.5 mW a device, self-heating is a few kelvin; with the kit's
* selft=1 the operating point meets a NaN in the thermal node (doc/notes/divider-hbt-selfheating-op.md).
.subckt cml_div2 vdd vss ckp ckn qp qn ib

* ---- bias: ib -> diode npn with 2 kohm degeneration; ib node = VBE + 0.2 V ----
XQB ib ib nbe vss npn13G2 Nx=1 selft=0               ; diode at 100 uA, same Nx as one clock transistor
XRB nbe vss vss rppd w=0.5u l=3.62u                  ; 2.0 kohm: 0.2 V degeneration sets the tail level
Cwb ib vss 3f                                        ; about 30 um of Metal2 to three bias resistors at 0.1 fF/um
Cwnb nbe vss 0.5f                                    ; about 5 um of Metal1

* ---- clock input: emitter followers (small input capacitance on the ring node) ----
XQFP vdd ckp ep vss npn13G2 Nx=1 selft=0             ; follower, smallest device: a few fF at the ring node
XQFN vdd ckn en vss npn13G2 Nx=1 selft=0
XRFP ep vss vss rppd w=0.5u l=15.3u                  ; 8 kohm pull-down: about 0.1 mA, slews 15 fF by 0.3 V at 5.6 GHz
XRFN en vss vss rppd w=0.5u l=15.3u
Cwep ep vss 3f                                       ; about 20 um of Metal2 (2 fF) and the coupler's bottom plate (1 fF)
Cwen en vss 3f
* ---- couplers: lift the clock to the clock pairs' bias ----
XCCP ep cbp cap_cmim w=8.2u l=8.2u                   ; 100 fF: 93% of the swing passes to the clock bases (about 8 fF)
XCCN en cbn cap_cmim w=8.2u l=8.2u
XRCP ib cbp vss rhigh w=0.5u l=7u                    ; 23 kohm bias feed: 2.5 ns, a corner at 65 MHz, 20x below the ring's bottom
XRCN ib cbn vss rhigh w=0.5u l=7u
Cwcp cbp vss 3f                                      ; about 30 um of Metal2 to four clock bases
Cwcn cbn vss 3f

* ---- master latch: tracks while ckn is high (clock low), holds while ckp is high ----
XRLM1 vdd mp vss rppd w=0.5u l=2.94u                 ; 1.65 kohm load: about 0.2 mA x 1.65 k = 0.33 V swing
XRLM2 vdd mn vss rppd w=0.5u l=2.94u
XQM1 mn qn mt vss npn13G2 Nx=1 selft=0               ; tracking pair, D = qn (inverted feedback)
XQM2 mp qp mt vss npn13G2 Nx=1 selft=0
XQM3 mn mp mh vss npn13G2 Nx=1 selft=0               ; hold pair, cross-coupled
XQM4 mp mn mh vss npn13G2 Nx=1 selft=0
XQMC1 mt cbn me vss npn13G2 Nx=1 selft=0             ; clock pair at 0.1 mA each when balanced: matches the bias diode
XQMC2 mh cbp me vss npn13G2 Nx=1 selft=0
XRTM me vss vss rppd w=0.5u l=2.45u                  ; 1.4 kohm tail: about 0.2 mA, the clock's peak lifting the emitters
Cwmp mp vss 4f                                       ; about 40 um of Metal2: loads, four bases, two collectors
Cwmn mn vss 4f
Cwmt mt vss 1f                                       ; about 10 um of Metal1 between stacked devices
Cwmh mh vss 1f
Cwme me vss 1f

* ---- slave latch: tracks while ckp is high, output qp/qn ----
XRLS1 vdd qp vss rppd w=0.5u l=2.94u                 ; 1.65 kohm load, as the master
XRLS2 vdd qn vss rppd w=0.5u l=2.94u
XQS1 qn mp st vss npn13G2 Nx=1 selft=0               ; tracking pair, D = master output
XQS2 qp mn st vss npn13G2 Nx=1 selft=0
XQS3 qn qp sh vss npn13G2 Nx=1 selft=0               ; hold pair
XQS4 qp qn sh vss npn13G2 Nx=1 selft=0
XQSC1 st cbp se vss npn13G2 Nx=1 selft=0             ; clock pair
XQSC2 sh cbn se vss npn13G2 Nx=1 selft=0
XRTS se vss vss rppd w=0.5u l=2.45u                  ; 1.4 kohm tail, as the master
Cwqp qp vss 5f                                       ; about 50 um of Metal2: loads, master feedback, the output
Cwqn qn vss 5f
Cwst st vss 1f                                       ; about 10 um of Metal1
Cwsh sh vss 1f
Cwse se vss 1f
.ends cml_div2
