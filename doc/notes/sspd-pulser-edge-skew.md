# sspd: PMOS and NMOS halves switched at different times

**Seen** (t_pul, typ): spikes of -40 uA at the pulse start and +36 uA at its end, each ~0.15 ns,
when the NMOS and PMOS switches were driven through separate gate chains; with clamps made
stronger than the pulse switches (to start both halves on one edge) the NMOS half still led
by ~0.2 ns at the start and the end cancelled nothing (t_pul at slow_hot: -6 fC a cycle).

**Cause.** hv logic gates take 0.1 to 0.25 ns; while one half conducts alone the whole
common-mode current (20 to 30 uA) flows in or out of iout. Complementary gate signals always
differ by one inverter.

**Fix.** One NOR3 output pn_k and its inverse pnb_k drive both halves; the NMOS half follows
pn_k (start and stop), the PMOS half pnb_k, one strong inverter later at both edges, so the
NMOS-alone sliver at the start and the PMOS-alone sliver at the end cancel (about -25 uA and
+23 uA for ~0.15 ns each at slow_hot). Zero-input charge per cycle: see the sspd bench runs
(q_zero_fc).
