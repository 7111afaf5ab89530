* model bench: the ring under test, ring_vco with the IP's loads and bias (bench/model_ring.sp,
* bench/model_bands.sp). rtest: 300 uA into ib (ideal), 16 fF on every
* node (the IP's tap estimate: iso_buf and cml_div2 inputs on pair 1, the dummies that match
* them on pairs 2 and 3, spice/tusring.sp), band bits at vdd levels (lvl_up's output); band is
* the coarse band band<3:0>, bh the half-LSB bit.
.include ../spice/ring_vco.sp
.subckt rtest vdd vctrl o1p o1n band=0 bh=0
Ibr vdd ib dc 300u
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vbh bh 0 {vdd*bh}
XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco
Ct1 o1p 0 16f ; tap estimate, pair 1
Ct2 o1n 0 16f
Ct3 o2p 0 16f ; dummies, pairs 2 and 3
Ct4 o2n 0 16f
Ct5 o3p 0 16f
Ct6 o3n 0 16f
.ends rtest

* The same ring as it runs in the IP (spice/tusring.sp): its ib and every tap's from bias_cgm
* (the ring's varactor ladder is a copy of that current, so its taps, and the varactor's steps
* in vctrl, follow bias_cgm over the corners: 65 mV apart from an ideal 300 uA at slow_hot and
* fast_cold, an operating point at vctrl 0.5 V, 2026-12-23); iso_buf and cml_div2 on node pair
* 1, out_buf and a ring_tap dummy (div) on pair 2, ring_tap dummies (iso, div) on pair 3;
* iso_buf's outputs into 90 fF (the sampler's switches), cml_div2's into 10 fF (the next
* divider's input followers), out_buf's into 200 fF a side (the link's clock driver); the
* pulser's, the second divider's and the pump's bias outputs into 0.9 V (their pins' level).
.subckt rtap vdd vctrl o1p o1n band=0 bh=0
Ven en 0 {vdd}
Xbias vdd 0 en ib ibi ibp ibd ibd2 ibo ibc bias_cgm
Vbp ibp 0 0.9
Vbd2 ibd2 0 0.9
Vbc ibc 0 0.9
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vbh bh 0 {vdd*bh}
XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco
Xiso vdd 0 o1p o1n isop ison ibi iso_buf
Cisp isop 0 90f
Cisn ison 0 90f
Xdv vdd 0 o1n o1p d1p d1n ibd cml_div2
Cdvp d1p 0 10f
Cdvn d1n 0 10f
Xob vdd 0 o2p o2n ckp ckn ibo out_buf
Cop ckp 0 200f
Con ckn 0 200f
Xt2 vdd 0 o2p o2n ring_tap iso=0 div=1 ; dummy of cml_div2's input on pair 2
Xt3 vdd 0 o3p o3n ring_tap iso=1 div=1 ; dummies of both taps on pair 3
.ends rtap
