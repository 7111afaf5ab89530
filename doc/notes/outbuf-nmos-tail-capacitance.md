# out_buf: NMOS tails pumped current into the first stage

**Seen** (exploration deck, typ, 2026-12-21): with sg13_hv_nmos tails (5u/1u units, 200 um
for 0.8 mA, 550 um for 2.2 mA) and a 345 ohm first-stage load, the first stage swung 0.43 V
per side instead of 0.8 mA x 345 ohm = 0.28 V; its on transistor's base-collector junction
reached 0.46 V forward.

**Cause**: the pair's common-emitter node moves at twice the signal frequency (it follows the
higher base); the wide NMOS drain capacitance on that node turns the movement into a current
of the order of the tail current itself, which the pair steers into the loads.

**Fix**: npn13G2 tails (unit Nx=1 at 100 uA each, 100 mV of rppd emitter degeneration),
whose collector capacitance is a few fF; first-stage load 290 ohm. First-stage swing 0.26 V
per side (typ), base-collector forward bias at most about 0.3 V in either stage.
