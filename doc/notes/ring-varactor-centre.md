# ring: varactor step sits below the 0.9 V preset (closed)

**Seen** (tuning bench, typ, 2026-12-21): each band's frequency moves little from 0.3 to 0.7 V
and from 1.1 to 1.5 V; most of the tuning lies between 0.7 and 1.0 V, centre about 0.8 V
at typ (about 0.7 V at slow_hot, 0.93 V at fast_cold, exploration sweeps of band 8).
At the 0.9 V preset a band sits at about 80% of its span; K_vco at 0.9 V is 777 MHz/V in
band 4 (3.15 GHz) at typ.

**Cause.** Both varactor halves (sg13_hv_nmos gate on the node, sg13_hv_pmos gate at vctrl) step
from inversion to depletion within about 0.3 V of vctrl, at node CM minus a threshold:
1.55 V - 0.75 V at typ. The node CM follows vdd and RL, the threshold the temperature.

**Fix (not made).** The architecture's distributed-bias varactor: split each varactor into a
few segments, AC-coupled through cap_cmim with their gates biased from a small ladder a
fraction of a volt apart, so the steps tile 0.3 to 1.5 V around 0.9 V. Until then the band
search must put the target in a band's central half (the steep part), where the slope stays
within about 25% of its peak.

**Closed** (2026-12-23): the distributed-bias varactor was built (ring-varactor-distributed.md);
its steps now lie lower, about 0.3 to 0.7 V at typ, and the preset must follow them.
