# sspd: the ramp's trip adds a delay that is not R*C (open)

**Seen** (debug decks, slow_hot and typ): the ramp reaches one Vgs (vg1, ~0.69 V) in about
C_r*R_r, but the pulse ends 0.8 to 1.4 ns later; Tp follows MOS speed more than C_r*R_r.

**Cause.** The ramp rises at only ~0.6 to 1 V/ns (one Vgs in Tp); the trip device's excess
current grows as gm x slope x t, so its drain needs ~0.3 to 0.45 ns to cross the next
inverter's threshold, and each hv gate after it adds 0.1 to 0.25 ns.

**Tried.** A cascode on the trip device (no Miller feedback on the ramp), a regenerative load
(cut by cmpb), and a PMOS-pair comparator against vg1 (slower: its 8u gates loaded the ramp and
its hv PMOS pair needs ~0.35 V to switch fully). The cascode and regenerative load stay.

**Status.** Open. Tp (sspd bench, 2026-12-21): 0.91 ns fast_cold, 1.11 ns typ, 1.63 ns slow_hot,
where C_r*R_r alone moves 0.81 to 1.21. gm*Tp, what the loop needs, moves less: Kpd 3.42,
2.90, 2.57 uA/rad. A faster trip (a preamplifier biased from ib) would bring Tp closer to
C_r*R_r/2.
