# ring: ideal capacitors stood in for the dummy taps (review of the first cut, F10)

**Seen** (review of the first cut, F10): spice/tusring.sp loaded ring node pairs 2 and 3 with
ideal capacitors (8 and 16 fF a side) in place of the taps on pair 1 (iso_buf: a cap_cmim into
an npn13G2 pair's base; cml_div2: a follower's base). Those inputs are nonlinear and move with
corner, so the pairs loaded unequally, and extraction and LVS would not see the dummies.

**Fix** (2026-12-23): spice/ring_tap.sp repeats each tap's input devices at the tap's sizes
and bias points (iso_buf's 19 fF coupler, 21 kohm bias from a VBE + 0.35 V reference, an npn
pair at a tenth of its current, collectors near its level; cml_div2's follower with an 8 fF
emitter load standing for its coupler and clock base, at a third of its current). Pair 2 takes
the follower dummy (iso=0), pair 3 both; out_buf's input still stands for iso_buf's on pair 2.
About 0.29 mW for the two dummies (pair 3: 50 + 60 uA, pair 2: 60 uA at vdd).
The ring bench now loads its ring as spice/tusring.sp does (iso_buf, cml_div2, out_buf and
the dummies) and each node of its broken-out chain with pair 3's dummies.

**Measured** (ring bench, `signoff sim signoff/tusring.toml ring --corner C`, 2026-12-23, with
iso_buf, cml_div2, out_buf and ring_tap among its cells): node_phase 119.47 to 120.43 deg at
typ, 119.41 to 120.56 at slow_hot and 119.59 to 120.28 at fast_cold (row node_phase, 115 to
125).
