# Divider bench: the ring's top read low through ring_tap's netlist

**Seen.** The divider bench's first ring run (bench/divider_ring.sp with node pair 2 loaded as
in spice/tusring.sp: out_buf and `ring_tap iso=0 div=1`) read the ring's top at typ as
4.1504 GHz (`signoff sim signoff/tusring.toml divider --corner typ --out build/dv_typ -j 1`,
2026-12-25), and 3.3878 GHz at slow_hot. The same deck with the block files included directly
in place of the corner's netlist read 4.1977 GHz at typ (ngspice alone, build/try).

**Cause.** The corner's netlist keeps ring_tap's `.if` and `.endif` lines but places every
device after them, so each ring_tap instance holds both dummies whatever iso and div say. Pair 2
then carried a copy of iso_buf's input besides out_buf, and the ring ran about 1.1 % slow at
typ and 1.3 % at slow_hot. The divider would have been counted at about 1.087 times the ring's
top.

**Fix.** The deck loads pair 2 with a cml_div2 in place of the follower dummy, fed from
bias_cgm's ib6 (the pump's output) with its outputs into 10 fF. Pair 3 keeps
`ring_tap iso=1 div=1`, which the netlist gives correctly. The top then reads 4.2026 GHz at typ
(0.1 % above the directly included dummy, whose follower is a little heavier) and 3.4317 GHz
at slow_hot (build/dv_typ and build/dv_slow_hot, the commands above, 2026-12-25).

**Open.** Every deck that places ring_tap with iso=0 or div=0 through the corner's netlist
carries the same extra dummy, among them spice/tusring.sp's pair 2 (the loop benches),
bench/ring.py and bench/model_ring_sub.sp. These were not changed here.
