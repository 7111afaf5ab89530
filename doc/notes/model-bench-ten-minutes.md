# Model bench: still above 10 minutes a corner

**Seen**: alone, two ngspice runs at once, the model bench took 10.33, 10.67 and 11.22 minutes
wall and 18.73, 19.58 and 20.54 CPU minutes at typ, slow_hot and fast_cold
(`signoff sim signoff/tusring.toml model --corner C --out build/mod3_C`, commit d758719,
2026-12-25), against the 10 minutes a corner that CI allows it.

**Cause**: the two workers stay busy to the end, so the wall time is half the runs' own
time, and it falls only with that. The bench's own run times (s) of those runs are given in
the following table.

| Job | typ | fast_cold |
|---|---|---|
| ring: two ramps, twenty static runs | 129, 154 | 171, 207 |
| sampler, pulser | 40, 73 | 39, 89 |
| pfd, divider, pump | 50, 25, 16 | 57, 17, 20 |
| noise measurement (ISF, sources, ladders) | 256 | 272 |
| lock and start runs | 30 | 29 |
| 15 searches | 266 | 261 |
| 4 drift runs, monitor run | 56, 114 | 60, 102 |

**Looked for, not found**: a run that two figures could share. The lock runs already hold the
cold start through the preset band's path and the searches the cold start through the search.
The drift runs differ from the lock runs by their process factor from the first step, and the
monitor run differs from N = 32's lock run by its start (not cold), so neither can be read off
another run. The runs' lengths are the rows' windows and the logic's own counts.

**Measured, not kept**: the text that each model run writes (wrdata, 23 vectors at 12 digits,
86 MB for a search). Copies of the search run N = 24, factor 0, at typ (its deck in build/mod3_typ), run one after another
on 2026-12-25 (load 7 to 8 of 8 cores), took the times in seconds given in the following
table.

| Output | First round | Second round | Third round |
|---|---|---|---|
| the bench's text | 19.65 | 14.39 | 13.96 |
| text without the five vectors that nothing reads | 19.38 | | |
| a raw binary file of the same vectors | 14.97 | 13.29 | 14.55 |
| none | 17.75 | 13.52 | 13.11 |

The output costs about 1 s of a search, within the machine's scatter from one run to the
next, so neither change was kept.

**Open**: the largest single job is the noise measurement (bench/noise_ring.py). Its two
frequency runs, the ring at the noise point with ib stepped (41 s at typ) and with the
ladders' current stepped (32 s), are two runs of one deck at one point; whether one run with
both steps reads the same was not tried. A search spends about 3 s of its 14 to 20 s in the kernel,
the hand-off between ngspice and the logic's simulator through d_cosim (design note "Model
bench: 15 to 18 CPU minutes a corner").
