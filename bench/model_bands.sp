* ============================================================================================
* model_bands.sp: one band of the ring at a static vctrl
* ============================================================================================
* model bench, bands: one band code of ring_vco at one static vctrl (its period), as the
* behavioural ring's period table is measured (bench/model_blocks.py runs it for each of the 16
* coarse bands, and with the half-LSB bit set for a few of them). One
* band a run, since a deck of eight rings takes about 1.8 times as long as eight runs of one.
* Loads and bias as in bench/model_ring_sub.sp.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
.include model_ring_sub.sp

.param band = 0           ; the coarse band, band<3:0>
.param bh = 0             ; the half-LSB bit
.param vstat = 1.5        ; vctrl: the flat end of the varactor, where the period is least sensitive to it
.param tstop = 9n         ; start-up within 2 ns, then 11 cycles of band 15 at slow_hot (611 ps)
.param tstep = 5p

Vdd vdd 0 {vdd}
Vc vctrl 0 {vstat}
X0 vdd vctrl p0 n0 rtest band={band} bh={bh}
.ic v(p0)={vdd-0.05} v(n0)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_bands.dat v(p0)-v(n0)
.endc
.end
