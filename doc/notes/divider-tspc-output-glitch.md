# tspc_div678: extra output edges in the loop

**Seen** (first whole-loop runs, typ, 2026-12-21): divclk showed four rising edges per
reference period (spacings 1.25, 1.25, 1.25, 6.25 ns) with nsel = 10 (/8); the divider bench
had counted right. Alone with the pfd as its load (exploration deck, 800 MHz clock) the TSPC
gave the same pattern; with a 10 fF load the output still glitched, to 0.4 V, under the bench's
0.6 V threshold.

**Cause**: the retiming flop F4's stage 3 (clocked NMOS pair 1.2 um) pulled u4 down at each
rising ck edge before its precharged stage-2 node y4 (evaluate pair 0.6 um) had fallen: the
usual TSPC race, which the output inverter turned into a pulse on out.

**Fix**: stage-2 evaluate pair widened to 1.5 um, stage-3 clocked pair narrowed to 0.6 um. The
same deck then gave one rising edge every 10 ns at typ, slow_hot and fast_cold with the pfd as
load.
