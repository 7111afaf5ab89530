* ------------------------------------------------------------------------------------------
* loop_top.sp  loop bench top level: supplies, reference, codes, hold
* ------------------------------------------------------------------------------------------
* Included by loop.sp and loop_settle.sp after their views of the ring and the divider, and
* followed by .param lines that override the defaults below (ngspice takes a parameter's last
* definition). Writes loop.dat.

* ---- parameters ----------------------------------------------------------------------
.param code  = 8                    ; bank code in half steps 0..31, {band<3:0>, bandh}
.param gm    = 1                    ; pulser gm trim 0..7
.param ratio = 32                   ; N: 24, 28 or 32 (nsel1 nsel0 = 00, 01, 10)
.param fref  = 100e6
.param tref  = 2n                   ; start of the reference's first rising ramp
.param tpre  = 20n                  ; preset released, sampler and helper enabled
.param tstop = 1.2u
.param tstep = {1/(ratio*fref)/25}
.param tstp  = 1                    ; reference switches to its delayed copy (s)
.param dtref = 0                    ; reference phase step (s)
.param hold  = 0                    ; 1: vctrl and C1's node held at vhold until the preset switch opens
.param vhold = 0.8

* 25 points a ring cycle (12.5 ps at 3.2 GHz). The free ring reads 0.4 % slow against 50
* points, an offset the loop takes up in vctrl.

* An npn13G2 at 0 V takes a NaN in its thermal node while ngspice steps the sources, and the
* operating point failed in some bands. 1 Gohm from every node to ground avoids it.
.option rshunt=1e9

* ---- supplies, reference, static controls ------------------------------------------------
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* reference, and its copy dtref later from tstp on
Vref0 ref0 0 PULSE(0 {dvdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
Vref1 ref1 0 PULSE(0 {dvdd} {tref+dtref} 100p 100p {0.5/fref-100p} {1/fref})
Vstp stp 0 PWL(0 0 {tstp} 0 {tstp+1p} 1)
Bref ref 0 V = v(stp) > 0.5 ? v(ref1) : v(ref0)
* bank bits: band<3:0> = code >> 1, bandh = code & 1
Vbh bdh 0 {dvdd*(code-2*floor(code/2))}
Vb0 bd0 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb1 bd1 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb2 bd2 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Vb3 bd3 0 {dvdd*(floor(code/16)-2*floor(code/32))}
Vg0 gmc0 0 {dvdd*(gm-2*floor(gm/2))}
Vg1 gmc1 0 {dvdd*(floor(gm/2)-2*floor(gm/4))}
Vg2 gmc2 0 {dvdd*(floor(gm/4)-2*floor(gm/8))}
Vn1 ns1 0 {dvdd*(ratio>30)}
Vn0 ns0 0 {dvdd*((ratio>26)*(ratio<30))}
Ver enr 0 {dvdd}
* preset and enables
Vpr pre 0 PWL(0 {dvdd} {tpre} {dvdd} {tpre+0.1n} 0)
Ves ens 0 PWL(0 0 {tpre} 0 {tpre+0.1n} {dvdd})
Vef enf 0 PWL(0 0 {tpre} 0 {tpre+0.1n} {dvdd})
Vac aclr 0 0

xdut vdd dvdd 0 ref ckoutp ckoutn bd3 bd2 bd1 bd0 bdh ns1 ns0 gmc2 gmc1 gmc0
+ enr ens enf pre aclr divclk clkl cmp act tusring

* ---- hold of vctrl and C1's node, open from the preset switch's release ----------------
* The hold lets go as the IP's own shifted preset (presh) starts to fall, not at tpre. While
* preset is high C1's switch pulls n1 toward its preset level, 26 mV above vhold at typ and
* 87 mV below it at slow_hot, and lvl_up opens the switch about 1.1 ns after tpre (typ): a
* hold that opened at tpre let n1 and vctrl run toward that level in between. Opening at
* 0.9 vdd on presh leaves the switch's own charge and the enables' edges as they are.
Bhc holdc 0 V = {hold} * v(xdut.presh)
Vhold vhold 0 {vhold}
.model swhold sw vt={0.9*vdd} vh=0.01 ron=10 roff=1e12
Shv xdut.vctrl vhold holdc 0 swhold
Shn xdut.xlf.n1 vhold holdc 0 swhold

* output load
Clp ckoutp 0 200f
Cln ckoutn 0 200f
* start-up kick, 40 fC
Ikick 0 xdut.o1p PULSE(0 200u 0.1n 10p 10p 0.2n 1)

* ---- analysis ----------------------------------------------------------------------------
* Only the written vectors are kept, to hold the run's memory far under 1 GB.
.save v(ckoutp) v(ckoutn) v(xdut.o1p) v(xdut.o1n) v(xdut.vctrl) v(xdut.up) v(xdut.dn)
+ v(xdut.clk_d) v(divclk) v(ref) i(vvdd) i(vdvdd)
.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata loop.dat v(ckoutp) v(ckoutn) v(xdut.o1p) v(xdut.o1n) v(xdut.vctrl) v(xdut.up) v(xdut.dn) v(xdut.clk_d) v(divclk) v(ref) i(vvdd) i(vdvdd)
.endc
.end
