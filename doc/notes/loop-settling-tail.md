# Loop: a slow settling tail reads as a frequency error at slow_hot

**Seen** (loop bench with the lock rule of the review of the first cut, F1: final window the
last 0.4 us of the 1.2 us run, fitted frequency error at most 10 ppm; `signoff sim
signoff/tusring.toml loop --corner C --out build/loop_C`, 2026-12-22): slow_hot reads not
locked. Its output phase error stays within 10 ps of the window's mean from about 0.65 us, no
period slips and the helper is silent in the window, but the least-squares line through the
window's phase errors gives 15.7 ppm (the phase moves from +3.5 to -2.1 ps across the window).
Typ reads 8.5 ppm (locked, close to the limit), fast_cold 1.7 ppm.

**Cause** (from these three runs): the phase error is not drifting at a steady rate but
settling. Its means over successive 0.1 us from 0.8 us fall by a factor of about 0.6 a step at
every corner (slow_hot 2.76, 0.34, -1.13, -1.96 ps; typ 1.47, 0.21, -0.59, -1.09 ps), a tail
of time constant about 0.2 us, the order of the loop filter's zero (R1 C1 = 5.4 kOhm x 40 pF =
216 ns). Its size follows how far vctrl has to move from the preset to the lock point, and
how far the helper overshoots on the way: slow_hot 0.773 to 0.866 V after a peak of 0.961 V, typ
0.799 to 0.842 V (peak 0.881 V), fast_cold 0.831 to 0.852 V (peak 0.882 V). C1 takes up that
step through R1 long after the phase error is within 10 ps.

**Fix.** Not a change to the rule: a frequency error of 15.7 ppm over the final window means
the output is not yet within 10 ppm there, so the bench must run until the tail is gone. The loop
bench's run length is now set by corner: 1.2 us at typ and fast_cold, 1.6 us at slow_hot, whose
tail is the largest and whose deck simulates fastest (23.6 minutes for 1.2 us). With it slow_hot
reads locked: lock at 0.747 us, 2.87 ppm and 1.6 ps of spread in the final 0.4 us, no helper
pulse there, dz_margin_ps 44.13, 29.6 minutes (`signoff sim signoff/tusring.toml loop --corner
slow_hot`, 2026-12-22). Typ stays at 8.5 ppm in a 1.2 us run, within the rule but close to it.

**Still open (the design):** the tail itself. A preset closer to the lock point (the band
search's final step, or a preset level per band), less helper overshoot (the helper lets go at
the dead zone's edge with vctrl already past the lock point), or a loop filter whose zero
settles faster at the same damping would shorten it; they belong with the loop-gain repairs of
the review of the first cut (F6, F14).
