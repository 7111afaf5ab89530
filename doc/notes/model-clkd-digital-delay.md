# Model: clk_d as a digital delay left the loop unlocked

**Seen** (development run of bench/model.py's lock test, typ, 2026-12-22): with clk_d made a
d_buffer delay (320 ps) of the digital clk_l, to save the time steps of one PULSE source, none of
the three N locked (cycle slips to the end); with clk_d back as a PULSE source the same run locked
(N = 32 at 1.51 us).

**Cause**: not found. The delay's value and the pfd's inputs were the same in both.

**Fix**: clk_d stays a PULSE source into an adc_bridge; only clk_l and the comparator's strobe,
which the loop does not use, are digital.
