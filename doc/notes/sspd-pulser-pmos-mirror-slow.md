# sspd: signal-carrying PMOS mirror too slow for a 1.5 ns pulse

**Seen** (t_pul, typ): with one half of the transconductor mirrored to PMOS output segments, the
output current rose over ~0.5 ns in each pulse, and the zero-input charge was +3 to +6 fC a
cycle (0.1 to 0.2 rad of static phase offset).

**Cause.** The PMOS diode node (hv PMOS, ~25 uA, ~100 fF of gate) has a time constant of ~0.4 ns;
switching the output segments on pulls it by their channel charge, and the common-mode current
in both halves no longer cancels while it recovers.

**Fix.** Only NMOS mirrors carry the signal: both halves' currents meet in one NMOS diode node d1
with a fixed current I_f; the PMOS segments copy I_f alone from a gate line bypassed by 1.2 pF,
which their switching barely moves. Dummy NMOS segments switched the other way return the channel
charge the output segments take from d1. Zero-input charge per cycle, final design (sspd bench,
2026-12-21): -0.13 fC typ, +2.56 fC slow_hot, -1.70 fC fast_cold.
