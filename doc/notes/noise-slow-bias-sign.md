# Noise: the frozen ring gave the bias line's slow noise the wrong sign and 3 times its size

**Seen** (python3 bench/noise_ring.py 3 0.5983 3.2e9 then python3 model/noise.py, typ,
2026-12-23; ring_stage as signoff captured it at 00:57, the same netlist at all corners):
the phase-rate density of the frozen ring is 1.8 times its carrier level from 1 to 10 MHz
(the stages' shared bias line, passed below XRF/XCT's 80 MHz), and an AC run into ib gave a
phase rate of the same sign at every bias point (coherence 0.99), i.e. df/f = +0.28 dI/I.
Taken at that coherence the free ring read L(1 MHz) = -82.1 dBc/Hz and 4.4 ps at 5 MHz,
against the review's -85 dBc/Hz and 3.0 ps (Review of the first cut, F13).

**Cause**: a transient of the ring with ib 3% up (two copies, 300 and 309 uA) ran 9.7 MHz
slower: df/f = -0.10 dI/I. The frozen ring holds the nodes, so it sees a bias change only as
tail current into them; in the running ring the same change also moves the varactors' bias
(the ladder is fed from the tail base line) and the nodes' common mode, and so the
capacitance, which the frozen ring can't see and which outweighs the tail.

**Fix**: the frequency pre-run of bench/noise_isf.sp runs ring A with ib 3% up (no extra run)
and gives df/dib; model/noise.py takes the slow excess's acting share as
(2 pi df/dib)^2 / mean_x G^2 (0.11 at typ) instead of the frozen coherence. Typ then reads
L(1 MHz) = -84.3 dBc/Hz (white part -84.7), ring 3.45 ps at 5 MHz, in line with F13. The sensitivity changes sign over corners (df/f per dI/I: -0.095 typ,
+0.065 slow_hot, -0.109 fast_cold), so no single coherence serves. The
frozen bound (share 1) stays printed (l1m_bound_dbc, jitter_bound_ps). Left out still:
bias_cgm's own noise on ib (the bench's ib is ideal), which this sensitivity would carry.
