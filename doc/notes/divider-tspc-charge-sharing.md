# tspc_div678: stage-1 charge sharing made the divide-by-8 count 24

**Seen.** First cut of `spice/tspc_div678.sp`, divide-by-8 (nsel = 10) from an ideal 1.25 GHz
clock at typ: the output period was 6 clock cycles, not 8. The prescaler's first flop went
from state 01 to 10 where its equation gives 00. Its stage-1 node x1 rose from 0 to 0.67 V
while ck was high, half-discharging stage 2.

**Cause.** In each TSPC flop the ck pmos sat at the supply end of stage 1, above the logic
pmos. With ck high that pmos is off, but the node between it and the logic pmos still held
dvdd; when an input turned a logic pmos on, that charge flowed onto x1.

**Fix.** The ck pmos is placed next to the stage-1 node in all four flops (supply, logic
pmos, ck pmos, x). With ck high, x is then cut off from every pull-up node. Divide by 6, 7
and 8 then counted right from every state (bench `divider`).
