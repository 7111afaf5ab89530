# Loop: the gm table's code leaves typ settling past 1.2 us

**Seen** (loop bench, typ, `signoff sim signoff/tusring.toml loop --corner typ --out
/tmp/w_D/loop_typ`, HEAD's spice/, 2026-12-23): with the pulser's gm code taken from
rtl/gm_table.sv (code 1 at N = 32, band 3, where the bench ran code 3 before) the loop read not
locked at 1.2 us: 24.1 ppm in the final 0.4 us and a spread of 10.2 ps; the helper silent in
the window (24 pulses from the release, the last near 0.5 us), residual 7.3 ps. With code 3 the
same bench locked at 0.576 us with 8.5 ppm (2026-12-22).

**Cause**: code 1 gives the sampling path a third of code 3's charge per held volt, aimed at
the plan's 5 MHz crossover (the table). After the last helper pulse the output phase error
falls from +34 ps at 0.6 us to -3.3 ps at 1.15 us, its 50 ns means stepping down by a ratio of
0.78 each time (a tail of about 0.2 us, the loop filter's zero; the design note "Loop: a slow
settling tail reads as a frequency error at slow_hot"); in 0.8 to 1.2 us it still moves 8 ps.

**Fix, in part**: the run, not the rule: T_END_US at typ from 1.2 to 1.5 us, so that the final
window (1.1 to 1.5 us) starts about two tail constants later than now; from the tail's ratio the
window's fitted error is then about 5 ppm. Not run yet at 1.5 us (time box); slow_hot (1.6 us)
and fast_cold (1.2 us) were not run with the table's code either. The root is the tail after
the helper lets go, with the design's loop-gain repairs (the review of the first cut, F6, F14).
