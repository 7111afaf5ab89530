# Loop: the preset band picked the wrong side of the knee

**Seen** (first whole-loop runs, typ, 2026-12-21): with vctrl preset at 0.9 V the band whose
frequency at the preset lay nearest 3.2 GHz was band 4 (3.12 GHz), but band 4 tops out near
3.17 GHz in the loop (the ring's curve is flat above about 1.1 V): the helper drove vctrl to
1.7 V and the loop never locked. Band 3 locked near vctrl 0.83 V.

**Cause**: the varactor's steep part is centred near 0.8 V at typ (tuning bench), so 0.9 V sits
at about 80% of each band's span, near the flat top; the nearest band at the preset can then be
one whose top is below the target.

**Fix**: the loop filter's preset divider moved from vdd/2 to 0.433 vdd (0.78 V at typ, 0.74 V
slow_hot, 0.82 V fast_cold), the middle of the steep part. The distributed-bias varactor of the
plan, still to come, is the fix at the root.

**Since** (2026-12-23): the sliced varactor moved the steep part to about 0.3 to 0.7 V, and the
preset now comes from a replica of the varactor (design note "Preset: a divider of vdd missed
the varactor's steps over the corners").
