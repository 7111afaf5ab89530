# Model: the ring's tap estimate against the IP's own taps

**Seen** (bench/model.py at typ, 2026-12-22): with 16 fF on every ring node (the estimate of
spice/tusring.sp's dummies), the band nearest 3.2 GHz at the preset vctrl was 2, while the
transistor loop bench picks band 4 in the whole IP.

**Cause**: the IP's real taps (iso_buf and cml_div2 on pair 1, out_buf on pair 2) load the ring
less than 16 fF a node: with them, the period is 5.7 ps shorter at typ, the same for bands 0 and
15 within 0.23 ps (capacitance adds), about one band.

**Fix**: the ramped bands carry the IP's own taps (bench/model_ring_sub.sp, rtap) and the static
runs of all 16 bands are shifted by the taps' period shift; band_n32 then reads 3 at typ. The
one band left against the loop bench is open: the loop bench's ring runs at 25 points a cycle
(0.4 % slow by its own note) and with bias_cgm's currents.
