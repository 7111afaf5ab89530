# Tuning: the tuning bench's ring runs up to 5% faster than the ring inside the loop (open)

**Seen** (2026-12-22): the same band at the corner's preset vctrl, in the tuning bench's ring
(`signoff sim signoff/tusring.toml tuning --corner C`: ring_vco alone, an ideal 300 uA into ib,
10 fF on every node, 50 points a cycle) and in the whole loop deck with preset held (the loop
bench's band-pick runs, `signoff sim signoff/tusring.toml loop --corner C`: ib from bias_cgm,
the real taps, 25 points a cycle):

| corner | band | tuning bench | loop deck | loop against tuning |
|---|---|---|---|---|
| typ | 3 | 3.202 GHz | 3.137 GHz | -2.0% |
| slow_hot | 0 | 3.257 GHz | 3.108 GHz | -4.6% |
| fast_cold | 6 | 3.148 GHz | 3.165 GHz | +0.5% |

So the lock points differ: the tuning bench's band 3 holds 3.2 GHz at 0.798 V at typ, while the
loop locks at 0.842 V; at slow_hot 0.732 V against 0.866 V.

**Cause** (not yet separated): the loop deck's 25 points a cycle read about 0.4% slow at typ (the
loop bench deck's comment on its time step); the rest lies in what the tuning bench idealises, the ring's
tail current (bias_cgm's constant-swing current against an ideal 300 uA, which moves with
temperature) and the taps (iso_buf, cml_div2, out_buf and the dummies against 10 fF). The
spread over corners (-4.6% to +0.5%) points at the bias.

**Fix (not made).** The tuning bench's rows (range_low, range_high) judge the ring with an
ideal tail: at slow_hot its 3.40 GHz top would be about 3.24 GHz in the loop, 1% above the
3.2 GHz limit. The tuning bench should drive ib from bias_cgm and load the nodes with the real
taps (bias_cgm, iso_buf, cml_div2, out_buf among its cells), or the loop bench should measure
the top band at the fast end of vctrl in place.
