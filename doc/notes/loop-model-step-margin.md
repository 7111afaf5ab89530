# Loop: the model's step came where its lock test only just passed

**Seen** (`signoff sim signoff/tusring.toml loop --corner slow_hot --out build/loop_slow_hot -j 1`,
2026-12-23, the bench with the step in a run of its own): the bench stopped with "the model is
not locked before its step at 2.010 us: frequency error -13.1 ppm". The model's step was asked
for 0.2 us after its lock moment, and the bench moved it on in 0.1 us steps until the lock
test of the first model run passed, at 2.01 us.

**Cause**: the model's settling tail at slow_hot is slow, so the first instant where its lock
test passes lies just inside the 10 ppm limit. The step run is judged again before its step,
and its different run length gives ngspice other time steps, which put the same instant just
outside the limit.

**Fix**: the model's step comes at least MODEL_SETTLE_US = 1.0 us after its own lock moment
(bench/loop.py), well down its tail. The transistor loop's step run starts in lock, so the
model's later step compares the two loops in the same settled state.
