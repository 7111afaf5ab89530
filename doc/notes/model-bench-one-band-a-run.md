# Model bench: eight rings in one deck

**Seen**: the model bench's static band runs, eight bands of the ring in one deck at vctrl
1.5 V (two decks), took 55.4 and 57.1 s at typ (`signoff sim signoff/tusring.toml model
--corner typ`, commit 3314411, 2026-12-24, two ngspice runs at once, load average 8 to 12 of
8 cores from other runs). The bench took 11.26 CPU minutes and 6.31 minutes wall.

**Cause**: the eight rings run free of each other, but in one deck every time step solves all
eight, and every Newton iteration that one ring needs the other seven take too. A copy of the
deck for bands 0 to 7 at typ took 46.5 s of CPU, the same deck with band 0 alone 3.3 s, and
band 0's period read 255.3733 and 255.3734 ps.

**Fix**: bench/model_bands.sp holds one band, and bench/model_blocks.py runs it for each of
the 16 bands (`ring_band`), after the two ramp runs. The printed run times `run_s_ring_bands_0`
and `run_s_ring_bands_8` give way to `run_s_ring_band_0` to `run_s_ring_band_15`. The loop
bench, which fits the model through the same measure(), takes the same runs one at a time.

**Results** at typ, the same command after this change (2026-12-24): the 16 runs took 48.2 s
in all against 112.5 s for the two decks, and the bench 9.26 CPU minutes and 4.74 minutes wall
(the unchanged model runs also ran faster, 2.76 against 3.83 minutes, on a lighter machine).
Every figure read the same as before (lock_us 1.0193, search_misses 0, bw_mhz 3.850 to 5.965,
peaking_db 1.323 to 1.728, jitter_ps 3.290 to 3.452, flag_us 3.16, false_flags 0,
ring_fit_ps 1.230) except start_short_ppm_n28 and start_short_ppm_n32 of the runs from the lock
point that do not lock within 0.6 us, -146.361 and -54.472 before, -146.441 and -54.449 after.

**Open**: the bench still takes 9 to 11 CPU minutes at typ, most of it in the model runs behind
d_cosim (searches, monitor) and the noise measurement, and about 10 minutes a corner wall in one
process, so it keeps two ngspice runs at once.
