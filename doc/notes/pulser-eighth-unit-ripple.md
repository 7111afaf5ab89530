# Pulser: the eighth-unit pulser's ripple broke release_kick

**Seen** (`signoff sim signoff/tusring.toml loop --corner typ --out build/loop_typ`,
2026-12-25, the main line with branch h/pulser merged at 0acfa2f): every loop row met (tr_lock
0.905 µs, dead-zone margin 62.98 ps, helper 0, power 18.046 mW, agreement 6.25 %) except
release_kick, 1.476 mV against 1. The transistor run started in lock at gm code 5. Over every
reference cycle after the release vctrl dipped about 0.4 mV at the reference edge, rose about
1.1 mV while the pulser ran, and came back to within 0.05 mV of the cycle's start. The first
cycle after the release is no different from the tenth, so this is the loop's ripple in lock
and not a transient of the release.

**Cause.** The pulser alone was run with ideal held levels (as in the model bench's pulser
deck: three zero-input cycles, then +40 and -40 mV, vctrl held at 0.5 V), and the charge into
vctrl was summed over the cycle, with the signal needed to cancel the zero-input charge added
as in lock. The net charge a cycle at zero input is small (-0.24 fC at code 4, -0.43 fC at code
5, typ), but within the pulse the running sum swings by 2.4 / 3.0 / 4.2 fC peak to peak at
codes 4 / 5 / 7 (typ; 3.2 / 4.1 fC at codes 4 / 5 at fast_cold, 2.4 / 3.0 at slow_hot). On
vctrl's 2 pF that is the 1.5 mV seen. Probes on the drain switches at code 4 show why: the
NMOS and PMOS segments each carry about 7.5 µA at zero input, and their difference is the
signal. The N side starts with pn and the P side one inverter later with pnb, and the P side's
source node then needs another 0.2 ns to reach vdd; at the end pn falls slowly (0.3 ns, a NOR3
loaded by every N-side switch) while the P side still runs. Each skew holds several fC on
vctrl for a few hundred ps, and the drain switches and the drain nodes ndr and pdr add their
own channel and node charges at the same edges. The charges grow with the code.

**Attempts** (the pulser alone as above, lock ripple at code 5, typ, against 3.05 fC):
1. N drain switches at twice their width: 7.2 fC; at 0.6 times: 2.8 fC; with the P drain
   switches at 0.8 times as well: 2.4 fC. Their charge sets the level during the pulse, not
   the spikes at its end.
2. The P drain clamp in series with a device driven by the inverse of pnb, so that it can't
   conduct while the drain switch is still on at the pulse's end: 3.1 fC (no change).
3. pn through two inverters and pnb through one inverter and a pass gate, to line up the
   edges: 5.0 to 5.3 fC; pnb through one inverter alone (leading pn): 5.9 fC. The N and P
   sides respond with delays of their own (0.1 and 0.3 ns after their gates), so matching
   the gate edges made it worse.
4. Drain switches closed over the whole hold phase (clkb and gm_k) instead of the pulse:
   4.2 fC, 6.0 fC with half-size dummies. The idle drain nodes float away from vctrl (ndr to
   0.2 V, pdr to 1.2 V) by the switches' own charge, and swing back at every closing.
5. N segments and their dummies 1.3 and 1.45 times wider, to match the P side's current:
   2.9 fC.
6. An RC low-pass between the segments and iout (R_f in rppd, C_f in cap_cmim): 0.50 fC with
   tau 1 ns, 0.83 fC with tau 0.5 ns, 0.61 fC with tau 0.7 ns (1.42 fC at fast_cold, 0.89 at
   slow_hot, code 5).

**Fix.** Attempt 6 with tau about 0.7 ns (R_f 1.75 kohm, C_f 400 fF): the charge a cycle is
unchanged and the pole (about 230 MHz) is far above the loop. The low-pass carries the last of
the pulse's charge up to about 3 ns past its end, beyond the middle of the track phase at
slow_hot, so the sspd bench now takes a cycle's charge from 2 ns before its sampling edge to 2
ns before the next one.

**Result** (`signoff sim signoff/tusring.toml loop --corner typ --out build/loop2_typ`,
2026-12-25, gm code 5): release_kick 0.676 mV, tr_lock 0.9069 µs, dead-zone margin 62.84 ps,
helper 0, power 18.046 mW, agreement 7.57 %, run_min 20.7. vctrl's ripple over a reference cycle
in lock is now about 0.41 mV peak to peak; the first cycle after the release rises 0.5 mV more
and relaxes through R1, which sets the figure.
At fast_cold (`--out build/loop2_fast_cold`, same date, gm code 5): release_kick 0.759 mV,
tr_lock 0.7172 µs, dead-zone margin 56.87 ps, helper 0, power 21.234 mW, agreement 13.22 %,
run_min 22.6. The loop was not run at slow_hot.

The model bench at typ with the low-pass (`signoff sim signoff/tusring.toml model --corner typ
--out build/mod2_typ`, 2026-12-25, the gm table unchanged) met every row: bandwidth 4.521 to
5.582 MHz, peaking at most 1.578 dB, jitter at most 4.079 ps, lock_time 0.9367 µs, band_search
0 misses, monitor 0 flags, drift_held_pct 3.95, run_min 6.41. Its pulser fit reads lin_pct
16.26 (14.97 before). The model bench's pulser deck sums a cycle's charge from the middle of
one track phase to the next, and the low-pass's tail crosses that boundary most at slow_hot
(about 16 % of a cycle's charge at code 4 in the pulser-alone run). Over its rising steps that
can lower the fitted charge per held mV by several % there (about 7 % by that estimate), so the
bench's window should start at the sampling edge, as in the sspd bench. The model bench at
slow_hot (`--out build/mod2_slow_hot`, same date) still met every row: bandwidth 4.421 to
5.494 MHz, peaking at most 1.426 dB, jitter at most 4.267 ps, lock_time 1.1647 µs,
band_search 0 misses, monitor 0 flags, drift_held_pct 5.00, run_min 7.30, lin_pct 12.47 (6.35
before). It was not run at fast_cold.
