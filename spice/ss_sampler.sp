* ss_sampler: differential track-and-hold of the sub-sampling phase detector.
* clk_s (1.8 V) high = track, low = hold; the sample is taken on clk_s's falling edge (the
* switches open when clk_s falls below ~1.2 V, about 10 ps before its 50 % point with 50 ps edges).
* sg13_hv NMOS switches: iso_buf delivers the signal near 0.35 V, where a 1.8 V gate gives
* ~0.8 V of overdrive. Half-size dummies, clocked by the inverse of clk_s, take back the half of
* each switch's channel charge that lands on the hold node. cap_cmim hold capacitors, top plate
* on the hold node, bottom plate on vss.
* Hold capacitance 74 fF, not 150 fF: iso_buf's emitter followers sink 200 uA, i.e. 2.2 V/ns
* into ~90 fF (cap, switch, wire), which the 3.2 GHz signal needs; with 150 fF they slewed on
* every falling edge. kT/C at 74 fF is 0.24 mV rms, 2 mrad of the ~0.12 V/rad held slope.
.subckt ss_sampler vdd vss inp inn clk_s hp hn
* ---- clock inverse for the dummies (switch opens before the dummy closes) ----
XMIP clkb clk_s vdd vdd sg13_hv_pmos w=4u l=0.45u ; drives the gates of the two dummies (~20 fF) in ~40 ps
XMIN clkb clk_s vss vss sg13_hv_nmos w=2u l=0.45u ; as XMIP
* ---- switches ----
XSWP inp clk_s hp vss sg13_hv_nmos w=12u l=0.45u ng=2 ; Ron ~330 ohm at 0.8 V overdrive; wider buys little, the follower then dominates
XSWN inn clk_s hn vss sg13_hv_nmos w=12u l=0.45u ng=2 ; as XSWP
* ---- dummies: drain and source on the hold node, half the width ----
XDMP hp clkb hp vss sg13_hv_nmos w=6u l=0.45u ; absorbs the half of the XSWP channel charge that lands on hp
XDMN hn clkb hn vss sg13_hv_nmos w=6u l=0.45u ; as XDMP
* ---- hold capacitors ----
XCHP hp vss cap_cmim w=7u l=7u ; 74 fF hold cap (see above)
XCHN hn vss cap_cmim w=7u l=7u ; as XCHP
* ---- estimated wire capacitance ----
Cwhp hp vss 4f ; ~40 um of Metal2 to the pulser and comparator inputs
Cwhn hn vss 4f ; ~40 um of Metal2
Cwck clkb vss 2f ; ~20 um
.ends ss_sampler
