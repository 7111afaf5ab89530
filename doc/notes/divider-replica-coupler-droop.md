# cml_div2 / ref_buf: the replica latches lost their clock level between 100 MHz edges

**Seen.** ref_buf's replica of the divider's slave latches (same cells, clocked once per
100 MHz reference cycle) gave an output that crossed before its own clock did: the replica
latch's outputs sat near balance before each edge, and clk_d came out early.

**Cause.** cml_div2 first coupled its followers to the clock pairs with 40 fF and a 23 kohm
bias feed: a 1.1 ns time constant, ten times below the ring's bottom frequency, so right for
the divider. In the replica the clock stays still for 5 ns: the coupled clock relaxed to the
bias level, the clock pair split its current between the tracking and hold pairs, and the
latch sat half way.

**Fix.** The couplers are 0.6 pF with a 40 kohm feed (24 ns) in cml_div2 and in the replica
alike: over a 5 ns half period the clock keeps 81% of its level and the clock pair stays
switched. 98% of the swing now reaches the clock bases (the tails take about 0.2 mA).

**Consequence.** Started from a static state (a power-up operating point), the second
divider's coupler holds the charge of that state; until it has centred (two to three time
constants, 50 to 70 ns) the second divider may miss edges. The sequencer's reset and preset
phases are longer than that. The divider bench gives the coupler its settled charge for the
set state (.ic at the bias level +-0.16 V).
