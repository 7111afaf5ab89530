# sspd: hold capacitors of 150 fF slew iso_buf's followers

**Seen** (exploration deck t_sh, typ): with the followers at 150 uA and ~75 fF of hold cap the
hold nodes already lagged on falling edges, and the held common mode moved with the phase
(0.36 to 0.48 V); 150 fF would double the slope the followers must sink.

**Cause.** An emitter follower sinks only its bias current: 150 uA into ~90 fF is 1.7 V/ns, and
a 3.2 GHz sine of 0.1 V a side needs 2 V/ns.

**Fix.** Hold caps 74 fF (7 x 7 um cap_cmim), followers 200 uA (2.2 V/ns into ~90 fF), tail 300 uA
with 800 ohm loads (same 0.24 V limited step). kT/C at 74 fF is 0.24 mV rms, 2 mrad of the held
slope (0.12 V/rad): smaller than any other phase-noise term of the detector.
