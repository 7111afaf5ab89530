# Model bench: 15 to 18 CPU minutes a corner

**Seen**: in CI, where every bench runs at once, the model bench took 23.1, 27.8 and 29.0 minutes
(typ, slow_hot, fast_cold) against the 10 a corner the project asks. Alone with two ngspice runs
at once it used 18.49 CPU minutes at typ (`signoff sim signoff/tusring.toml model --corner typ`,
2026-12-23), 14.64 at slow_hot and 16.45 at fast_cold (the same command, 2026-12-24, load 6 to 8
of 8 cores). The loop bench pays for the block decks again through measure().

**Cause**: every block deck but the pump's runs at its step bound from start to end, so its cost
is its length over its bound. The static band runs kept 10 ns after a 4 ns start-up that the
periods no longer needed (they lie within 0.2 ps of their final value from 2 ns on), the
divider run measured the second of two divclk periods, and the pfd sweep spanned 30 to 160 ps
for dead zones of 59 to 103 ps.

**Fix**: the static band runs last 9 ns and read each band's period as the mean of its last six
after 2 ns (1808 time points instead of 2808), the divider run lasts 17 ns (5691 instead of
8369), and the pfd sweep spans 40 to 140 ps (443 ns of simulated time instead of 563 ns).

**Results** (`signoff sim signoff/tusring.toml model --corner C --out /tmp/m3_C -j 1`,
2026-12-24): the rows' figures are those of the runs before within 1.1 % (lock_us -0.8 % at
typ, +1.1 % at slow_hot, -0.7 % at fast_cold; bandwidth, peaking and jitter within 0.05 %; search misses,
flag_us and false_flags unchanged). The three decks save about 104 s of ngspice time at
typ, 87 s at slow_hot and 103 s at fast_cold, taken as each run's time before times its share of time points
cut, about a tenth of the bench. The measured CPU minutes (13.74 at typ, 18.50 at slow_hot,
17.79 at fast_cold) follow the machine's load more than the change: at slow_hot and fast_cold
the load average was 8 to 10.5 of 8 cores, and the unchanged pulser run took 70.7 s against
43.0 s before.

**Tried, not kept**: the trials below ran at typ unless a corner is named, against the run of 2026-12-23.

| Trial | Time points of the run | What moved |
|---|---|---|
| Bands 8 to 15 at a 7 ps bound | -28 % | periods +0.11 to +0.19 ps |
| Band 15's ramp at a 9 ps bound | -44 % | ring_tap_ps +0.15 ps, K_vco by up to 0.24 % |
| Pulser at a 20 ps bound, half-peak crossings interpolated | -50 % | charges -0.5 % (typ) and -0.85 % (slow_hot), pulse width +4.7 % at fast_cold |
| vctrl ramp of 40 ns | -31 % | the fitted period rose with vctrl somewhere, which the fit rejects |
| Sampler hold of 0.8 ns | -30 % | N = 32's held curve peaked at 354 mV instead of 125 mV |
| ISF kicks 3 cycles apart | about -23 % | a kick's last cycle moved its shift by 2.5 %, above the 2 % check |
| 10 ps edges on the model's clk_s, pulse window and clk_d | +21 % | (one search at slow_hot) |

The first two together moved fast_cold's preset band for N = 32 from 8 to 7: at the preset
level the two bands lie 73.9 and 75.4 MHz from 3.2 GHz, a margin of about 0.15 ps of period,
and lock_us rose from 1.125 to 1.164 us.

**Open**: the model runs and the noise measurement are unchanged and hold most of the time. One
search at slow_hot spent a fifth of its samples in the kernel (`perf`), and `strace -c` counted
2.8 million futex calls in its 167,364 time points: the hand-off between ngspice and the
Icarus thread of d_cosim.
