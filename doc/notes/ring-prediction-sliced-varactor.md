# Ring: the one-pole prediction falls short with the sliced varactor

**Seen** (ring bench, `signoff sim signoff/tusring.toml ring --corner C`, 2026-12-23, the
sliced varactor with its real dummy taps): predict_err_pct 9.32 to 10.21 % at typ, 8.50 to
9.75 % at slow_hot and 8.94 to 10.33 % at fast_cold against a limit of 10. The prediction was
sqrt(3) f3dB, and the ring ran faster than it at every point (typ: 2.41 to 3.23 GHz against
2.19 to 2.90 GHz). With the first cut's two-device varactor the same formula was 2.8 to 4.3 %
off.

**Cause.** Each slice hangs on the node through its 45 fF coupling capacitor, whose far end is
held at AC ground by the slice's 68 kohm bias resistor. Above about 100 MHz that resistor shows
at the node as a loss of about 10 uS a slice, and the slice's own loss adds about 7 uS more by
2.5 GHz. Six slices come to 3 to 5 % of the load's conductance between 1 and 2.5 GHz, which A0
(read at 1 MHz) does not see. With an extra loss d the stage's 3 dB point reads low by about d
and its 60 degree point high by about d, so sqrt(3) f3dB falls about 2d short of the ring's
phase condition (6 to 7 % at typ). An AC run of one slice at typ (vctrl 0.48 V, gate tap 1.03 V,
node at 1.55 V) gave these admittances at the node.

| frequency | C, fF | G, uS | slice alone (gate driven) C, fF | slice alone G, uS |
|---|---|---|---|---|
| 1 MHz | 46.2 | 0.01 | 3.33 | 0.00 |
| 100 MHz | 9.77 | 8.79 | 3.33 | 0.02 |
| 316 MHz | 5.02 | 10.1 | 3.33 | 0.15 |
| 1 GHz | 4.46 | 11.3 | 3.31 | 1.50 |
| 2.5 GHz | 4.32 | 17.6 | 3.20 | 9.00 |

To find which change of the circuit repairs moved the prediction, the bench's six decks at typ
(band and vctrl as in its own run) were run by hand with one change each. The ratio column is
the stage's 60 degree point over sqrt(3) f3dB, which is 1 for a single-pole stage.

| case | one-pole error, % | phase-condition error, % | ratio |
|---|---|---|---|
| as built | -9.32 to -10.21 | -3.73 to -3.83 | 1.061 to 1.072 |
| dummy taps removed (ring pairs 2 and 3, the chain) | -6.91 to -7.81 | -2.69 to -3.16 | 1.040 to 1.054 |
| every tap removed (also iso_buf, cml_div2, out_buf) | -8.88 to -10.38 | -5.16 to -5.54 | 1.040 to 1.054 |
| tail reference removed (XRF shorted, no XCT) | -9.47 to -10.36 | -3.93 to -4.04 | 1.061 to 1.072 |
| first cut's varactor in place of the slices | -3.89 to -3.96 | -4.84 to -5.09 | 0.988 to 0.990 |
| no varactor | -3.25 to -3.93 | -5.02 to -5.37 | 0.978 to 0.989 |

The slices cause the shortfall. The tail reference does not move it. Removing only the dummy
taps helped because the ring then carried its real taps while the chain carried nothing. With
every tap removed from both, the error is back at 9 to 10 %. The dummies raise the ratio by
about 0.02 through the same kind of branch (iso_buf's 19 fF coupler behind 21 kohm). A run
with the slices' bias resistors set to 1 Tohm was not usable, because the gates then no longer
followed their taps and vctrl stopped moving f3dB.

**Fix** (bench/ring.py): the prediction is now the frequency at which the loaded stage lags
60 degrees past inversion, read from the same AC run. That is the three-stage ring's phase
condition and reads the stage as it is at the ring's frequency. sqrt(3) f3dB is still printed
(f_onepole_ghz). The ring runs 2 to 5 % above the phase condition at every corner, and about
5 % above it with no varactor at all. That part is the large swing. The broken-out chain of
the typ run's fits 0 and 4 (N = 24 and 32 at the preset vctrl) was driven by a sine at the
ring's frequency, by hand, and the fundamental's lag read at each stage. The table below holds
what each drive gave.

| drive | fit 0, 2.441 GHz | fit 4, 3.226 GHz |
|---|---|---|
| AC run, at f_tran | 60.9 deg | 60.9 deg |
| sine of 2 mV | 60.9 deg (all three stages) | 60.9 to 61.0 deg |
| sine of the ring's amplitude (0.257 V) | 59.4 to 60.5 deg | 59.4 to 60.3 deg |

The stages that take the previous stage's output lag 59.4 to 59.6 deg. Near 60 deg the AC lag
moves only about 0.23 deg per percent of frequency, so the 1 to 1.5 deg that the swing takes
off puts the ring about 4 % above the small-signal phase condition. The limit of 10 % was not changed and no constant was fitted.

**Measured** (`signoff sim signoff/tusring.toml ring --corner C -j 1` on a copy of the project
whose tuning bench ran one ngspice at a time, 2026-12-23). The table below holds the six fits'
range at each corner.

| corner | predict_err_pct | f_pred, GHz | f_tran, GHz | one-pole error, % | phase_deg |
|---|---|---|---|---|---|
| typ | 3.73 to 3.83 | 2.323 to 3.103 | 2.415 to 3.226 | 9.32 to 10.21 | 119.47 to 120.43 |
| slow_hot | 1.86 to 2.09 | 2.338 to 3.115 | 2.383 to 3.178 | 8.50 to 9.75 | 119.41 to 120.56 |
| fast_cold | 5.01 to 5.10 | 2.303 to 3.116 | 2.426 to 3.282 | 8.94 to 10.33 | 119.59 to 120.28 |
