Cases from the second review of the plan
========================================

The second review read the plan and the specification; nothing was simulated there. Each case
below is one that held for the plan, in our words, with what this project has run for it and
where it stands. A figure names the run that made it.

1. Helper too weak to pull the loop off a wrong ring edge
---------------------------------------------------------
If the helper's charge at a phase error near one ring period is smaller than the sampler's peak
charge, the two balance: the helper pumps for ever and lock is never declared. Rule (now part of
the helper's sizing): the helper's charge at an error of 0.7 T must exceed the sampler's peak
charge A_s·gm·Tp with margin, at every N and corner. Status: still open (listed) for N = 24
and 28, which are not run yet. The case held for the first cut: in an exploration run of the
whole deck at typ the pulser gave 10 to 21 fC a cycle and the 300 uA pump over 100 fC even at
the dead zone's edge, which threw the loop across the dead zone
(doc/notes/loop-helper-limit-cycle.md); the pump is now 75 uA. The loop bench now starts the
loop at a chosen phase error with the ring at N·fref (benches loop_dzp, loop_dzn, loop_t7p,
loop_t7n, loop_tp, loop_tn; ``make starts``). At N = 32 it locked from every start at every
corner (``signoff sim signoff/tusring.toml BENCH --corner C``, 2026-12-22), with no helper
pulse after lock:

- typ, from +79, -75.6, +221.2, -217.9, +314.6 and -310.7 ps: lock at 0.090, 0.087, 0.159,
  0.146, 0.185 and 0.167 us after 1, 1, 3, 3, 5 and 2 helper pulses;
- slow_hot, from +103.6, -102.6, +219.1, -218.0, +313.3 and -311.8 ps: 0.158, 0.137, 0.275,
  0.149, 0.345 and 0.173 us after 1, 1, 3, 2, 6 and 3 pulses;
- fast_cold, from +62.3, -58.7, +220.5, -216.9, +313.7 and -311.3 ps: 0.113, 0.067, 0.126,
  0.122, 0.127 and 0.119 us after 3, 0, 3, 3, 3 and 3 pulses.

At one ring period the helper pulled the loop off the sampler's wrong stable point within six
pulses at every corner. Not run: N = 24 and 28 (the loop bench is at N = 32).

2. A real frequency error drops lock before the monitor can flag it
-------------------------------------------------------------------
A 0.5 % error leaves the dead zone within three reference cycles; act then declares loss of lock,
the sequencer leaves lock, and a monitor that only flags windows begun in lock never flags.
Rule for the logic: the monitor's windows go on across a loss of lock raised by act and may flag
then; a re-search waits for that verdict; its bench derives act and divclk from one frequency
offset. Not built yet: the logic comes with a later issue (listed in ``signoff/pending``).

3. The loop-gain budget leaves out K_vco's change over process
---------------------------------------------------------------
At one output frequency K_vco follows f·ΔC/C, and the bank moves C to make up for the ring's
process spread, so K_vco for one N varies about 1.5:1 across corners, a term the plan's table
lacks. Rule for the model and logic: the gm trim is loaded from a table indexed by N and the band
in use. Status: not built yet (model and logic; listed). The tuning bench measures K_vco near 3.2 GHz at
777 MHz/V typ, 450 slow_hot and 1654 fast_cold (2026-12-21), a wider spread than the case
assumed, so the case holds and more so.

4. Bands too narrow to hold lock over drift at N = 24
------------------------------------------------------
With the varactor's ΔC about 2 bank LSBs, a fast_cold part at 2.4 GHz has little of its band's
half-span left for 3 % of drift after half a step and the count error. Rule: the varactor's ΔC
is about 3.5 LSBs; a model case locks half a step off the band's centre and drifts 3 % each way.
Status: still open (listed). The varactor's change is 3.0 bank LSBs (ring bench design), short of
the 3.5 the case asks; the drift case needs the model.

5. Loss of the reference can't be reported
------------------------------------------
The lock status and the registers run on clk_l, which comes from the reference: with the
reference gone the watchdog's flag never arrives and the lock status stays 1. Rule for the
logic: the watchdog clears the lock status asynchronously, the status comes out on a pin, and
only its release is synchronised to clk_l. Not built yet (logic; listed in ``signoff/pending``).
