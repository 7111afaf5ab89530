# bias_cgm: Q3 above the npn13G2 model's VCE limit at fast_cold (review of the first cut, F9)

**Seen** (review of the first cut, F9): Q3, the VBE/R leg's common-emitter device, sat at
VCE 1.624 V at fast_cold (vdd 1.89 V); the kit's model holds VCE <= 1.6 V.

**Cause.** Q3's collector is c3 = x + VGS(M5): VBE (0.70 V) plus the body-affected follower
(0.86 V), with Q3's emitter at vss, and both terms rise in the cold. M5 already runs near
zero overdrive (design note "bias_cgm: the VBE/R follower left its load PMOS no headroom"),
so c3 cannot come down.

**Fix** (spice/bias_cgm.sp, 2026-12-23): XRQ3, about 34 kohm of rppd between c3 and Q3's
collector: 8.7 uA drops about 0.3 V at typ (0.2 V at fast_cold, where the PTAT current is
lower). In series with Q3's collector current it changes no current in the VBE loop, and c3
(the loop's high-impedance node with XCc) stays where it was. The bias bench prints
vce_max_v_bias_cgm from its operating point at every corner.
Measured (bias bench's worst-VCE op, iso_buf and ring_vco in their own decks, 2026-12-23): Q3 1.405 V at fast_cold, 1.280 typ, 1.036 slow_hot.
