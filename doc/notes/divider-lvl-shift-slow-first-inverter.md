# lvl_shift: a coupler straight on the CML nodes gave a slow, drifting first inverter

**Seen.** First cut of `spice/lvl_shift.sp`: the second cml_div2's output AC-coupled
(100 fF) straight onto a self-biased lv inverter, then two inverters. In the chain at typ,
3.2 GHz in, N = 32, the level shifter alone took 210 to 260 ps, and its delay drifted by
100 ps over the first 100 ns.

**Cause.** The coupler and the inverter's gate loaded the divider's output (its edges
slowed), and only about 0.14 V per side reached the gate: with so little overdrive the first
inverter slewed its output over 150 ps. The drift was the coupler charging from the divider's
static start state (time constant 20 ns) while the threshold crossing moved along the slow
edge.

**Fix.** An npn pair with 2 kohm loads (0.25 mA) takes the CML (two small bases on the
divider's output) and gives 0.5 V per side; one side was coupled onto the self-biased
inverter (about +-0.24 V at its gate). That took 139 ps at typ. The coupler itself went
later, for ref_buf's sake (doc/notes/divider-lvl-shift-duty.md): the npn pair stays, now
DC-coupled through followers into an lv comparator.
