# Noise: the kicks bunched at one phase when the ring ran off the expected frequency

**Seen** (python3 bench/noise_ring.py 3 0.6603 3.2e9 at typ, 2026-12-23; band 3 and vctrl
0.6603 V from the tuning bench's lock point for N = 32): 22 kicks spaced (4 + 1/20) cycles of
3.2 GHz landed between phases 0.43 and 0.19, 0.006 cycle apart, instead of stepping 0.05
cycle through the whole cycle; the Fourier fit on that narrow arc gave Gamma_rms 3.3e5
(nonsense) and the two 0.5 fC kicks departed 3% from it.

**Cause**: the ring with the IP's own taps ran at 3.156 GHz, 1.4% below the given 3.2 GHz (the
tuning bench's lock point carries a 10 fF tap estimate). Four cycles of spacing turn a 1.4%
frequency error into 0.056 cycle a kick, which cancels the intended 1/20 step.

**Fix**: bench/noise_ring.py runs the same deck without kicks first (start-up plus 12
cycles, about 17 s) and sets the step, the kick spacing and width from the ring's own
frequency; it fails when the kicks leave a gap over 2.5/20 of the cycle. Rerun: phases 0.43
round to 0.75 in steps of 0.03 to 0.07, fit residual 2.2% of max |Gamma|, the 0.5 fC kicks
within 0.53% of the 1 fC fit, Gamma_rms 0.718.
