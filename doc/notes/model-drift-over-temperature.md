# Model: the ring drifts 10 to 16 % over temperature, several times what a lock holds

**Seen** (`signoff sim signoff/tusring.toml model --corner C --out build/dr1_C`, commit
65fe06a, 2026-12-25): at every corner and N the ring's own drift from -40 to 125 °C at its lock
point is about three to five times the drift the loop holds from either end of its lock window.
The figures (% of N fref) are given in the following table. The drift held is the least of the
N's four runs, ramped at 0.5 %/us. The ring drift is the change of the ring's frequency at the
lock code and vctrl, with its taps and bias_cgm, from -40 to 125 °C.

| Corner    | N  | Drift held | Ring drift | Margin |
|-----------|----|------------|------------|--------|
| typ       | 24 | 2.63       | -12.121    | -9.50  |
| typ       | 28 | 3.38       | -13.895    | -10.52 |
| typ       | 32 | 3.91       | -16.257    | -12.35 |
| slow_hot  | 24 | 3.89       | -11.218    | -7.33  |
| slow_hot  | 28 | 4.62       | -14.122    | -9.51  |
| slow_hot  | 32 | 5.00       | -14.898    | -9.90  |
| fast_cold | 24 | 2.28       | -10.520    | -8.24  |
| fast_cold | 28 | 2.69       | -11.828    | -9.14  |
| fast_cold | 32 | 3.07       | -13.061    | -9.99  |

Every run that lost lock first was at the window's high end ramped down, where vctrl runs onto
the varactor's flat top (0.59 to 0.80 V at the loss). At slow_hot, N = 32, no run lost lock, so
5.00 is the ramp's extent. A loop locked cold and then heated sees the ring slow down, which is
that direction.

**Cause**: the ring runs slower hot at a fixed vctrl, and its lock window covers little of
that. The same deck at vctrl 1.5 V, where the varactor is flat (N = 24's code 19 with the typ
header, two 14 ns runs of ngspice, build/scr/rt, 2026-12-25), moved from 2.563 to 2.429 GHz
(-5.2 %), against -12.1 % at the lock vctrl of 0.487 V. More than half of the drift therefore
comes from the varactor's C-V curve moving along vctrl with temperature, and the rest from the
ring's loads, bias and HBTs. A code's lock window is ±0.82 to ±1.58 % wide and its whole span
from 0.3 to 1.5 V is 7.3 to 17.4 % (model fit, the same runs), so the drift is about as large
as a whole code.

The drift held depends on the ramp. On copies of build/dr1_typ's drift deck at N = 24, the high
end ramped down (build/scr/b), ramps of 0.25 and 0.125 %/us held 3.19 and 3.29 % against 2.63 %
at 0.5 %/us, so a slow drift is held somewhat further than the table shows. That does not close
a gap of 7 to 12 %.

**Fix**: none in this change, which adds the measurement. A wider varactor span on the slow
codes is not expected to be enough, because the drift is as large as a code's whole span (at
fast_cold N = 24 sits in code 31, whose span is 7.3 %, against 10.5 % of drift). A re-centring
step in the logic is expected to work. While locked, it moves the code by a half step whenever
vctrl nears its window's edge, and the bank covers the drift (1.86 to 4.16 GHz at typ). The
logic has no view of vctrl today, so the step needs a vctrl window detector beside it. A
smaller drift at its source, from a varactor bias that follows the MOS threshold, would reduce
the number of steps taken over the range.

**On the threshold-replica varactor** (model bench, `signoff sim signoff/tusring.toml model
--corner typ --out build/m4_typ`, 2026-12-25): the ring's drift from -40 to 125 C at the lock
points fell to -5.73 / -6.44 / -7.28 % (N = 24 / 28 / 32), and the lock holds 3.38 / 4.06 /
4.76 %, so the margin is -2.35 / -2.38 / -2.52 %. A small-signal C-V run of one stage at tt
from -40 to 125 C (hand deck, 2026-12-25) moved the middle of the slices' steps by only -6 mV,
so what is left is the ring's own drift (rppd loads at +170 ppm/K, the HBTs' junctions) and no
longer the varactor's.

**Tried**: a varactor bias whose steps move down as the ring slows. The ladder's copy run at
twice the density of the tail's mirror diode (200 uA through XQL, the PMOS mirror 4:1 down to
the ladder's 50 uA) makes the taps' I·R fall with temperature. On the ring at N = 24's and
N = 32's typ lock points (model_ring_temp.sp on the cells of build/m4_typ, hand runs at -40,
27 and 125 C, 2026-12-25) the drift went from -5.70 / -7.27 % to -4.16 / -5.27 %, at 0.6 mW
more for the three copies and with the taps' spacing not yet trimmed back. Cancelling the
whole drift this way needs a copy at about four times the density, near 2 mW. Not adopted;
the re-centring step stays the remedy to build.
