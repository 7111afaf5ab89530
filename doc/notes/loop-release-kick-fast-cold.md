# Loop: the release kick at fast_cold reached 1.001 mV

**Seen** (CI run of d758719, `.ci/run` on a clean clone, 2026-12-25): release_kick 0.530 /
0.316 / 1.001 mV (typ / slow_hot / fast_cold) against 1, where the CI run of 7b27b7c had read
0.457 / 0.289 / 0.554. Every other loop row was met at every corner. In the fast_cold
transistor run (preset band 8, gm code 1, vctrl held at 0.4876 V) vctrl fell about 0.8 mV
between 0.5 and 1.0 ns after the release, before the first reference edge at 2.1 ns, and the
first pulses then held it about 0.5 mV below its value at the release. Over each later reference
cycle it moved within about 1 mV. At typ the release itself moved vctrl by less than 0.05 mV, and
the 0.53 mV there is the first cycle's ripple.

**Cause** (one run each way, not yet a fix): between the two CI runs the loop filter gained
C1's own preset switch (10u NMOS, 40u PMOS half, against the preset gate's 1u/4u), the ring's
fixed capacitance went from 16 to 10 fF (so fast_cold's N = 32 moved from band 7 to band 8 and
a lower vctrl), and the bank's bits were trimmed. The same loop bench at fast_cold on a copy
with spice/loop_filter.sp of 5945cd2 (`signoff sim signoff/tusring.toml loop --corner
fast_cold`, 2026-12-25, /tmp/exp) read a kick of 0.812 mV: vctrl dipped 0.65 mV at 0.75 ns
and came back to within 0.1 mV by 1 ns, where with C1's switch it stayed about 0.5 mV low. So
most of the rise is C1's switch releasing its channel charge, which C1 and R1 hand on to vctrl.
The preset bench alone had read the same kick with either filter (−0.825 and −0.828 mV); why
it did not separate them is not known yet.

**Fix**: none yet. The row stands unmet in the CI run of d758719, not in `signoff/pending`, and
must be mended first: C1's switch with half-size dummies clocked the other way, or a smaller
switch with the preset still settling C1 within its 1 µs, then the loop at every corner.
