# lvl_shift: an AC-coupled first stage made ref_buf's copy depend on the duty cycle

**Seen.** With lvl_shift's first inverter AC-coupled (100 fF, 200 kohm to a self-biased
threshold), its copy in ref_buf, running at 100 MHz, moved clk_d by 2 ps per % of duty cycle
(133, 142, 152 ps at 50, 55, 60% at typ; 176, 188, 201 ps at slow_hot), and was 6 ps faster
at 50% than the divider's own copy at 800 MHz. The replica's duty was 57 to 61% (clk_s rises
slowly), so the copy ran 4 to 16 ps slow; ref's own duty cycle would have moved it too.

**Cause.** An AC coupler centres the waveform's mean on the threshold: a duty cycle off 50%
moves the levels before each edge, and with them the instant the inverter trips. The
divider's lvl_shift always sees 50% (a divide-by-2), its copy sees what ref and clk_s give.

**Fix.** lvl_shift is DC-coupled: npn pair (0.15 mA, 0.5 V a side), npn followers to 0.5 to
1.0 V, an lv nmos pair with a pmos mirror (140 uA tail), two inverters. Its delay is now the
same at 100 MHz and 1.4 GHz and for 50 or 60% duty (195 ps typ, 262 slow_hot, 146 fast_cold;
0.61 mW typ). ref_buf's copy is the same circuit, so clk_d no longer depends on ref's duty
cycle (checked at 45 and 55%: no change).
