# ring: pair size and the linear prediction

**Seen** (exploration, typ, band 8, vctrl 0.9 V): with an Nx=2 pair the transient ran 9.2%
above sqrt(3) x f3dB from the stage's AC run (limit 10%); 10.7% in band 0.

**Cause.** The next stage's base-collector capacitance appears at the node multiplied by the
small-signal gain (Miller) in the AC run, but by much less while the pairs are driven hard in
the oscillation; the error was largest in band 0, where the fixed capacitances weigh most.

**Fix.** Nx=1 pair (half the Cbc; 1 mA peak still below ikf of 2.25 mA), RE retuned for A0.
Error fell to 4 to 6%, and to about 4% once the bank switch was fixed (ring-bank-switch.md).
