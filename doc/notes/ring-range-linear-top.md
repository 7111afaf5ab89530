# Ring: the top of the range fell below 3.2 GHz at slow_hot on the linear part

**Seen**: once fmax_ghz was read at the top of code 0's linear span rather than on the
varactor's flat top, the tuning bench at slow_hot on a1e3888 (`signoff sim
signoff/tusring.toml tuning --corner slow_hot --out build/tun_slow_hot`, 2026-12-24) read
3.1680 GHz against the 3.2 GHz of row range_high. Code 0's span ran from 0.35 to 0.70 V there,
and no code held 3.2 GHz (N = 32) in its linear span. On the flat top the same ring had read
3.403 GHz.

**Cause**: the ring's fixed capacitor (16 fF a node) was sized for the flat top, where code 0
reached about 4.05 GHz at typ. At 0.70 V the varactor still adds several fF, so the linear top
lies 7 % lower.

**Fix** (spice/ring_stage.sp): the fixed cap goes from 16 to 10 fF. Less fixed capacitance
raises the fast end, where it is a larger share of the node, more than the slow end. Single
transients of the tuning bench's ring (ring_vco with bias_cgm, `simulate()` of
bench/tuning.py on a copy of the corner's netlist, 2026-12-24) gave the following frequencies
in GHz.

| Fixed cap | slow_hot code 0 at 0.70 V | slow_hot code 31 at 0.35 V | fast_cold code 31 at 0.30 V | fast_cold code 0 at 0.55 V |
|---|---|---|---|---|
| 16 fF | 3.1768 | 1.4853 | 2.2619 | 4.7065 |
| 10 fF | 3.3166 | 1.5150 | 2.3063 | 4.9085 |
| 7.3 fF | 3.3899 | 1.5300 | 2.3288 | 5.0142 |

10 fF leaves about 3 % above 3.2 GHz at slow_hot and 4 % below 2.4 GHz (row range_low) at
fast_cold, where code 31's bottom is the risk. 7.3 fF would take the fast_cold bottom to within
3 % of its limit.

The tuning bench on the 10 fF ring gave the following figures (`signoff sim
signoff/tusring.toml tuning --corner C --out build/tun2_C`, 2026-12-24).

| Corner | fmin_ghz | fmax_ghz | Code 0's linear span | overlap_pct | step_of_span |
|---|---|---|---|---|---|
| slow_hot | 1.5141 | 3.3522 | 0.35 to 0.75 V | 64.13 | 0.309 |
| fast_cold | 2.3065 | 4.8955 | 0.30 to 0.55 V | 57.24 | 0.341 |
| typ | 1.8539 | 4.0291 | 0.30 to 0.60 V | 71.66 | 0.294 |

At fast_cold N = 24 now falls in code 31, the slowest, where it fell in code 29 before. The
bottom of the range keeps 4 % to row range_low, and no more range is left below 2.4 GHz at
that corner.
