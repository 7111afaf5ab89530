# bias bench: operating point fails at fast_cold with an unpowered instance

**Seen** (bias bench, fast_cold, 2026-12-21): the first bench deck held four bias_cgm instances
side by side: one on a steady vdd, one with en low, and two whose vdd ramps start at 0 V. The
operating point failed ("The temperature limiting function received NaN", gmin and source
stepping failed, "Transient op failed, timestep too small"). Every instance alone converged,
and so did three powered instances together; one powered plus one unpowered instance failed.

**Cause**: an npn13G2 (VBIC with self-heating) biased at exactly 0 V prints the NaN
message in its thermal node (seen with a single diode-connected npn13G2 at 0 V, typ); next to a
powered instance the Newton iteration of the joint operating point then does not recover.

**Fix**: the bench runs two decks: the powered instances (operating point, temperature sweep,
en step) and the ramped instances (transient from an all-zero start). For the integrator: a
deck that mixes an unpowered and a powered HBT block at fast_cold may meet the same failure.
