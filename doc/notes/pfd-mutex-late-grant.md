# pfd: a late mutex grant ate the output pulse; act missed narrow pulses

**Seen** (pfd bench and a pulse-width sweep, all corners, 2026-12-21):
1. With up = grant & !(long qd) through an and3_2, the dead zone came out at about 120 ps at typ
   with the lines differing by D = 66 ps: the pulse lost the mutex's delay (about 0.12 ns,
   more near a tie) and the and3_2's slow rise (0.14 ns against 0.09 ns fall). An and4_2 on
   delayed copies passed nothing below 110 ps. With one delay cell and nand2 / nor2_2 outputs
   it was 72 to 76 ps, still with runts near the threshold.
2. At fast_cold act_ok = 0: pulses that crossed 0.6 V but were only about 40 ps wide did not
   flip the NOR latch (nor3 plus nor2) that up and dn set.
3. With act set from the granted pulse start instead, act was set in cycles 2 to 3 ps below
   the threshold that gave no pulse: the mutex stayed metastable for about 0.15 ns and granted
   after the pulse's end edge had passed.

**Cause**: the pulse's start waited for the mutex, its end did not; the x1 NAND2 mutex near a
tie takes longer than one delay cell to settle.

**Fix**: the output is taken from copies of the long lines delayed once more by two
dlygate4sd1 cells (about 0.3 ns), start and end alike (nand2 / nand2 / nor2_2), so a grant
a few ps from a tie is settled before the start edge; act is a NAND latch set from the
internal start signals (ua, da), which stay low for hundreds of ps.
