# pfd, lvl_up: too many devices for the transistor loop's run time

**Seen** (2026-12-21): the whole transistor loop (about 900 kit MOS) ran at 2.4 s per ns of
transient at 6.25 ps steps; it must run about 1.3 us in under 30 minutes on one core, so the
device count had to fall about 2.5x. The pfd alone held 218 MOS (36 kit cells); lvl_up (8 MOS)
sits ten times in the loop.

**Cause**: the pfd matched its long and short lines gate for gate (three inverters each, four
lines), squared the RC edge, delayed the output by two dlygate4sd1 a side so a mutex near a tie
had settled, and had a separate reset delay cell, an and2 for en and a four-gate act latch.

**Fix** (spice/pfd.sp, 106 MOS):
- two dfrbpq_2 (32 MOS, Q only) instead of dfrbp_1 (34);
- the RC node (rppd about 1.7 kohm, cap_cmim 1.8u x 1.8u) feeds the mutex and the reset gate
  directly: no drivers, receivers or short-line copies (the flops' Q is the short copy);
- the mutex's grant is the pulse (one inv_2): it starts when the long line wins and ends when
  the reset falls, so no late copies and no output gates; the reset gate (a21oi_1, en through an
  inv_1) takes the two RC nodes, so the line is also the reset delay;
- act: a NOR latch (nor3_1, nor2_1) set by up or dn, cleared by act_clr.
pfd bench (signoff sim, 2026-12-21): dz_up/dn 75/77 ps typ, 100/103 slow_hot, 59/61 fast_cold;
act_ok 1, wrong_pulses 0, en_hold_ok 1 at all three.

**Cost**: ur ramps slowly into the mutex, so near a tie the grant settles late and the reset cuts
it short: the threshold is graded (up peak 0.05 to 1.0 V over about 25 ps of error at typ,
40 ps slow_hot, 12 ps fast_cold; scratch sweep at 5 ps steps, monotonic, no wrong sign). And DZ
is set by the RC and the gates together: 1.7x over the corners, slow_hot 3 ps over 100.
Squaring ur with two inverters gave a sharp threshold but added about 30 ps of unmatched gate
delay (DZ over 105 ps at typ); matching it on the short line too costs 8 more MOS (about 122).
Tried and dropped: a pulse-width discriminator (up = long qu & !qd, no mutex, 98 to 104 MOS):
the output gate needs 50 to 60 ps of pulse to lift 10 fF, so DZ was about 85, 115 and 158 ps
(fast_cold, typ, slow_hot; scratch sweep, 10 ps steps), gates almost alone.

**lvl_up** (6 MOS, was 8): the lv input inverter went; the second pull-down NMOS has its gate at
dvdd and its source at a, so it conducts only while a is low. Scratch deck (a from an inv_1,
y into 20 fF): the same delays as the 8-MOS cell to 10 ps (y falls 1.14, 1.76, 0.76 ns after
a at typ, slow_hot, fast_cold; rises 0.45, 0.68, 0.30 ns), full levels, no static vdd current.
