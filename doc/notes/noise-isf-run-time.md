# Noise: the first impulse-sensitivity deck would have run ten minutes a corner

**Seen** (bench/noise_isf.sp, first form, ngspice by hand at typ, 2026-12-23): three copies of
the ring with the IP's taps (unkicked, 1 fC, 0.5 fC), 32 kicks 10 cycles apart after a 6 ns
start-up, trap at 200 steps a cycle: 105 s for a 4-kick trial (13 100 steps, 8 ms a step),
so about 10 minutes for 32 kicks, against the model bench's 3 minutes for the whole noise
measurement. The ring alone costs about 2.3 ms a step a copy (its PSP varactors and switches
and HICUM devices); the taps add 15%.

**Cause**: more copies and longer spacing than the measurement needs. In the same trial the
kicked ring's shift settled to 0.05% of itself within 3 cycles, and 0.5 and 1 fC gave shifts
in the ratio 0.5000.

**Fix**: two copies (unkicked and kicked); 20 kicks of 1 fC 4 cycles apart from 3 ns, then two
of 0.5 fC near the first two kicks' phases for the linearity check against the fit; the
settling (largest change over a kick's last cycle) is checked at 2% of the largest shift.
With 12 bias points of the weighted .noise and 4 of the node-by-node one (bench/noise_src.sp,
bench/noise_node.sp), the whole measurement took 129 s at typ, 159 s at slow_hot and 172 s at
fast_cold (2026-12-23, one run each); settling 0.3 to 0.6%, linearity 1.1 to 1.3%.
A second check that failed first: the copies' crossings before the first kick differ by
0.0026 ps (round-off of the shared matrix), which a zero test rejected; the limit is now
0.02 ps (a kick moves ~1 ps).
