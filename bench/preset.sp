* preset bench: loop_filter's preset from C1 at 0 V
* ------------------------------------------------------------------------------------------
* preset.sp  preset from power-up, C1 empty
* ------------------------------------------------------------------------------------------
* Run after the corner's header and netlist; bench/preset.py sets the .param lines below.
* bias_cgm and the preset switch on together at ton, as the logic's PRESET state does on
* power-up (en_ring and preset in the same cycle); the ring's bias node takes bias_cgm's ring
* output into three diodes as the ring's stages have (an npn13G2 and 980 ohm of rppd each).

.param ton = 2n
.param toff = 2u
.param tstop = 2.2u
.param tstep = 1n

* ---- supplies and controls ----
Vdd vdd 0 dc {vdd}
Ven en 0 PWL(0 0 {ton} 0 {ton+50p} {vdd})
Vpr pre 0 PWL(0 0 {ton} 0 {ton+50p} {vdd} {toff} {vdd} {toff+50p} 0)

* ---- bias and the ring's bias node ----
Xbias vdd 0 en ibr ib1 ib2 ib3 ib4 ib5 ib6 bias_cgm
Vib1 ib1 0 0.9
Vib2 ib2 0 0.9
Vib3 ib3 0 0.9
Vib4 ib4 0 0.9
Vib5 ib5 0 0.9
Vib6 ib6 0 0.9
XQB ibr ibr eb 0 npn13G2 Nx=3
XRB eb 0 0 rppd w=3u l=3.5u

* ---- filter, C1 and vctrl empty ----
Xlf vdd vctrl 0 pre ibr loop_filter
.ic v(vctrl)=0 v(xlf.n1)=0

* ---- reference: a second bias and filter, on from the start (the preset level) ----
Vhi hi 0 dc {vdd}
Xbref vdd 0 hi ibrr ir1 ir2 ir3 ir4 ir5 ir6 bias_cgm
Vir1 ir1 0 0.9
Vir2 ir2 0 0.9
Vir3 ir3 0 0.9
Vir4 ir4 0 0.9
Vir5 ir5 0 0.9
Vir6 ir6 0 0.9
XQBR ibrr ibrr ebr 0 npn13G2 Nx=3
XRBR ebr 0 0 rppd w=3u l=3.5u
Xlref vdd vref 0 hi ibrr loop_filter

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata preset.dat v(vctrl) v(xlf.n1) v(vref) v(ibr) v(xlf.rt)
.endc
.end
