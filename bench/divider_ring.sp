* ------------------------------------------------------------------------------------------
* divider_ring.sp  ring's top for the divider bench
* ------------------------------------------------------------------------------------------
* Included after the corner's header and netlist, then .param overrides.
.include ../spice/ring_vco.sp
.include ../spice/fb_div.sp

* 1 Gohm from every node to ground, as the other ring decks: the operating point with the
* IP's taps needs it at fast_cold; 1 nA at 1 V moves no period
.option rshunt=1e9

.param tstep = 3p
.param tstop = 20n

* ---- supplies and controls ----
Vdd   vdd   0 {vdd}
Vdvdd dvdd  0 {dvdd}
Vc    vctrl 0 {vdd}                     ; fast rail
Vbit  boff  0 0                         ; band code 0: every bank bit and bh off
Vns0  ns0   0 0                         ; N = 32
Vns1  ns1   0 {dvdd}

* ---- bias, as in the IP ----
* The pulser's pin is held at its own level, and the pump's output feeds pair 2's divider
* input. The dividers' feeds pass through 0 V sources, so that their currents can be read and
* copied to the counting runs.
Xbias vdd 0 vdd ibr ibi ibp ibda ibdb ibo ibt bias_cgm
Vbp   ibp  0 0.9
Vma   ibda iba 0
Vmb   ibdb ibb 0

* ---- ring and its loads, as in the IP ----
XR    vdd 0 vctrl boff boff boff boff boff ibr o1p o1n o2p o2n o3p o3n ring_vco
Xiso  vdd 0 o1p o1n isop ison ibi iso_buf
Cisp  isop 0 90f                        ; sampler switches
Cisn  ison 0 90f
Xdiv  vdd dvdd 0 o1n o1p iba ibb ns0 ns1 divclk fb_div
Cdiv  divclk 0 8f                       ; pfd input
Xob   vdd 0 o2p o2n ckop ckon ibo out_buf
Cop   ckop 0 200f                       ; link's clock driver
Con   ckon 0 200f
* Pair 2 takes a cml_div2 in place of the IP's follower dummy (ring_tap iso=0 div=1): the
* corner's netlist carries ring_tap's devices outside its .if blocks, so every instance holds
* both dummies, and an iso=0 dummy would add iso_buf's input to pair 2.
Xdv2  vdd 0 o2p o2n d2p d2n ibt cml_div2
Cd2p  d2p 0 10f                         ; next divider's followers
Cd2n  d2n 0 10f
Xt3   vdd 0 o3p o3n ring_tap iso=1 div=1

* kick: node pair 1 starts 0.4 V apart
.ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata divider_ring.dat v(o1p) v(o1n) i(vma) i(vmb)
.endc
.end
