* ring_tap: dummy taps on a ring node pair (tusring), so that every node pair carries the same
* load as pair 1, through real devices rather than ideal capacitors.
* Pair 1 feeds iso_buf (a cap_cmim into an npn13G2 pair's base) and cml_div2 (an npn13G2
* follower's base); pair 2 feeds out_buf, which stands in for the first, and takes a dummy of
* the second (iso=0); pair 3 takes both (iso=1 div=1).
* Each dummy repeats its tap's input devices at the same sizes and bias points, at a tenth to a
* third of the tap's current: the node sees the junctions, the coupling cap and the follower's
* bootstrapping; the diffusion capacitance they lose is about 1 fF of the tap's 8 fF.
* Ports: vdd vss inp inn (the node pair). Parameters iso, div: 1 to fit that dummy, 0 to leave it.
.subckt ring_tap vdd vss inp inn iso=1 div=1
.if (iso > 0.5)
* ---- iso_buf's input: coupling cap into a pair's base at VBE + 0.35 V ----
XRVT vdd vbt vss rppd w=1u l=120u b=0 ; as iso_buf: 31 kohm from vdd, ~20 uA into the VBE reference
XRVB vbt vbd vss rppd w=1u l=66u b=0 ; as iso_buf: 17 kohm, 0.35 V above the diode
XQVB vbd vbd vss vss npn13G2 Nx=1 ; as iso_buf: VBE reference diode
XCVB vbt vss cap_cmim w=10u l=10u ; as iso_buf: 150 fF holds the bias
XCCP inp bp cap_cmim w=3.5u l=3.5u ; as iso_buf: 19 fF coupling
XCCN inn bn cap_cmim w=3.5u l=3.5u ; as XCCP
XRBP vbt bp vss rppd w=0.5u l=40u b=0 ; as iso_buf: ~21 kohm bias
XRBN vbt bn vss rppd w=0.5u l=40u b=0 ; as XRBP
XQ1 c bp e vss npn13G2 Nx=1 ; as iso_buf's pair, at 15 uA each (a tenth): its collector ~0.4 V below the base, as behind iso_buf's cascode
XQ2 c bn e vss npn13G2 Nx=1 ; as XQ1
XRC vdd c vss rppd w=0.5u l=66u b=0 ; ~34 kohm x 30 uA: collectors near 0.8 V (iso_buf: about 0.75 V)
XRT e vss vss rppd w=0.5u l=21u b=0 ; ~11 kohm: 30 uA tail from the emitters at ~0.33 V
Cwb1 bp vss 1f ; ~10 um of Metal2, as iso_buf
Cwb2 bn vss 1f ; as Cwb1
.endif
.if (div > 0.5)
* ---- cml_div2's input: a follower's base, its emitter into rppd and the clock pair's coupler ----
XQFP vdd inp ep vss npn13G2 Nx=1 selft=0 ; as cml_div2's follower
XQFN vdd inn en vss npn13G2 Nx=1 selft=0 ; as XQFP
XRFP ep vss vss rppd w=0.5u l=48u ; ~25 kohm: 30 uA, a third of cml_div2's (its emitter load is mostly the coupler's)
XRFN en vss vss rppd w=0.5u l=48u ; as XRFP
XCEP ep vss cap_cmim w=2.3u l=2.3u ; 8 fF: the clock base seen through cml_div2's 100 fF coupler
XCEN en vss cap_cmim w=2.3u l=2.3u ; as XCEP
.endif
.ends ring_tap
