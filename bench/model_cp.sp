* model bench, helper's charge pump and loop filter: fll_cp's charge for up and dn pulses of two
* widths (its current and its stretch, Q = I (w + E)); loop_filter's impedance (R1, C1, C2) and
* its preset (level and source resistance).
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
* fll_cp: ib ideal 100 uA (bias_cgm's output), iout into a source at vc; up and dn ideal 1.2 V
* pulses of width w1 then w2 in cycles 0 and 1 (up) and 2 and 3 (dn), 2 ns into each 10 ns
* cycle, 20 ps edges.
* loop_filter: X1 with preset low, driven by a 1 A AC current at vctrl (1 Gohm to vc holds its
* DC level), so v(v1) is its impedance; X2 with preset high, its vctrl and C1's node n1 both
* forced by one source swept from 0.3 to 1.5 V, each through a zero source of its own: the
* preset's level (no current), and from n1's current and the level at pm C1's switch
* and pm's source resistance there. The preset's replica takes the ring's bias node:
* bias_cgm's ring output into three diodes as the ring's stages have (an npn13G2 and 980 ohm
* of rppd each, spice/ring_stage.sp), as in the IP.

.param vc = 0.8
.param w1 = 0.3n
.param w2 = 1.0n
.param tcyc = 10n
.param tstep = 5p

Vdd vdd 0 {vdd}
Vdvd dvdd 0 {dvdd}
Iib vdd ib 100u
Vo o 0 {vc}
Vup up 0 PWL(0 0 2n 0 {2n+20p} {dvdd} {2n+w1} {dvdd} {2n+w1+20p} 0 {tcyc+2n} 0 {tcyc+2n+20p} {dvdd} {tcyc+2n+w2} {dvdd} {tcyc+2n+w2+20p} 0)
Vdn dn 0 PWL(0 0 {2*tcyc+2n} 0 {2*tcyc+2n+20p} {dvdd} {2*tcyc+2n+w1} {dvdd} {2*tcyc+2n+w1+20p} 0 {3*tcyc+2n} 0 {3*tcyc+2n+20p} {dvdd} {3*tcyc+2n+w2} {dvdd} {3*tcyc+2n+w2+20p} 0)
Xcp vdd dvdd 0 up dn o ib fll_cp

Vpl prel 0 0
Vph preh 0 {vdd}
Iac 0 v1 DC 0 AC 1
Rdc v1 vdc 1G
Vdc vdc 0 {vc}
Ven en 0 {vdd}
Xbias vdd 0 en ibr ib1 ib2 ib3 ib4 ib5 ib6 bias_cgm
Vib1 ib1 0 0.9
Vib2 ib2 0 0.9
Vib3 ib3 0 0.9
Vib4 ib4 0 0.9
Vib5 ib5 0 0.9
Vib6 ib6 0 0.9
XQB ibr ibr eb 0 npn13G2 Nx=3 ; the three stages' mirror diodes (XQB, Nx=1 each)
XRB eb 0 0 rppd w=3u l=3.5u ; their emitter rppd (980 ohm each) in parallel
X1 vdd v1 0 prel ibr loop_filter
Vf v2 0 {vc}
Vmv v2 v2v 0
Vmc v2 x2.n1 0
X2 vdd v2v 0 preh ibr loop_filter

.tran {tstep} {4*tcyc} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the preset's sweep first: run after the transient, its first point took the transient's end as
* its starting guess and bias_cgm settled at 2 mA an output (model bench, typ, 2026-12-23)
dc vf 0.3 1.5 0.05
print i(vf)
wrdata model_pre_dc.dat i(vmv) i(vmc) v(x2.pm)
run
wrdata model_cp.dat i(vo)
ac dec 20 1e4 1e10
wrdata model_lf_ac.dat vr(v1) vi(v1)
.endc
.end
