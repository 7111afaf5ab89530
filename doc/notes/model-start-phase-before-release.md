# Model: the start from the lock point began 89 cycles off its phase

**Seen** (model runs from the lock point at typ, N = 32, 2026-12-23): with th0 set to the phase
that puts divclk 0.7 ring period behind clk_d, the ring's phase at the release read -89.0
cycles, and the helper pulled it through about a whole reference cycle before the loop
locked (48 pump pulses, lock at 1.02 us).

**Cause**: the ring runs in the logic's reset band until the band register is written (cycle
10), and vctrl sits at the lock point of the preset band, not of the reset band. The phase
moves by the same amount whatever th0 is, because the sampler and the helper are off until
the release.

**Fix**: each run from the lock point is preceded by a run of 0.5 us to the release
(`start_run()` in bench/model.py), which measures that move; the main run starts from th0 less
the move. The bench prints the error met at the release (start_err_t_nN, ring periods). It
reads 0.687, 0.686 and 0.700 at typ for N = 24, 28 and 32, because the move depends a little
on th0 through the first cycles after the writes.
