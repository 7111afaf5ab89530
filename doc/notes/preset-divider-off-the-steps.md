# Preset: a divider of vdd missed the varactor's steps over the corners

**Seen** (model bench, `signoff sim signoff/tusring.toml model --corner C`, 2026-12-23, the
sliced varactor with loop_filter's preset divider moved to 0.29 vdd): at fast_cold three of the
five N = 32 searches ran vctrl to 1.6 to 1.7 V and never locked (the band found at the preset
tops out below N fref); at typ and slow_hot the searches locked, but at 0.77 to 0.90 of the
band's span in six and four of fifteen (row band_search). The tuning bench's curves (ideal
300 uA bias, same date) put the middle of each band's span at vctrl 0.48 V at typ, 0.59 V at
slow_hot and 0.41 V at fast_cold, while 0.29 vdd is 0.52 / 0.50 / 0.55 V: the two move
opposite ways.

**Cause.** The slices step where vctrl is about one slice threshold below their ladder taps, and
the taps are the ring's bias current through rppd. Over the corners both the threshold and the
taps move (with bias_cgm's current the middle tap is 1.07 / 1.17 / 0.99 V at typ / slow_hot /
fast_cold against 1.07 / 1.23 / 0.93 V with an ideal 300 uA: an operating point of ring_vco at
vctrl 0.5 V, 2026-12-23); vdd moves +-5 % the other way. A band step is about 0.45 of a band's
span at typ (span_steps_min 2.2, tuning bench), so the nearest band leaves the lock point up
to 0.23 of the span from the preset's place: the central half holds it only with the preset
within about 0.03 of the span's middle (about 10 mV at typ).

**Fix** (spice/loop_filter.sp): the preset level comes from a replica of the varactor: a copy of
a stage's ladder, mirrored from the ring's bias node (a new port, ibr), and an sg13_hv_nmos
follower of the slices' kind (L = 3 um, body at vss) from its top tap, so the level follows the
taps and the slices' threshold. Operating point with bias_cgm and ring_vco (2026-12-23):
0.478 / 0.584 / 0.411 V at typ / slow_hot / fast_cold, against the steps' middle estimated at
0.48 / 0.54 / 0.45 V with bias_cgm's current (the tuning bench's middles moved by about 0.7 of
the taps' shift). The follower tracks the corners about 1.4 times as much as the middle does;
its width sets the level (40 um: 0.41 / 0.50 / 0.35 V). The model bench's searches with that
preset alone (2026-12-23) put the middle at about 0.48 / 0.555 / 0.44 V and read the preset at
0.490 / 0.609 / 0.419 V: typ 0 of 5 misses, slow_hot high in the band. So pm now takes two
thirds of the follower (through 9.5 kohm) and one third of a divider of vdd (0.24 vdd, 20 kohm):
0.471 / 0.538 / 0.433 V at the same operating point, with a source resistance of about 7 kohm
both ways. The benches that hold loop_filter feed its ibr the same
way (bench/model_cp.sp from bias_cgm; the tuning and sspd benches from the ideal 300 uA their
rings take), and the model bench's ring now runs on bias_cgm's current with the real dummy taps
(bench/model_ring_sub.sp), as in the IP.

**Met on the way**: in bench/model_cp.sp the preset's dc sweep, run after the transient, took
the transient's end as its first guess and found bias_cgm at 2 mA an output (preset read
0.71 V at typ); the sweep now runs first, and gives the operating point's level.

**Still open**: with a band step near half a band's span, the central half is hit only with the
preset within about 0.03 of the span's middle at every corner; a finer band step (more bank
bits) or a wider varactor span is the fix at the root (row band_search).
