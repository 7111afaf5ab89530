# sspd: operating point failed on floating nodes

**Seen** (t_op, typ, reltol 1e-4): "Transient op failed, timestep too small" (gmin and source
stepping failed) with gm codes that switched bits off; later in the whole path with clk_s
starting low.

**Cause.** A static bit switch in series with each segment's pulse switch left the node between
them floating when both were off. With clk_s low at t = 0 the hold nodes float too (only gates
and open switches on them).

**Fix.** The gm bits now gate the pulse logic (a NOR3 per bit of the ramp reset, the trip and
/gm_k; en holds the ramp in reset), so no series switch pair remains. The sspd bench starts
clk_s high (track), so the hold nodes are driven at the operating point; a loop deck should do
the same (or give ref_buf an initial state that makes clk_s high).

**Still open.** At reltol 1e-4 / abstol 1e-14 the whole path needs itl1 = 300 for its first
Newton pass (the sspd bench sets it), and a pulser-alone deck with ideal held inputs still
failed its transient operating point in 4 of 36 runs (gm code and vctrl sweep, typ,
2026-12-21). At default tolerances the whole path reached its operating point (op and tran,
typ, the two tries made).
