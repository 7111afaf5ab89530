# Noise: the frozen ring went singular at fast_cold once its unused outputs were removed

**Seen** (`signoff sim signoff/tusring.toml model --corner fast_cold --out build/mod2_fast_cold`,
2026-12-24): with the six per-node CCVS outputs (u1p to u3n) taken out of
bench/noise_frozen.sp, one bias point's operating point in bench/noise_src.sp printed "The
temperature limiting function received NaN", then "singular matrix: check node
q.xr.xs2.xq2.qnpn13g2#baseBI" before true gmin stepping completed. bench/spicerun.py fails on
that line, so the model bench printed no jitter_ps at fast_cold. The same corner with the
outputs in place (build/mod_fast_cold, the same day) ran clean, as did typ without them.

**Cause**: the outputs are noiseless CCVS that no deck reads, but each adds a branch row to
the matrix, and Sparse 1.3 orders its pivots on the whole matrix. The frozen ring's operating
point is ill-conditioned at some bias points (the HBT self-heating node starting from NaN, as
in the design note "Noise: the frozen ring's operating point went singular at slow_hot and
fast_cold"), so a different pivot order decides whether the first Newton pass converges.

**Fix**: the six outputs stay in the frozen ring, with a comment saying why. The fragility
itself is still open: a start for the frozen ring's operating point (a .nodeset from the
unkicked ring's transient at that phase) would remove the dependence on pivot order.
