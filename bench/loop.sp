* loop bench: the whole transistor loop (tusring) at one corner, from a preset band and preset vctrl.
* Run it as ngspice is given a corner: a deck that .includes the corner's header (models, vdd,
* dvdd, temperature) and netlist (the leaf blocks), then this file, then any .param lines that
* override the defaults below (ngspice takes a parameter's last definition). bench/loop.py
* writes that deck for each of its runs and measures the data this deck writes (loop.dat).
.include ../spice/ring_vco.sp
.include ../spice/tusring.sp

* ---- parameters (defaults: the main run at N = 32) ----
.param band = 4            ; ring band code 0..15 (loop.py picks it at the corner)
.param gm = 1              ; pulser gm trim 0..7: loop.py sets the entry of rtl/gm_table.sv (the
*                            logic's table, the second review's case 3) for the run's N and band;
*                            1 is its entry at N = 32 in every band but band 1
.param ratio = 32          ; N: 24, 28 or 32 (nsel1 nsel0 = 00, 01, 10: /6, /7, /8 after two /2)
.param fref = 100e6        ; the reference
.param tref = 2n           ; the reference's first rising edge (the start of its ramp)
.param tpre = 20n          ; preset held until tpre, then released; sampler and helper enabled then
.param tstop = 1.2u        ; the run
.param tstep = {1/(ratio*fref)/25} ; 25 points a ring cycle: 12.5 ps at 3.2 GHz (the free ring then
*                            reads 0.4 % slow against 50 points, an offset the loop takes up in vctrl)
.param tstp = 1           ; reference phase step: ref switches to its delayed copy at tstp (s; a
*                            moment when both copies are low; beyond the run: no step)
.param dtref = 0           ; the step: every ref edge after tstp comes dtref later (s)
.param hold = 0            ; 1: the bench's switch holds vctrl and C1's node at vhold while preset is high
.param vhold = 0.8         ; the held level (V), used only with hold = 1

* 1 Gohm from every node to ground: the operating point of the whole deck failed in some bands
* without it (an npn13G2 at 0 V takes a NaN in its thermal node while ngspice steps the sources;
* the design note "Loop bench: the whole deck's operating point failed in one band"); 1 nA at
* 1 V changes nothing measured
.option rshunt=1e9

* ---- supplies, reference and static controls (ideal) ----
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* ideal 100 MHz reference, 1.2 V (dvdd), 100 ps edges; from tstp on, its copy dtref later
Vref0 ref0 0 PULSE(0 {dvdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
Vref1 ref1 0 PULSE(0 {dvdd} {tref+dtref} 100p 100p {0.5/fref-100p} {1/fref})
Vstp stp 0 PWL(0 0 {tstp} 0 {tstp+1p} 1)
Bref ref 0 V = v(stp) > 0.5 ? v(ref1) : v(ref0)
* band bits b3..b0, gm trim bits, nsel: bit k of a code is floor(code/2^k) - 2 floor(code/2^(k+1))
Vb0 bd0 0 {dvdd*(band-2*floor(band/2))}
Vb1 bd1 0 {dvdd*(floor(band/2)-2*floor(band/4))}
Vb2 bd2 0 {dvdd*(floor(band/4)-2*floor(band/8))}
Vb3 bd3 0 {dvdd*(floor(band/8)-2*floor(band/16))}
Vg0 gmc0 0 {dvdd*(gm-2*floor(gm/2))}
Vg1 gmc1 0 {dvdd*(floor(gm/2)-2*floor(gm/4))}
Vg2 gmc2 0 {dvdd*(floor(gm/4)-2*floor(gm/8))}
Vn1 ns1 0 {dvdd*(ratio>30)}
Vn0 ns0 0 {dvdd*((ratio>26)*(ratio<30))}
Ver enr 0 {dvdd}
* preset high until tpre, then low; sampler and helper enabled at the release
Vpr pre 0 PWL(0 {dvdd} {tpre} {dvdd} {tpre+0.1n} 0)
Ves ens 0 PWL(0 0 {tpre} 0 {tpre+0.1n} {dvdd})
Vef enf 0 PWL(0 0 {tpre} 0 {tpre+0.1n} {dvdd})
Vac aclr 0 0

xdut vdd dvdd 0 ref ckoutp ckoutn bd3 bd2 bd1 bd0 ns1 ns0 gmc2 gmc1 gmc0
+ enr ens enf pre aclr divclk clkl cmp act tusring

* ---- the bench's hold of vctrl and of C1's node: open unless hold = 1, and then only while
* preset is high ----
Vhc holdc 0 PWL(0 {hold*dvdd} {tpre} {hold*dvdd} {tpre+0.1n} 0)
Vhold vhold 0 {vhold}
.model swhold sw vt={dvdd/2} vh=0.01 ron=10 roff=1e12
Shv xdut.vctrl vhold holdc 0 swhold
Shn xdut.xlf.n1 vhold holdc 0 swhold

* the link's clock driver, 200 fF a side
Clp ckoutp 0 200f
Cln ckoutn 0 200f
* the ring starts from its operating point and a 40 fC kick into one node
Ikick 0 xdut.o1p PULSE(0 200u 0.1n 10p 10p 0.2n 1)

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata loop.dat v(ckoutp) v(ckoutn) v(xdut.o1p) v(xdut.o1n) v(xdut.vctrl) v(xdut.up) v(xdut.dn) v(xdut.clk_d) v(divclk) v(ref) i(vvdd) i(vdvdd)
.endc
.end
