* ============================================================================================
* model_ring_temp.sp: the ring at a lock point, one temperature
* ============================================================================================
* model bench, ring drift: one band code of ring_vco with the IP's own taps and bias (rtap) at
* a static vctrl, run at -40 and at 125 C by bench/model_blocks.py (one run each), which adds
* its .temp line after this file, so it overrides the corner header's.
* Run it as ngspice is given a corner: header, netlist, this file, then .param and .temp lines.
.include model_ring_sub.sp

* as bench/model_ring.sp: the operating point with the IP's taps needs it at fast_cold
.option rshunt=1e9

.param band = 0           ; the coarse band, band<3:0>
.param bh = 0             ; the half-LSB bit
.param vstat = 0.5        ; vctrl: the lock point
.param tstop = 10n        ; start-up within 2 ns, then 4 ns of periods twice over
.param tstep = 5p

Vdd vdd 0 {vdd}
Vc vctrl 0 {vstat}
XA vdd vctrl ap an rtap band={band} bh={bh}
.ic v(ap)={vdd-0.05} v(an)={vdd-0.45}

* the run's own temperature, read back by the bench
Btemp tk 0 V = temper

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_ring_temp.dat v(ap)-v(an) v(tk)
.endc
.end
