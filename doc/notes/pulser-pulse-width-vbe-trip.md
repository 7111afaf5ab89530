# Pulser: the pulse width moved with the gate delays over the corners (F6)

**Seen** (sspd bench, first cut): charge per held mV 0.213 / 0.286 / 0.185 fC at code 4
(typ / slow_hot / fast_cold), an effective Tp of 0.89 / 1.33 / 0.69 ns, so the loop gain moved
by -23 % to +50 % against +-15 %. In the main line before this change (vctrl 0.5 V) it read
0.200 / 0.245 / 0.194 fC, +22 % at slow_hot.

**Cause.** The ramp ended at a copy of the Vgs reference, whose trip detector needed 0.8 to
1.4 ns past the crossing, and the gates after it slow down by about 1.5x at slow_hot. Those
untimed delays were most of Tp.

**Attempts.**
1. A second ramp timing the pulse's start (design note "Pulser: a second ramp to time the
   pulse's start ended the pulse after the hold"): the two trip detectors differed by up to
   0.65 ns at slow_hot and the pulse ran past the hold.
2. The same with slopes 3:1: 1.72:1 over the corners, worse than the first cut.
3. The ramp ends at an npn13G2's VBE (a cascoded trip device with a regenerative load) while it
   is still charged by 2 Vgs/R_r. VBE falls faster with temperature than Vgs, so the ramp's
   share of Tp shrinks at slow_hot, where the gate delays and R_deg grow, and the two roughly
   cancel.

**Fix.** Attempt 3, with the output cut to an eighth-unit segment (R_deg 21 kohm, segments
against an 8-unit diode, I_f 15 uA) so that the gm table has authority (design note "Pulser:
the gm table's entries all sat at code 1"). The sspd bench at code 4 and vctrl 0.5 V, 2026-12-24
(`signoff sim signoff/tusring.toml sspd --corner C --out build/sspd_C`) gives these figures,
the window being taken after clk_s falls:

| Corner    | Charge per held mV | Against the mean | Pulse window (vctrl 0.5 V)     | tp_ns    |
|-----------|--------------------|------------------|--------------------------------|----------|
| typ       | 0.0389 fC          | -6.3 %           | 1.13 to 2.97 ns                | 1.458 ns |
| slow_hot  | 0.0444 fC          | +6.9 %           | 1.74 to 4.13 ns                | 1.944 ns |
| fast_cold | 0.0413 fC          | -0.6 %           | 0.77 to 2.43 ns                | 1.223 ns |

These runs carry the comparator of design note "sspd: the comparator kicked the hold nodes inside
the pulse"; a first run with its earlier switches read 0.0395 / 0.0453 / 0.0419 fC. The charge
outside the window stays below 0.10 fC a cycle over vctrl 0.3 to 1.5 V at every
corner (q_leak_fc 0.060 / 0.091 / 0.037 fC).

With the output low-pass of design note "Pulser: the eighth-unit pulser's ripple broke
release_kick" and the sspd bench's cycle taken from 2 ns before the sampling edge, the same
bench (2026-12-25, `--out build/sspd_C`) gives 0.0387 / 0.0440 / 0.0412 fC per held mV (typ /
slow_hot / fast_cold), -6.3 / +6.5 / -0.2 % of their mean, q_leak_fc 0.096 / 0.060 / 0.117 fC,
cmp_ok 1 at every corner, cmp_kick_mv 0 at slow_hot and fast_cold and 0.005 at typ. The typ run
read the kick up to the end of the pulse window, which with the low-pass's tail in it ended
5.19 ns after the sampling edge, past the hold; the bench now reads it by the hold's end, and
typ was not run again.
