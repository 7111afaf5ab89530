# iso_buf: output followers near the npn13G2 model's VCE limit (review of the first cut, F9)

**Seen** (review of the first cut, F9): iso_buf's followers XQF1/XQF2 reached VCE 1.585 V at
fast_cold (vdd 1.89 V, emitters at about 0.3 V); the kit's model holds VCE <= 1.6 V.

**Cause.** The followers' collectors sat on vdd while their emitters sit at the sampler's low
common mode: nearly the whole supply across them.

**Fix** (spice/iso_buf.sp, 2026-12-23): the two collectors share cf, fed from vdd through
XRCF (about 500 ohm of rppd) and held by XCCF (1 pF of cap_cmim, 0.5 ns with XRCF): 400 uA
drops 0.2 V (more with the base currents), so VCE falls to 1.20 V at fast_cold (bias bench op, 2026-12-23) while the followers' bases (about
1.1 to 1.3 V) stay below their collectors at every corner. The bias bench measures iso_buf
alone (ideal 100 uA, inputs at vdd - 0.25 V) and prints vce_max_v_iso_buf and iso_buf_mw.
Not run here: the sspd bench's isolation and settling with the change (another helper's).
