# Pulser: the eighth-unit pulser's ripple broke release_kick

**Seen** (`signoff sim signoff/tusring.toml loop --corner typ --out build/loop_typ`,
2026-12-25, the main line with branch h/pulser merged at 0acfa2f): every loop row met (tr_lock
0.905 µs, dead-zone margin 62.98 ps, helper 0, power 18.046 mW, agreement 6.25 %) except
release_kick, 1.476 mV against 1. The transistor run started in lock at gm code 5. Over every
reference cycle after the release vctrl dipped about 0.4 mV at the reference edge, rose about
1.1 mV while the pulser ran, and came back to within 0.05 mV of the cycle's start. The first
cycle after the release is no different from the tenth, so this is the loop's ripple in lock
and not a transient of the release.

**Cause** (from that run's waveform, not yet traced to one device): the eighth-unit pulser at
code 5 switches five unit segments, and its zero-input charge (about −0.65 fC at code 4 in the
model's fit, −0.45 fC for the first cut's pulser at code 1) is cancelled in lock by a static
phase offset. The two charges are delivered at different moments of the cycle, so vctrl carries
their difference as ripple. With the larger switched charge the ripple went past 1 mV.

**Fix**: none yet. The merge of h/pulser was reverted, so the main line keeps the first cut's
pulser and comparator, with F6, F8 and G6 open. Mending it needs the pulser's zero-input charge
brought down (half-size dummies on every segment's switches, or each segment pulsed every cycle
with its drain steered to the output or a dump by the static gm bits), then the loop run again.
