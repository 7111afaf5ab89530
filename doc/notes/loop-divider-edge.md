# Loop: the divider counted the wrong ring crossing

**Seen** (exploration runs of the loop deck at typ, 2026-12-22: bench/loop.py's deck with band 3,
gm code 2, 3 and 4, 25 points a ring cycle, 2.0 us): with cml_div2's clock input on ckp = o1p,
ckn = o1n the loop did not lock at any gm code. The helper stayed silent for the last
0.25 us, but the output phase error still spanned 48 to 79 ps there, and clk_d led divclk by 46 to
72 ps at the pfd: close to the edge of its 77 ps dead zone.

**Cause**: the sampler locks on the falling crossing of o1p - o1n at its sampling instant, while
cml_div2 counts rising crossings of ckp over ckn. Wired o1p to ckp, the divided clock therefore
followed a ring edge half a period (156 ps) away from the one the sampler holds. The
helper's dead zone was centred half a ring period away from the sampler's lock point. At the
lock point the residual sat near the dead zone's edge, so helper and sampler did not agree on one
phase. The divider bench's residual (ref_buf, divider path and the sampler's lock delay: 4.4 ps at
typ, `signoff sim signoff/tusring.toml divider --corner typ`, 2026-12-22) already assumed the
other wiring.

**Fix**: xdva in spice/tusring.sp takes ckp = o1n, ckn = o1p. The same exploration run with this
wiring only (gm code 3) locked at 0.616 us with residual -2.3 ps, a locked spread of 0.65 ps, the
helper silent and a dead-zone margin of 74.7 ps. The rule for the design: the divider counts
the crossing that the sampler locks to. The divider bench's residual checks it, which needs ref_buf
among that bench's cells (now listed).
