# Model: register writes that never reached the logic

**Seen** (model runs with the logic, 2026-12-22): the d_source that drives the register port
printed "source.in file was not read successfully ... Time values in first column have to
increase monotonically" and held its first row; after that, the preset band written at clk_l
cycle 5 was not taken (the logic used its reset value, band 10 at N = 24).

**Cause**: two writes in successive cycles ended and began at the same time (a write held to 5 ns
after its edge, the next from 5 ns before); and the first writes fell inside the logic's reset
synchroniser (rst_n released at 35 ns, the clk_l domain out of reset two edges later).

**Fix**: each write is held from 5 ns before its clk_l edge to 4 ns after it, times are written in
ns with the unit letter, and the writes start at cycle 10 (bench/model.py).
