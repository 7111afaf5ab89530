# Loop: the release kick at fast_cold reached 1.001 mV

**Seen** (CI run of d758719, `.ci/run` on a clean clone, 2026-12-25): release_kick 0.530 /
0.316 / 1.001 mV (typ / slow_hot / fast_cold) against 1, where the CI run of 7b27b7c had read
0.457 / 0.289 / 0.554. Every other loop row was met at every corner. In the fast_cold
transistor run (preset band 8, gm code 1, vctrl held at 0.4876 V) vctrl fell about 0.8 mV
between 0.5 and 1.0 ns after the release, before the first reference edge at 2.1 ns, and the
first pulses then held it about 0.5 mV below its value at the release. Over each later reference
cycle it moved within about 1 mV. At typ the release itself moved vctrl by less than 0.05 mV, and
the 0.53 mV there is the first cycle's ripple.

**Cause.** The vctrl preset switch (1u NMOS, 4u PMOS from pm to vctrl). In the loop bench the
hold keeps vctrl and C1's node at the lock point while preset is high, and lets go as the
shifted preset (presh) passes 0.9 vdd. At fast_cold the lock point (0.4876 V) stands 49 mV
above the preset level pm (0.439 V). presh then takes about 0.5 ns to fall from 0.9 vdd to
where the NMOS halves turn off, and through that time the vctrl switch pulled C2 toward pm and
dumped its channel charge there. A short deck of bias_cgm, the preset's lvl_up and the loop
filter with the bench's hold (80 ns at 5 ps steps, /tmp/kick, 2026-12-25) read this 5 ns
excursion of vctrl at the release.

| Filter                                  | typ      | slow_hot | fast_cold |
|-----------------------------------------|----------|----------|-----------|
| as in the CI run of d758719             | 0.394 mV | 0.311 mV | 0.855 mV  |
| local preset buffers, both switches     | 0.986 mV | 0.688 mV | 0.562 mV  |
| no vctrl switch (C1's switch only)      | 0.020 mV | 0.061 mV | 0.175 mV  |

Faster edges from buffers inside the filter made it worse, because the buffers delay the
switches' turn-off after presh, which releases the hold. The preset bench had read the same
excursion with either filter (-0.825 and -0.828 mV at fast_cold) because both held the vctrl
switch.

**Fix.** The vctrl switch is removed. C1's own switch presets n1, and vctrl follows it through
R1 (R1 C2 about 11 ns). The preset bench (2026-12-25, build/pre_CORNER) reads a release
excursion of -0.017 / -0.011 / -0.031 mV (typ / slow_hot / fast_cold, was -0.591 / -0.425 /
-0.828) and settles 526.5 / 729.3 / 417.6 ns after switch-on (margin 473.5 / 270.7 / 582.4 ns
to the release).
