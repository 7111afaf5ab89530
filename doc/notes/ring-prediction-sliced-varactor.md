# Ring: the one-pole prediction falls short with the sliced varactor

**Seen** (ring bench, `signoff sim signoff/tusring.toml ring --corner C`, 2026-12-23, the
sliced varactor with its real dummy taps): predict_err_pct 9.32 to 10.21 % at typ, 8.50 to
9.75 % at slow_hot, 8.94 to 10.33 % at fast_cold (row ring_prediction, at most 10); with the
first cut's two-device varactor it was 2.8 to 4.3 %. The transient ring runs faster than
sqrt(3) f3dB (typ: 2.41 to 3.23 GHz against 2.19 to 2.90 predicted), while the frequency where
the broken-out stage's phase has turned 60 degrees past inversion (f_phase60_ghz, same AC run:
2.32 to 3.10 GHz) lies within about 4 % of the transient's.

**Cause (not settled).** The one-pole formula needs the stage's response to be a single pole up
to the ring's frequency. Each slice is a MOS capacitance behind a 45 fF coupling capacitor and a
68 kohm bias resistor, so the node's capacitance is a series combination that changes with the
slice's own operating point, and in the ring the slices swing with the node (their gates
follow it through the coupling), so their large-signal capacitance over a cycle differs from
the small-signal value at the balanced operating point. Either makes f3dB a poorer proxy of the
stage's phase at the ring's frequency. Which of the two dominates is not measured yet (an AC
fit of a one-pole model over the band, and a transient of the stage at the ring's swing, would
separate them).

**Fix**: none yet; the row stands in signoff/pending with its figures.
