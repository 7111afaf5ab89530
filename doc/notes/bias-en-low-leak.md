# bias_cgm: 25 uA drawn with en low

**Seen** (exploration deck, typ and fast_cold, 2026-12-21): after en fell, the outputs were off
but the cell still drew 23 uA (typ) and 32 uA (fast_cold) from vdd.

**Cause**: en low pulls the sum-diode gate pgs to vdd through Pe2, but c3 (the follower M5's
gate) floats on its 150 fF compensation capacitor and only decays through Q3. M5 stays on, and
current flows vdd - Pe2 - M5 - R2 with x at 0.49 V.

**Fix**: a small inverter makes enb, and XNe1 (gate enb) pulls c3 to vss while en is low. Supply
current with en low: 12 nA at typ (exploration deck); in the bias bench `bias_off_uw` =
0.0001 (typ, fast_cold) and 0.025 (slow_hot), `ib_off_na` = 0.016 / 0.004 / 10.7.
