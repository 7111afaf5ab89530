* model bench, divider path and reference buffer: the delay from the ring crossing that the
* divider counts to divclk (cml_div2, cml_div2, lvl_shift, tspc_div678 as in the IP), and
* ref_buf's delays from ref to clk_s and to clk_d.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
* The ring: v(o1p) - v(o1n) = 2 amp sin(2 pi fin t) at the ring's levels; the divider takes
* ckp = o1n, as in the IP (it counts the falling crossing of o1p - o1n, the one the sampler
* locks to). ib pins ideal 100 uA. nsel for N = ratio. Loads: 10 fF on tspc out (pfd input and
* wire). ref: ideal 100 MHz, 1.2 V, 100 ps edges; clk_s carries 90 fF (sampler, pulser and
* comparator gates), clk_d 8 fF (a pfd input), clk_l 20 fF (the logic's clock root), the
* estimates of the divider bench.

.param fin = 3.2e9
.param ratio = 32
.param amp = 0.15
.param tstep = 3p         ; 100 points a cycle at 3.2 GHz
.param tstop = 17n        ; one divclk period after start-up at N = 32 (it rises near 15.4 ns at slow_hot)

Vdd vdd 0 {vdd}
Vdvd dvdd 0 {dvdd}
Iia vdd iba 100u
Iib vdd ibb 100u
Bo1p o1p 0 V = vdd - 0.2 + amp*sin(2*pi*fin*time)
Bo1n o1n 0 V = vdd - 0.2 - amp*sin(2*pi*fin*time)
Vn1 ns1 0 {dvdd*(ratio>30)}
Vn0 ns0 0 {dvdd*((ratio>26)*(ratio<30))}
Xda vdd 0 o1n o1p d1p d1n iba cml_div2
Xdb vdd 0 d1p d1n d2p d2n ibb cml_div2
Xls vdd dvdd 0 d2p d2n dck lvl_shift
Xts dvdd 0 dck ns0 ns1 divclk tspc_div678
Cdv divclk 0 10f

Vref ref 0 PULSE(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xrb vdd dvdd 0 ref clk_s clk_d clk_l ref_buf
Ccs clk_s 0 90f
Ccd clk_d 0 8f
Ccl clk_l 0 20f

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_div.dat v(o1p)-v(o1n) v(d1p)-v(d1n) v(d2p)-v(d2n) v(dck) v(divclk) v(ref) v(clk_s) v(clk_d)
.endc
.end
