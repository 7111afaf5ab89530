# pfd: an RC delay on the difference pulse made the dead zone 175 ps

**Seen** (pfd bench, typ, first cuts, 2026-12-21): the gate compared the raw difference pulse
x = qu & !qd with its copy through an RC (rppd + cap_cmim between inverters) in a latch
s = xdly & (x | s). No up pulse passed below 175 ps at typ; with R = 4 kohm, C = 10 fF it was
still 145 to 190 ps, and it moved the wrong way when the direct path was slowed.

**Cause**: an RC low-passes a pulse near its own width: xdly of a 100 ps x never swung fully,
so the latch had almost no window to set, and its set time (o21ai plus nor2, about 0.15 ns
with x1 cells) added to the threshold. The threshold was a pulse-width discriminator with the
gates' spread, not a delay.

**Fix**: delay the flops' Q steps, not the pulse: each Q gets a long copy (driver, R, C,
receiver) and a short copy (the same gates, no RC). A flop stays set for the reset time, far
longer than the RC, so the long copy is a clean delayed step. A symmetric mutex (two NAND2)
decides whether the long qu beats the short qd: DZ = long - short, the RC's share.
