# Noise: the source deck's operating point went singular at slow_hot

**Seen** (python3 bench/noise_ring.py 0 0.7085 3.2e9 at slow_hot, 2026-12-23, one netlist for
the three corners): at every bias point the .noise deck's operating point printed "singular
matrix: check node q.xdv.xqfn.qnpn13g2#baseBI" (cml_div2's output followers) before gmin
stepping found it; bench/spicerun.py rightly fails on that line. Typical had run clean.

**Cause**: the frozen ring holds cml_div2's clock inputs at one bias point's voltages, so its
latch sits static in hold with its positive feedback, a DC state the divider never has in
the ring's run; at 125 C its operating point is ill-conditioned.

**Fix**: bench/noise_src.sp leaves cml_div2 out. With the ring nodes held, a tap adds only its
own noise into the nodes; cml_div2's is its input followers' base noise, about 1 uA of shot
noise, near 0.3% of a ring node's current noise. The impulse-sensitivity run keeps it (its
load shapes Gamma). iso_buf and out_buf stay in the source deck.
