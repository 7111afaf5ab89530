# sspd: idle output segments trickled current after the pulse

**Seen** (t_pul, typ, reltol 1e-4): 0.2 to 0.5 uA flowed into iout for nanoseconds after each
pulse, decaying slowly (about 2 fC a cycle outside Tp).

**Cause.** With only a series switch at the source, an idle segment's source floats and keeps
conducting below threshold until it has charged up to its gate minus Vth.

**Fix.** Each segment's source is clamped outside the pulse, NMOS to vcn = 0.6 V and PMOS to
vcp = 1.2 V (a vdd divider with 96 fF bypass), so idle segments sit at Vgs ~ -0.2 V. Charge per
cycle outside the pulse at zero input (sspd bench, 2026-12-21): 0.013 fC typ, 0.082 fC
slow_hot, 0.002 fC fast_cold.
