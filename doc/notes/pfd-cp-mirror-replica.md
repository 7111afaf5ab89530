# fll_cp: the up source gave 490 uA for lack of a replica switch

**Seen** (fll_cp exploration deck, typ, 2026-12-21): up current about 490 uA against 300 uA
planned; 292 uA from vdd with both inputs low, where 200 uA was planned.

**Cause**: the NMOS diode sat on a replica of the sink switch (its source about 0.13 V up),
but the x1 NMOS copy feeding the PMOS diode went straight to vss: about 0.13 V more gate drive,
about 190 uA instead of 100 uA, and the PMOS mirror multiplied it.

**Fix**: the copy got its own replica switch (XMPRR): up fell to about 270 uA DC at typ. The
source was then set to x3.75 the diode, since it runs at a lower Vsd than the diode: 288 uA DC
at typ, 231 uA slow_hot, 313 uA fast_cold (vctrl 0.9 V).

Later the NMOS side (diode, copy, sink, replica switches, sink switch) was doubled in width to
keep the ib pin within the plan's 0.8 to 1.1 V (it sat at 1.31 V at slow_hot): ib pin 0.93,
1.04, 0.84 V and up 290, 244, 314 uA DC at typ, slow_hot, fast_cold.
