# sspd: iso_buf has no room for an input follower ahead of a cascoded pair

**Seen** (hand count, typ and corners): with the ring's common mode at vdd - 0.2 V, an HBT
follower at the input puts the pair's bases at about 0.75 V and its emitters below ground; a
pair fed straight from the ring (bases at 1.6 V) needs its collectors at 1.3 V or more, which
an NPN cascode (base at most vdd) cannot give, and an NMOS cascode with its gate at vdd sits
near 0.7 V (body effect).

**Cause.** Three stacked HBT junctions plus a load drop do not fit in 1.71 to 1.89 V when the
input sits 0.2 V below vdd.

**Fix.** The input is AC-coupled (19 fF cap_cmim, 21 kohm bias from vb = VBE + 0.35 V), so the
pair's bases sit near 1.15 V at every corner; NMOS common-gate cascodes (gate at vdd) keep the
load swing off the pair's Cbc; the HBT followers sit at the output, where they also drive the
hold capacitors and shift the level down to ~0.35 V for the NMOS sampling switches. Reverse
isolation (sspd bench, typ, 2026-12-21): 93 dB; input capacitance 8.3 fF a side.
