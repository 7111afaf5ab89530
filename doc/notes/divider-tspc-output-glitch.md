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

**Follow-up** (exploration decks, 2026-12-21): the same race dipped the held-high outputs of
the other flops at each ck edge: u2 to below half of dvdd, u1 (the toggle flop's clock) to
80%. F1, F2 and F3 now take the same rule (stage-2 evaluate pair 1.0 to 1.2 um, stage-3
clocked pair 0.4 to 0.5 um): u1 no longer dips past 85%, u2 to about 74% (it only gates a
pull-down in F1's stage 1). The divider bench now counts as a miscount any output excursion
that crosses 20% or 80% of dvdd without crossing 50%, so a glitch such as this one fails the
row instead of passing under the 50% threshold.
