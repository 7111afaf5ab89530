* ============================================================================================
* model_bands.sp: eight bands of the ring at a static vctrl
* ============================================================================================
* model bench, bands: eight bands of ring_vco from band `first` at one static vctrl (each
* band's period), as the behavioural ring's period table is measured (bench/model_blocks.py
* runs it for bands 0 to 7 and 8 to 15). Loads and bias as in bench/model_ring_sub.sp.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
.include model_ring_sub.sp

.param first = 0          ; the first of the eight bands
.param vstat = 1.5        ; vctrl: the flat end of the varactor, where the period is least sensitive to it
.param tstop = 9n         ; start-up within 2 ns, then 11 cycles of band 15 at slow_hot (611 ps)
.param tstep = 5p

Vdd vdd 0 {vdd}
Vc vctrl 0 {vstat}
X0 vdd vctrl p0 n0 rtest band={first+0}
X1 vdd vctrl p1 n1 rtest band={first+1}
X2 vdd vctrl p2 n2 rtest band={first+2}
X3 vdd vctrl p3 n3 rtest band={first+3}
X4 vdd vctrl p4 n4 rtest band={first+4}
X5 vdd vctrl p5 n5 rtest band={first+5}
X6 vdd vctrl p6 n6 rtest band={first+6}
X7 vdd vctrl p7 n7 rtest band={first+7}
.ic v(p0)={vdd-0.05} v(n0)={vdd-0.45} v(p1)={vdd-0.05} v(n1)={vdd-0.45} v(p2)={vdd-0.05} v(n2)={vdd-0.45}
.ic v(p3)={vdd-0.05} v(n3)={vdd-0.45} v(p4)={vdd-0.05} v(n4)={vdd-0.45} v(p5)={vdd-0.05} v(n5)={vdd-0.45}
.ic v(p6)={vdd-0.05} v(n6)={vdd-0.45} v(p7)={vdd-0.05} v(n7)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_bands.dat v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3) v(p4)-v(n4) v(p5)-v(n5) v(p6)-v(n6) v(p7)-v(n7)
.endc
.end
