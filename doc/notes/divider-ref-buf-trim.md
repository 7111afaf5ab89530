# ref_buf: which parts of the divider path the replica copies, and its trim

**Seen.** With a replica of every stage (two CML latches copying the cml_div2 slaves, a
lvl_shift copy, a TSPC output-flop copy) and the plan's 25 ps for the ring-to-sampler delay,
the residual was +14 to +40 ps over corners. Bench sspd then gave the sampler's lock delay
(ring zero crossing to clk_s's 50 % point): 91.6 ps typ, 113.4 slow_hot, 73.5 fast_cold, far
above 25 ps: iso_buf and the switches' tracking both lag. Against that figure the full
replica came out 65 to 110 ps late.

**Cause.** The ring edge the sampler holds lies TD before the sampling instant, TD about
65 to 105 ps; a replica of the whole path must lose TD again, and TD is an HBT and RC delay
with the spread of the CML divider stages (the two divide-by-2 delays: 56 to 112 ps over
corners). Also, the replica latches ran 10 ps faster each than the divider's (their hold
pairs are tied, not cross-coupled), and the TSPC copy 5 to 14 ps slower (its output node is
held at dvdd by its precharge pmos, the divider's floats about 50 mV lower).

**Fix.** The replica keeps only the copies of lvl_shift and of the TSPC output flop with its
inverter (most of the path's delay and of its spread) and leaves out both CML stages, which
stand against TD. Its input is clk_s attenuated to CML levels, crossing a 0.9 vdd reference
when clk_s falls through 0.8 vdd; that threshold is the trim (the sampler's switches open
near 0.67 vdd, so the threshold and the sampling instant sit on the same edge). Residual
(clk_d against the divided clock, with TD from bench sspd) -0.4 to +5.7 ps over corners,
within 1.5 ps for 60 to 130 fF on clk_s, none for ref's duty between 45 and 55%. ref_buf
fell from 3.3 to 0.9 mW. If bench sspd's lock delay moves, the threshold (XRA3/XRA4) is the
knob: about 4 ps typ per 0.05 vdd.
