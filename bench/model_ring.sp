* ============================================================================================
* model_ring.sp: one band of the ring under a vctrl ramp
* ============================================================================================
* model bench, ring: one band of ring_vco with the IP's own taps (rtap) under a slow vctrl
* ramp (the varactor's curve), as K_vco(vctrl) is measured for the behavioural ring
* (bench/model_blocks.py fits bands 0 and 15, one run each; bench/model_bands.sp gives the
* other bands' periods).
* Run it as ngspice is given a corner: a deck that .includes the corner's header and netlist,
* then this file, then .param lines that override the defaults below.
.include model_ring_sub.sp

* 1 Gohm from every node to ground: the operating point with the IP's taps failed at fast_cold
* without it (an npn13G2 at 0 V takes a NaN in its thermal node; the loop bench's design note
* "Loop: operating point"); 1 nA at 1 V changes no period measured
.option rshunt=1e9

.param band = 0           ; the ring's band code
.param vlo = 0.3          ; vctrl held here for tset, then ramped to vhi over tramp
.param vhi = 1.5
.param tset = 4n          ; start-up from the kick (settles in a few ns)
.param tramp = 60n        ; 20 mV/ns: each 50 mV of vctrl spans 2.5 ns (4 to 9 cycles)
.param tstep = 5p         ; at least 40 points a cycle up to 5 GHz
.param tstop = {tset+tramp}


Vdd vdd 0 {vdd}
Vc vctrl 0 PWL(0 {vlo} {tset} {vlo} {tset+tramp} {vhi})
XA vdd vctrl ap an rtap band={band}
* the kick: node pair 1 starts 0.4 V apart
.ic v(ap)={vdd-0.05} v(an)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_ring.dat v(ap)-v(an) v(vctrl)
.endc
.end
