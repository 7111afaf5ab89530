* noise bench, the frozen ring (included by bench/noise_src.sp and bench/noise_ladder.sp):
* ring_vco with the IP's taps, frozen at one bias point of its cycle (the six ring nodes held
* by ideal sources at the voltages the unkicked ring of bench/noise_isf.sp had at that phase;
* every inner node finds its own operating point). The holding sources' currents are the
* short-circuit currents into the ring nodes; noiseless CCVS turn them into ug, the output
* .noise reads: sum of g_j i_j, g_j the node's impulse sensitivity at this phase (the caller's
* weights), the phase's own noise with every correlation between nodes kept (bench/noise_src.sp).
* The taps as in bench/model_ring_sub.sp (rtap): iso_buf on pair 1, out_buf on pair 2, each
* tap's ib an ideal 100 uA, but not cml_div2 (below); capacitors are noiseless and left out
* (the nodes are held). KLU off (the kit notes: it breaks .noise): option sparse picks
* ngspice's Sparse 1.3.
.include ../spice/ring_vco.sp

.option rshunt=1e9        ; as bench/noise_isf.sp: the same operating point helper
.option sparse            ; KLU off

.param band = 3           ; band code
.param vc = 0.83          ; vctrl (V): held by an ideal source (R1's noise is the budget's)
.param v1p = 1.5          ; the six ring nodes at this phase (V)
.param v1n = 1.5
.param v2p = 1.5
.param v2n = 1.5
.param v3p = 1.5
.param v3n = 1.5
.param g1p = 1            ; impulse sensitivity of each node at this phase (any common scale)
.param g1n = 0
.param g2p = 0
.param g2n = 0
.param g3p = 0
.param g3n = 0

Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
Ibr vdd ib dc 300u
* a unit AC current into ib, the three stages' shared bias line: the AC run's input, whose
* ug is the phase's rate per ampere of slow bias noise at this phase (signed); also the
* input .noise asks for (its input-referred figures are not used)
Iinj 0 ib dc 0 ac 1
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vbh bh 0 0
XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco
Iiso vdd ibi 100u
Xiso vdd 0 o1p o1n isop ison ibi iso_buf
Cisp isop 0 90f
Cisn ison 0 90f
* cml_div2 is left out: its latch, held static at a bias point, made the operating point
* singular at slow_hot (doc/notes/noise-src-divider-latch.md); it adds only its input
* followers' base noise, ~1 uA of shot noise, 0.3% of a ring node's
Iob vdd ibo 100u
Xob vdd 0 o2p o2n ckp ckn ibo out_buf
Cop ckp 0 200f
Con ckn 0 200f

* the holding sources
V1p o1p 0 {v1p}
V1n o1n 0 {v1n}
V2p o2p 0 {v2p}
V2n o2n 0 {v2n}
V3p o3p 0 {v3p}
V3n o3n 0 {v3n}
* one node's current alone, read by no deck: without these six the operating point at
* fast_cold went singular at one bias point (doc/notes/noise-frozen-ring-pivot-order.md)
H1p u1p 0 V1p 1
H1n u1n 0 V1n 1
H2p u2p 0 V2p 1
H2n u2n 0 V2n 1
H3p u3p 0 V3p 1
H3n u3n 0 V3n 1
* the weighted sum
Hg1 s1 0 V1p {g1p}
Hg2 s2 s1 V1n {g1n}
Hg3 s3 s2 V2p {g2p}
Hg4 s4 s3 V2n {g2n}
Hg5 s5 s4 V3p {g3p}
Hg6 ug s5 V3n {g3n}

