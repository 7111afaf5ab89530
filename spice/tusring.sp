* tusring: the analog IP, a 2.4 to 3.2 GHz sub-sampling ring PLL (N = 24, 28, 32 from 100 MHz).
* Parent: benches .include it with ring_vco and fb_div; its leaf blocks are the cells in spice/.
* Controls arrive at 1.2 V; those used by 1.8 V blocks pass lvl_up.
.subckt tusring vdd dvdd vss ref ckoutp ckoutn band3 band2 band1 band0 bandh nsel1 nsel0 gm2 gm1 gm0
+ en_ring en_ss en_fll preset act_clr divclk clk_l cmp act

* controls up to 1.8 V
xu_b0 vdd dvdd vss band0 b0h lvl_up
xu_b1 vdd dvdd vss band1 b1h lvl_up
xu_b2 vdd dvdd vss band2 b2h lvl_up
xu_b3 vdd dvdd vss band3 b3h lvl_up
xu_bh vdd dvdd vss bandh bhh lvl_up
xu_g0 vdd dvdd vss gm0 g0h lvl_up
xu_g1 vdd dvdd vss gm1 g1h lvl_up
xu_g2 vdd dvdd vss gm2 g2h lvl_up
xu_er vdd dvdd vss en_ring enrh lvl_up
xu_es vdd dvdd vss en_ss ensh lvl_up
xu_pr vdd dvdd vss preset presh lvl_up

* bias: ring 300 uA, iso_buf, pulser, two dividers, output buffer, charge pump 100 uA each
xbias vdd vss enrh ib_ring ib_iso ib_pul ib_dva ib_dvb ib_out ib_cp bias_cgm

* oscillator; node pair 1 feeds iso_buf and the divider, pair 2 the output buffer
xvco vdd vss vctrl b0h b1h b2h b3h bhh ib_ring o1p o1n o2p o2n o3p o3n ring_vco
* dummies (ring_tap, real devices): pairs 2 and 3 carry the load
* that pair 1's taps put on it (iso_buf's coupled pair base and cml_div2's follower base);
* out_buf's own input counts for the first of them on pair 2
xtap2 vdd vss o2p o2n ring_tap iso=0 div=1 ; dummy of cml_div2's input on pair 2
xtap3 vdd vss o3p o3n ring_tap iso=1 div=1 ; dummies of both taps on pair 3

* reference
xref vdd dvdd vss ref clk_s clk_d clk_l ref_buf

* sub-sampling path
xiso vdd vss o1p o1n isop ison ib_iso iso_buf
xsmp vdd vss isop ison clk_s hp hn ss_sampler
xpul vdd vss hp hn clk_s ensh g2h g1h g0h vctrl ib_pul ss_pulser
xcmp vdd dvdd vss hp hn clk_s cmp ss_cmp
xlf vdd vctrl vss presh ib_ring loop_filter

* frequency helper
* The divider counts the ring crossing that the sampler locks to: the sampler locks on the
* falling crossing of o1p - o1n at its sampling instant, and cml_div2 counts rising crossings
* of ckp over ckn, so ckp = o1n. With ckp = o1p the helper's dead zone sat half a ring period
* off the sampler's lock point and the typical loop did not lock (doc/notes/loop-divider-edge.md).
xdiv vdd dvdd vss o1n o1p ib_dva ib_dvb nsel0 nsel1 divclk fb_div
xpfd dvdd vss clk_d divclk en_fll act_clr up dn act pfd
xcp vdd dvdd vss up dn vctrl ib_cp fll_cp

* output
xout vdd vss o2p o2n ckoutp ckoutn ib_out out_buf
.ends tusring
