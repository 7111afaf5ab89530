# Pulser: the drain switches left floating nodes at the operating point

**Seen** (the sspd bench's vctrl sweep deck, ss_pulser alone, typ, 2026-12-23): "Transient op
failed, timestep too small" once each output segment had a drain switch (F7).

**Cause.** Outside the pulse the node between a segment and its open drain switch has only the
cut-off segment and the open switch on it: at the operating point it floats, as the first
cut's series bit switches did (doc/notes/sspd-op-floating-nodes.md).

**Fix.** The sspd bench's decks carry `.option rshunt=1e9`, as the loop bench's do (1 nA a
volt: about 0.01 fC a cycle on a floating node). The model bench's pulser deck
(bench/model_pulser.sp, default tolerances, no rshunt) reached its operating point at all three
corners with the drain switches (run by hand under the sspd run folders' headers, 2026-12-23;
at typ after dynamic and true gmin stepping had failed).
