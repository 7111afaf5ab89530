# Model: from the lock point the loop still settles in 0.3 to 0.5 us

**Seen** (model bench runs `signoff sim signoff/tusring.toml model --corner C --out
build/model_new_C`, 2026-12-23): with vctrl and C1 held where the preset band runs at N fref
and divclk 0.7 ring period behind clk_d at the release (start_*), the helper fires 4 to 6
pump pulses in the first 50 to 160 ns, then the output's phase error decays from about 20 to
60 ps with a time constant near 0.2 us. No N at any corner passes the lock test over the first
0.6 us after the release (final window 0.4 us).

The start runs' figures (run length 5 us, end window 0.3 us) are listed below, with the lock
runs from the preset band and preset vctrl beside them.

| Corner | N | lock_us from preset | start_lock_us | start_short_ppm | start_err_t |
|---|---|---|---|---|---|
| typ | 24, 28, 32 | 0.651, 1.028, 0.968 | 0.489, 0.388, 0.348 | -70, -146, -54 | 0.687, 0.684, 0.708 |
| slow_hot | 24, 28, 32 | 0.775, 1.137, 1.047 | 0.485, 0.398, 0.431 | -242, -209, -481 (one slip) | 0.698, 0.692, 0.714 |
| fast_cold | 24, 28, 32 | 1.125, 0.871, 0.707 | 0.378, 0.310, 0.316 | -119, -83, -86 | 0.685, 0.684, 0.691 |

Every lock run and start run reads 0.000 ppm over its last 0.3 us (end_ppm_nN and
start_end_ppm_nN, printed to three decimals).

**Cause**: the helper lets go as soon as divclk is inside the pfd's dead zone (75 to 103 ps),
and what it leaves is taken up through the filter's integral path, whose slowest closed-loop
pole lies at 211 ns (model/loop_lin.py at the worst end of any lock window, 216 ns of R1 C1).

**Levers** (the same start, 3 us runs on the corner's fitted blocks, lock_us for N = 24, 28,
32; fll_cp's currents and R1, C1 scaled in the model only):

| Change | typ | slow_hot | fast_cold |
|---|---|---|---|
| none | 0.489, 0.389, 0.344 | 0.492, 0.398, 0.330 | 0.377, 0.305, 0.316 |
| helper current x 0.5 | 0.410, 0.409, 0.340 | 0.531, 0.436, 0.404 | 0.379, 0.294, 0.293 |
| helper current x 2 | 0.428, 0.470, 0.325 | 0.583, 0.447, 0.397 | 0.365, 0.772, 0.336 |
| C1 x 0.8, R1 x 1.1 | 0.389, 0.380, 0.287 | 0.467, 0.377, 0.379 | 0.363, 0.307, 0.319 |

A weaker helper takes more pulses to pull 0.7 T against the sampler's path and a stronger one
overshoots, so neither shortens the tail at every corner. `python3 model/settling.py` scans C1
and R1 over the three corners' block figures: only C1 x 0.8 with R1 x 1.1 (and C1 x 0.9 with
R1 x 1.05 or 1.1) keeps 3 to 8 MHz and 2 dB, and it moves the slow pole from 211 to 184 ns
(bandwidth 4.27 to 7.87 MHz, peaking 1.99 dB). Peaking bounds the integral path, so neither
lever brings the start near the 0.2 us that a 0.6 us transistor run needs.

**Fix**: none in the circuits here. The bench prints the start's figures for each N at every
corner, so a change of the helper, the preset or the filter shows in them.
