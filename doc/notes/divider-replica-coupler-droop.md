# cml_div2 / ref_buf: replica latches lost their clock level between 100 MHz edges

**Seen.** ref_buf's first replica of the divider's slave latches (same cells, clocked once per
100 MHz reference cycle) gave an output that crossed before its own clock did: the replica
latch's outputs sat near balance before each edge, and clk_d came out early.

**Cause.** cml_div2 coupled its followers to the clock pairs with 40 fF and a 23 kohm bias
feed: a 1.1 ns time constant, right for the divider (ten times below the ring's bottom). In
the replica the clock stays still for 5 ns: the coupled clock relaxed to the bias level, the
clock pair split its current between the tracking and hold pairs, and the latch sat half way.

**Fix, first.** 0.6 pF couplers with a 40 kohm feed (24 ns) in both. That made the second
divider need 50 to 70 ns to centre its clock after a static start.

**Fix, final.** The replica no longer copies the CML stages (doc/notes/divider-ref-buf-trim.md),
so cml_div2 went back to short couplers: 100 fF with 23 kohm (2.5 ns; 93% of the swing reaches
the clock bases; from a static start the clock centres within about 8 ns).
