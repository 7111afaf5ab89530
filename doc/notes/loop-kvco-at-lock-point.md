# Loop: K_vco where the loop runs is more than twice the slope its gm code was chosen from (open)

**Seen** (tuning bench, K_vco from runs at +-20 mV, `signoff sim signoff/tusring.toml tuning
--corner C --out build/tuning_C`, 2026-12-22), in the band chosen for each N (nearest
N * fref at the preset vctrl), at the corner's preset vctrl and at the band's lock point (the
vctrl at which it holds N * fref), MHz/V:

| corner (preset) | N = 24 preset / lock | N = 28 preset / lock | N = 32 preset / lock |
|---|---|---|---|
| typ (0.799 V) | 954 / 980 (band 9, 0.785 V) | 1244 / 1029 (band 6, 0.840 V) | 1688 / 1692 (band 3, 0.798 V) |
| slow_hot (0.773 V) | 711 / 892 (band 5, 0.710 V) | 881 / 315 (band 3, 0.897 V) | 1248 / 1481 (band 0, 0.732 V) |
| fast_cold (0.831 V) | 881 / 540 (band 13, 0.787 V) | 1167 / 1215 (band 9, 0.836 V) | 1487 / 1806 (band 6, 0.862 V) |

The pulser's gm code 3 (3/4 of nominal) was chosen for about 700 MHz/V at typ, the slope at
0.9 V; at the preset and the lock point near 3.2 GHz the slope at typ is 1690 MHz/V, so the
loop gain there is about 2.4 times the one the code was chosen for. Across N and corners the
slope at the lock point spans 315 to 1806 MHz/V, 5.7:1.

**Cause**: the varactor's steep part is centred near 0.8 V (the design note "ring: varactor
step sits below the 0.9 V preset"); the preset moved there (the design note "Loop: the preset
band picked the wrong side of the knee"), but the gm code kept the slope at 0.9 V, near the
flat top. Where the lock point falls on the step sets the rest of the spread (slow_hot N = 28
locks at 0.897 V, past the steep part: 315 MHz/V).

**Fix (not made).** The plan's gm table indexed by N and band, filled from K_vco at the lock
point (the second review's case 3), and the distributed-bias varactor that holds K_vco within
+-15% across the lock window (the review of the first cut, F14).
