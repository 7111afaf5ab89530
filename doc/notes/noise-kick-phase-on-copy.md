# Noise: the kick phases read on the copy's cycle

**Seen** (model bench, fast_cold, 2026-12-23, the sliced varactor and the replica preset; noise
band 8 at vctrl 0.511 V): the noise budget failed its linearity check, "the 0.5 fC kicks depart
6.6% from the 1 fC kicks' Gamma", so jitter_ps was not printed at fast_cold. Run again by hand
(bench/noise_ring.py's isf() in that run folder, the check switched off, 2026-12-23): with
0.5 and 0.25 fC kicks the departure was still 5.2 %, so the kick's size was not the cause. The
two late kicks (numbers 21 and 22) landed at phase 0.549 and 0.602 of the cycle, on the
steepest part of Gamma (about 2e14 rad/C a cycle), and a 0.5 fC kick at 0.549 read -9.99e12
rad/C where the 1 fC kick at 0.545 read -9.06e12.

**Cause.** Each kick's phase x was read from the unkicked copy's last crossing, but the kicked
ring runs ahead of or behind the copy by the phase the earlier kicks left (the sum of their
shifts, about 0.005 cycle by the end of the run). Where Gamma is steep that moves a kick's
Gamma by several percent of its peak, and most for the last kicks, which are the check's.

**Fix** (bench/noise_ring.py): x is read from the kicked ring's own last crossing before the
kick.
Run again by hand on the same folder with the fix (1 and 0.5 fC, 2026-12-23): the fit's largest
residual fell from 2.7 % to 1.7 % of the peak and the late kicks' departure from 6.6 % to 4.5 %
(the check's bound is 5 %): it passes, with little margin.

**Still open**: after the fix the 0.5 fC kick at 0.543 still reads -9.99e12 rad/C against
-9.06e12 for the 1 fC kick at 0.5425, a gap the size of a 0.005 cycle shift on that slope; its
cause (something in the late kicks other than their phase, or the kick's size) is not found.
