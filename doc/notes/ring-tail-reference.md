# ring: the shared tail reference was a bare node (review of the first cut, F12)

**Seen** (review of the first cut, F12): one node of about 1 fF, ib, carried the x10 mirror
reference of all three ring stages (ring_vco ties the three stage ib pins). Its noise moved
the frequency by 0.13% per 1% of ib, and each tail's base kicked it at twice the ring
frequency, so the three stages were coupled through it.

**Cause.** The tail transistors' bases sat directly on the mirror diodes' node; nothing held
that node between the diodes' 1/gm (about 90 ohm for the three) and the pin's wire.

**Fix** (spice/ring_stage.sp, 2026-12-23): each stage takes its tail base (and the varactor
ladder's mirror, see ring-varactor-distributed.md) through XRF, about 1 kohm of rppd, from
the shared node into XCT, 2 pF of cap_cmim to vss: an 80 MHz pole on the reference's noise
into each tail, and 6 pF behind 1 kohm on the shared node. The base current drops about
1.2 mV across XRF at typ (operating point of ring_vco, band 8, vctrl 0.5 V: ib 0.8856 V,
tb 0.8844 V), about 1% of the tail current. Not measured yet: the noise budget's figure
for the tail's share (another helper's bench).
