# Divider bench: 8 CPU minutes at typ

**Seen**: in the CI run of eb76525 the divider bench used 38.6 CPU minutes over the three
corners. Alone at typ (`signoff sim signoff/tusring.toml divider --corner typ`, commit 3314411,
2026-12-24, load average 8 to 12 of 8 cores from other runs) it took 8.01 CPU minutes and 8.56
minutes wall, one ngspice run at a time.

**Cause**: the ngspice runs' own times (wall, s) were as follows.

| Run | Copies of the chain | Time points | Time (s) |
|---|---|---|---|
| N = 24, 28, 32 at f_in, eight set states each | 8 a run | 5675, 6475, 7275 | 99, 132, 162 |
| nsel switched mid-count | 3 | 10352 | 48 |
| the ring's bottom, 1.5 GHz | 3 | 7233 | 37 |
| path delay, 200 points a cycle | 1 | 25920 | 27 |
| ref_buf | none | 21056 | 8 |

Every counting run sits at its step bound, 50 points an input cycle, for its whole length, so
the three runs at f_in with eight copies each hold three quarters of the bench.

**Fix**: the counting runs at f_in (the three N runs and the nsel run) take 25 points an input
cycle (8.9 ps at typ), and the path delay 100 points a cycle. The run at 1.5 GHz keeps 50
(13 ps), since the chain's edges are no slower there than at f_in. Against 50 points, the
N = 24 run at typ at 25 points moved no copy's output edge by more than 0.63 ps and counted the
same periods; at 15 points the edges moved by up to 2.1 ps for a further 14 % of that run's
time, so 25 was kept. The settling allowance, the window of 3N input cycles, the eight set
states, the nsel switch and the 1.5 GHz run are unchanged. Tried and not kept: KLU, which
printed a "singular matrix" warning at a PSP noise node (a failed run to the bench) and saved
a fifth of the run.

**Results** at typ, before (3314411) and after (this change), both with `signoff sim
signoff/tusring.toml divider --corner typ`, 2026-12-24:

| Figure | Before | After |
|---|---|---|
| CPU minutes (wall) | 8.01 (8.56) | 4.94 (5.38) |
| miscounts (runs) | 0 (30) | 0 (30) |
| path_delay_ps | 398.6 | 398.7 |
| path stages (ps): div1, div2, lvl_shift, tspc | 41.1, 48.2, 193.7, 115.7 | 41.1, 48.2, 193.7, 115.7 |
| div, lvl_shift, tspc power (mW) | 2.479, 0.605, 0.032 | 2.479, 0.605, 0.032 |
| clks, clkd, clkl delay (ps) | 151.2, 470.9, 104.5 | 151.2, 470.9, 104.5 |
| ref_buf_power_mw | 0.900 | 0.900 |

At slow_hot (f_in 3.63 GHz; the same commands with `--corner slow_hot`, 2026-12-24) the bench
took 7.38 CPU minutes (7.87 wall) before and 4.11 (4.22 wall) after. Every figure read the same
before and after (miscounts 0 of 30 runs, path stages 52.8, 63.1, 260.0 and 163.6 ps, clk_d
645.5 ps) except path_delay_ps, 539.4 before and 539.5 after.

At fast_cold (f_in 5.61 GHz, after this change only) the bench took 6.41 CPU minutes (6.45
wall) with miscounts 0 of 30 runs.

**Open**: the bench keeps about 60 % of its time. Halving the step halved the time points but
not the time, since each larger step takes more Newton iterations of eight chains at once,
and the copy-cycles themselves (eight states, three N, the settling and the window) are what
the row asks.
