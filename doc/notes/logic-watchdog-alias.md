# Logic: the reference watchdog called a running reference lost near 50 MHz divclk

**Seen** (logic bench, group `watchdog`, `python3 tb/logic.py`, 2026-12-22): with the first cut
of `tusring_refwd`, whose heartbeat flop toggled on every clk_l edge and whose limit was 8
divclk edges with no change, divclk held at 49.95, 50.00 and 50.05 MHz for 3000 reference
cycles raised the watchdog 4, 1 and 3 times (STATUS.ref_lost set, lock cleared) with the
reference running; 45, 66.7, 100 and 200 MHz raised nothing. During the band search divclk runs
from about 47 MHz (band 15, slow end, slow_hot, N = 32) to about 204 MHz.

**Cause**: a heartbeat that toggles every 10 ns is a 50 MHz square wave. divclk near 50 MHz
samples it once a period at nearly the same phase, so the synchronised heartbeat looks still
for many edges: the watch aliased the heartbeat away.

**Fix**: the heartbeat is the top bit of a counter on clk_l and changes every 8 cycles, so each
level lasts 80 ns, more than three periods of the slowest divclk; the limit is 32 divclk edges,
about twice the edges between changes at the fastest divclk (16.3 at 204 MHz). The same run then
raised nothing at any of the eleven frequencies from 45 to 210 MHz. A stopped reference now
clears lock 264 ns (stopped low) and 319 ns (stopped high) after it stops, in lock at 100 MHz
divclk (group `refloss`).
