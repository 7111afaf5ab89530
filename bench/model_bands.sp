* model bench, bands: all 16 bands of ring_vco at one static vctrl (each band's period), as the
* behavioural ring's period table is measured (bench/model.py). Loads and bias as in
* bench/model_ring.sp, whose ring subcircuit this file reuses.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
.include model_ring_sub.sp

.param vstat = 1.5        ; vctrl: the flat end of the varactor, where the period is least sensitive to it
.param tstop = 14n        ; start-up in about 4 ns, then at least 19 cycles in every band (band 15 at 2 GHz)
.param tstep = 5p

Vdd vdd 0 {vdd}
Vc vctrl 0 {vstat}
X0 vdd vctrl p0 n0 rtest band=0
X1 vdd vctrl p1 n1 rtest band=1
X2 vdd vctrl p2 n2 rtest band=2
X3 vdd vctrl p3 n3 rtest band=3
X4 vdd vctrl p4 n4 rtest band=4
X5 vdd vctrl p5 n5 rtest band=5
X6 vdd vctrl p6 n6 rtest band=6
X7 vdd vctrl p7 n7 rtest band=7
X8 vdd vctrl p8 n8 rtest band=8
X9 vdd vctrl p9 n9 rtest band=9
X10 vdd vctrl p10 n10 rtest band=10
X11 vdd vctrl p11 n11 rtest band=11
X12 vdd vctrl p12 n12 rtest band=12
X13 vdd vctrl p13 n13 rtest band=13
X14 vdd vctrl p14 n14 rtest band=14
X15 vdd vctrl p15 n15 rtest band=15
.ic v(p0)={vdd-0.05} v(n0)={vdd-0.45} v(p1)={vdd-0.05} v(n1)={vdd-0.45} v(p2)={vdd-0.05} v(n2)={vdd-0.45}
.ic v(p3)={vdd-0.05} v(n3)={vdd-0.45} v(p4)={vdd-0.05} v(n4)={vdd-0.45} v(p5)={vdd-0.05} v(n5)={vdd-0.45}
.ic v(p6)={vdd-0.05} v(n6)={vdd-0.45} v(p7)={vdd-0.05} v(n7)={vdd-0.45} v(p8)={vdd-0.05} v(n8)={vdd-0.45}
.ic v(p9)={vdd-0.05} v(n9)={vdd-0.45} v(p10)={vdd-0.05} v(n10)={vdd-0.45} v(p11)={vdd-0.05} v(n11)={vdd-0.45}
.ic v(p12)={vdd-0.05} v(n12)={vdd-0.45} v(p13)={vdd-0.05} v(n13)={vdd-0.45} v(p14)={vdd-0.05} v(n14)={vdd-0.45}
.ic v(p15)={vdd-0.05} v(n15)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_bands.dat v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3) v(p4)-v(n4) v(p5)-v(n5) v(p6)-v(n6) v(p7)-v(n7) v(p8)-v(n8) v(p9)-v(n9) v(p10)-v(n10) v(p11)-v(n11) v(p12)-v(n12) v(p13)-v(n13) v(p14)-v(n14) v(p15)-v(n15)
.endc
.end
