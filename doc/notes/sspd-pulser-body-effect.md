# sspd: degenerated PMOS pair gave half the expected gm

**Seen** (exploration t_pul, typ): a PMOS pair with 10 kohm between its sources gave 72 uA/V
where 2/R = 200 uA/V; s1 - s2 was only 0.69 of hp - hn.

**Cause.** Two terms: the hv PMOS at 25 uA sits in strong inversion (gm ~110 uA/V, 2/gm about
18 kohm, larger than R), and with the bulk at vdd the body effect divides the source's
following by n ~ 1.4.

**Fix.** Flipped voltage followers: each input PMOS runs at a fixed 20 uA with its own n-well on
its source (no body effect), and a feedback PMOS supplies whatever R_deg draws, so the current in
R_deg is (hp - hn)/R_deg with no 1/gm in it (s1 - s2 = 0.97 of hp - hn). gm = 2/R_deg, set by
rppd like R1 of the loop filter.
