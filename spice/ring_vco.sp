* ring_vco (parent): three ring_stage and three cap_bank (tusring).
* Ring: stage k drives node pair k from pair k-1; each stage inverts, so three inversions
* close the ring and adjacent pairs sit 120 deg apart. Pair 1 feeds iso_buf and cml_div2,
* pair 2 out_buf, pair 3 dummies. ib takes 300 uA: the three stage ib pins in parallel.
.subckt ring_vco vdd vss vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n
XS1 vdd vss o3p o3n o1p o1n vctrl ib ring_stage
XS2 vdd vss o1p o1n o2p o2n vctrl ib ring_stage
XS3 vdd vss o2p o2n o3p o3n vctrl ib ring_stage
XB1 vdd vss o1p o1n b0 b1 b2 b3 bh cap_bank
XB2 vdd vss o2p o2n b0 b1 b2 b3 bh cap_bank
XB3 vdd vss o3p o3n b0 b1 b2 b3 bh cap_bank
* The wire estimate of each ring node sits in cap_bank (one per node pair), so the ring
* bench's broken-out stage, built of ring_stage and cap_bank, carries the very same loads.
.ends ring_vco
