# sspd: ramp reset onto a resistor-fed level

**Seen** (t_pul, typ): the ramp never reset; it sat at vdd.

**Cause.** The ramp was reset onto vst = Vgs - I*R, a node fed by 10 uA through 60 kohm; the
ramp's own 40 uA source, shorted onto vst by the reset switch, pulled it up.

**Fix.** The ramp resets to vss, and its current is Vgs/R_r (a follower holds one Vgs across
an rppd), so the time to reach one Vgs is C_r*R_r whatever the threshold.
