* ============================================================================================
* noise_ladder.sp: noise of one stage's varactor ladder on its taps
* ============================================================================================
* The mean of stage XS1's six taps in the frozen ring of noise_frozen.sp. The ladder's own
* devices (XQL, XREL, XMLD, XMLM, the threshold replica XMRF and XRL0 to XRL5) are summed in
* power beside the whole output noise; the AC run gives the mean tap's response to a unit
* current into the ladder's top, the current that bench/noise_ring.py steps in the ring.
* Run with the corner's header and netlist before it and .param overrides after it.
.include noise_frozen.sp

* unit current into the ladder's top (r6) of stage XS1; the AC run turns off the
* frozen ring's own unit current into ib
Ilad 0 xr.xs1.r6 dc 0 ac 1

* mean of the six taps
Et1 m1 0 xr.xs1.r1 0 {1/6}
Et2 m2 m1 xr.xs1.r2 0 {1/6}
Et3 m3 m2 xr.xs1.r3 0 {1/6}
Et4 m4 m3 xr.xs1.r4 0 {1/6}
Et5 m5 m4 xr.xs1.r5 0 {1/6}
Et6 tm m5 xr.xs1.r6 0 {1/6}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
alter iinj acmag=0
ac lin 1 1k 1k
wrdata noise_ladder_z.dat real(v(tm)) imag(v(tm))
noise v(tm) Ilad dec 10 1k 1g 1
setplot noise1
let own = onoise_q.xr.xs1.xql.qnpn13g2^2 + onoise_n.xr.xs1.xrel.nr1^2
let own = own + onoise_n.xr.xs1.xmld.nsg13_hv_pmos^2 + onoise_n.xr.xs1.xmlm.nsg13_hv_pmos^2
let own = own + onoise_n.xr.xs1.xmrf.nsg13_hv_nmos^2
let own = own + onoise_n.xr.xs1.xrl0.nr1^2 + onoise_n.xr.xs1.xrl1.nr1^2 + onoise_n.xr.xs1.xrl2.nr1^2
let own = own + onoise_n.xr.xs1.xrl3.nr1^2 + onoise_n.xr.xs1.xrl4.nr1^2 + onoise_n.xr.xs1.xrl5.nr1^2
let whole = onoise_spectrum^2
wrdata noise_ladder.dat own whole
.endc
.end
