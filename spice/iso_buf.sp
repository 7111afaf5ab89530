* iso_buf: isolation buffer from ring node pair 1 to the sub-sampling track-and-hold.
* AC-coupled npn13G2 pair (limiting: its output swing is tail x load, not the ring's),
* hv NMOS common-gate cascodes (gate at vdd) for reverse isolation, rppd loads, npn13G2
* emitter followers that drive the sampler switches at a low common mode (about 0.35 V)
* where the sg13_hv NMOS switches have about 0.8 V of overdrive.
* Order: pair, then followers: the ring's common mode (vdd - 0.2 V) leaves no room for an
* input follower ahead of a pair in 1.8 V, so the input is AC-coupled and the follower sits
* at the output, where it also gives the hold capacitors a low source impedance.
* Non-inverting: outp - outn follows inp - inn (delayed).
* ib: 100 uA in from bias_cgm, into an NMOS diode (pin about 0.85 V).
.subckt iso_buf vdd vss inp inn outp outn ib
* ---- bias ----
XMB  ib ib vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ; diode for the 100 uA ib; W/L 40 gives Vov ~0.2 V so tails keep 0.1 V margin at 0.33 V
* base bias vb = VBE + ~0.35 V (tracks VBE, so the pair's emitters sit at ~0.3 V at every corner)
XRVT vdd vbt vss rppd w=1u l=120u b=0 ; 31 kohm from vdd: ~20 uA into the VBE reference
XRVB vbt vbd vss rppd w=1u l=66u b=0 ; 17 kohm: 0.35 V above the diode at ~20 uA
XQVB vbd vbd vss vss npn13G2 Nx=1 ; VBE reference diode
XCVB vbt vss cap_cmim w=10u l=10u ; 150 fF: holds vb quiet against the pair base current kicks
* ---- input coupling ----
XCCP inp bp cap_cmim w=3.5u l=3.5u ; 19 fF coupling: ~0.6 of the ring swing reaches the base (still limiting), ~8 fF seen by the ring
XCCN inn bn cap_cmim w=3.5u l=3.5u ; as XCCP
XRBP vbt bp vss rppd w=0.5u l=40u b=0 ; ~21 kohm bias: high-pass ~300 MHz with the coupling cap, far below 2 GHz
XRBN vbt bn vss rppd w=0.5u l=40u b=0 ; as XRBP
* ---- limiting pair, tail 300 uA ----
XQ1 c1 bp e vss npn13G2 Nx=1 ; 150 uA each: fully switched by the ~0.22 V differential base swing
XQ2 c2 bn e vss npn13G2 Nx=1 ; as XQ1
XMT e ib vss vss sg13_hv_nmos w=60u l=0.5u ng=6 ; tail 3 x ib = 300 uA
* ---- common-gate cascodes: keep the load swing off the pair's Cbc (reverse isolation) ----
XMC1 d1 vdd c1 vss sg13_hv_nmos w=20u l=0.45u ng=4 ; gate at vdd, source ~0.75 V: pair VBC ~0.4 V, drain margin ~0.4 V
XMC2 d2 vdd c2 vss sg13_hv_nmos w=20u l=0.45u ng=4 ; as XMC1
* ---- loads: common resistor sets the common mode, the two legs the swing ----
XRCM vdd ld vss rppd w=4u l=26u b=0 ; ~1.7 kohm x 300 uA = 0.5 V: output common mode ~0.35 V
XRL1 ld d1 vss rppd w=2u l=6.2u b=0 ; ~800 ohm: 0.24 V differential step (limited) before the followers
XRL2 ld d2 vss rppd w=2u l=6.2u b=0 ; as XRL1
* ---- output followers, 200 uA each ----
XQF1 cf d2 outp vss npn13G2 Nx=1 ; outp follows inp (the Q2 collector rises when inp rises)
XQF2 cf d1 outn vss npn13G2 Nx=1 ; outn follows inn
XRCF vdd cf vss rppd w=2u l=3.6u b=0 ; ~500 ohm x 400 uA: 0.2 V off the followers' VCE (1.585 V at fast_cold from vdd; the model holds 1.6 V)
XCCF cf vss cap_cmim w=26u l=26u ; 1 pF: holds cf through the followers' edge currents (0.5 ns with XRCF, longer than the ring's half cycle)
XMF1 outp ib vss vss sg13_hv_nmos w=40u l=0.5u ng=4 ; 2 x ib = 200 uA: sinks ~90 fF (hold cap, switch, wire) at 2.2 V/ns
XMF2 outn ib vss vss sg13_hv_nmos w=40u l=0.5u ng=4 ; as XMF1
* ---- estimated wire capacitance (nothing drawn yet) ----
Cwbp bp vss 1f ; ~10 um of Metal2 at 0.1 fF/um
Cwbn bn vss 1f ; ~10 um of Metal2
Cwe e vss 2f ; ~20 um of Metal1/2 to the tail
Cwc1 c1 vss 1f ; ~10 um
Cwc2 c2 vss 1f ; ~10 um
Cwd1 d1 vss 3f ; ~30 um: load, cascode and follower base
Cwd2 d2 vss 3f ; ~30 um
Cwld ld vss 2f ; ~20 um
Cwop outp vss 5f ; ~50 um of Metal2 to the sampler
Cwon outn vss 5f ; ~50 um of Metal2 to the sampler
Cwib ib vss 2f ; ~20 um of bias line
Cwvb vbd vss 1f ; ~10 um
Cwcf cf vss 2f ; ~20 um to both follower collectors
.ends iso_buf
