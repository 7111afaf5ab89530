# sspd: comparator's set-reset latch drew 110 uA and misread

**Seen** (t_pw, typ): the comparator drew 110 uA static and the sspd bench found one cycle in 25
where cmp did not follow the held sign.

**Cause.** In each NOR gate of the set-reset latch both PMOS had their source on vdd (parallel,
not series), so the pull-up fought the pull-down whenever q or qb was high.

**Fix.** Series PMOS (vdd - on/op gate - l1/l2 - q/qb gate - output). The comparator now draws
22 uA on average (dynamic) and cmp follows the held sign in every tested cycle at all three
corners (sspd bench, 2026-12-21).
