# Model: helper and sampler in a limit cycle after some searches

**Seen** (`signoff sim signoff/tusring.toml model --corner typ --out build/model_typ`,
2026-12-22, with a gm table from typ figures alone): 2 of 15 searches from reset (N = 28 at
process factor 1.019, N = 32 at 1.021) end on a band that holds the target in its central half,
but the loop slips 40 to 72 periods in the final microsecond: helper pulses throw the phase past
the sampler's range and back. Lock from the preset band holds at every N (0.71 to 1.29 us).
With the gm table from the three corners (`signoff sim signoff/tusring.toml model --corner C
--out build/model_r1_C`, 2026-12-22) every typ search locks; at fast_cold the lock from the
preset band at N = 32 slips 22 periods in the final microsecond (-12 ppm), 5 of 15 searches
(N = 28 at 1.007 and 1.015, N = 32 at 0.991, 1.000 and 1.017) slip 19 to 46 periods, and in the
monitor run the logic's lock pin never rises (flag_us and false_flags not measured).

**Cause** (from the bench's block figures): fll_cp delivers 136 uA up and 97 uA down at vctrl
0.8 V (typ; 126 and 107 uA at slow_hot), with a stretch of 0.36 to 0.48 ns, against the 75 uA
and 0.2 ns of its own header: one pulse at the dead zone's edge (75 ps) carries about 59 fC,
about 29 mV on C2 and, at 1.4 GHz/V, a phase step of some 0.5 cycle, against the rule of the
design note "Loop: the helper and the sampler in a limit cycle" (one pulse at the dead zone's edge
must move the phase by less than the dead zone). The gm table's codes (1 or 2 at the steep
K_vco, for 5 MHz) leave the sampler at 6 to 12 fC a cycle, far below one helper pulse.

**Fix**: none in the model, which shows it with the measured pump. The pump's current and
stretch were then reworked in fll_cp (design note "fll_cp: one short pulse carried 65 fC, not
the 20 fC the helper's dead zone allows").
