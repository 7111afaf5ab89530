# ref_buf: clk_s fell slowly at slow_hot

**Seen.** First cut of `spice/ref_buf.sp`: clk_s (the sampling edge) fell from 90% to 10%
of vdd in 206 ps at typ and 423 ps at slow_hot (20 um hv nmos pull-down driven by the 1.2 V
squarer, 50 fF load).

**Cause.** An sg13_hv nmos with only dvdd on its gate is weak and spreads widely: 56 uA/um at
typ, 28 at slow_hot, 103 at fast_cold (L = 0.45 um, Vds = vdd). Widening it alone did not
help: at 100 um in one finger its own drain capacitance outweighed the load.

**Fix.** 120 um in 30 fingers (shared drains halve the drain capacitance) and stronger,
fingered lv inverters before its gate. With about 90 fF on clk_s (ss_sampler's switches and
the inverters of ss_sampler, ss_pulser and ss_cmp, estimated) the 90-10% fall is 82 ps typ,
141 ps slow_hot, 51 ps fast_cold. Cross-coupled pmos restore clk_s in about 1 ns after ref
falls. Driving the final stage from a 1.8 V node would need an hv pmos stage before it,
weaker still (35 uA/um at slow_hot).
