# Noise: the frozen ring's operating point went singular at slow_hot and fast_cold

**Seen** (`signoff sim signoff/tusring.toml model --corner slow_hot|fast_cold`, 2026-12-23, the
main line's ring): bench/noise_src.sp's operating point printed "singular matrix: check nodes
q.xr.xs3.xq2.qnpn13g2#collCI" (slow_hot) and "check node q.xr.xs1.xq2.qnpn13g2#baseBI"
(fast_cold), then "the temperature limiting function received NaN" and dynamic gmin stepping,
which completed; bench/spicerun.py fails on the singular-matrix line, so the noise budget
stopped the model bench there. Typical ran clean. The budget was written and first run on a
snapshot of a reworked ring_stage, where all three corners ran.

**Cause** (not yet proven): with the six ring nodes held at one bias point, a ring pair can
sit fully switched with one transistor off; its self-heating node starts from NaN while the
sources ramp, the failure the loop deck met (design note "Loop bench: the whole deck's
operating point failed in one band").

**Fix** (so far): the model bench runs the budget inside a guard: a failed noise run prints
its reason and leaves jitter_ps unprinted (the jitter row reads not measured at that corner),
and every other figure of the bench still stands. Open: a start for the frozen ring's
operating point (a .nodeset from the unkicked ring's transient at that phase).

**Again at slow_hot with the 10 fF fixed capacitance** (`signoff sim signoff/tusring.toml model
--corner slow_hot --out build/mod_slow_hot`, 2026-12-25): one bias point's operating point
printed "singular matrix: check nodes q.xob.xqr.qnpn13g2#baseBI and xob.xre1.dt" (out_buf's
replica) in its first Newton pass, then completed by dynamic gmin stepping; the bench failed on
the warning and printed no jitter_ps. Run again by hand with `.option noopiter` (straight to
gmin stepping) it printed no warning, and its noise spectrum matched the failed run's to 1e-7
relative; at fast_cold the same option left the spectrum unchanged to every printed digit.
bench/noise_src.sp now starts from gmin stepping.
