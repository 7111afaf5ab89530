# Loop: the settling run showed no acquisition

**Seen**: the loop bench's settling run started with vctrl and C1's node held by bench switches
at the vctrl where the ring runs at N fref, and with the reference placed 10 ps from the
helper's alignment, inside every dead zone. It read `lock_us` 0.038 / 0.116 / 0.040 µs (typ /
slow_hot / fast_cold, CI run of eb76525), and no helper pulse was ever needed. The lock rows
asked for a lock from the preset band, and the same run started from the IP's preset took 0.6
to 0.9 µs.

**Cause**: the start had been moved toward the lock point whenever the run's final window
missed, so the rows judged a loop that was already locked.

**Fix**: the settling run starts as the IP starts (`bench/loop.py`, mode two).
- The preset band and the gm code are set. vctrl and C1's node are where the loop filter's own
  preset path puts them with preset high (the operating point), with no bench switch closed.
- At the release (20 ns) preset falls while the sampler and the helper are enabled. The
  reference runs from t = 0, and the behavioural ring and divider start at phase 0, so the
  first comparison falls wherever it falls (−2.2 ns at typ, −1.4 ns at slow_hot).
- The run lasts 1.5 / 1.6 / 1.25 µs, which is the model's lock time from the preset at N = 32
  (0.97 / 1.05 / 0.71 µs, model bench), the 0.3 µs final window and 0.2 µs of margin.
  `lock_us` is counted from the release.
- The bench prints `acq_travel_mv` (vctrl's mean over the final window less its value at the
  release) and `acq_start_ppm` (the ring's frequency at the release against N fref, from the
  output edges of the 10 ns before it).
- A settling run that does not lock prints its figures under `unlocked_` names, and the bench
  exits non-zero with the reason.

The start in lock with vctrl held stays only in the transistor run, which is where the
specification places it. `--whole` (`make loop`, `make corners`) runs the transistor loop alone
from the same preset start for 2.4 µs.

The longer run needed a cheaper deck. The behavioural ring is a phase integrator, so the time
step only samples the transistor blocks' 3.2 GHz inputs (iso_buf, the sampler and out_buf).
Over the first 60 ns from the preset at typ (the helper's largest pulses), 16 points a ring
cycle against 25 kept vctrl within 0.07 mV and moved the output edges by a steady 1.3 to 1.8 ps,
in 56 s against 118 s (the run's deck from `signoff sim ... loop --corner typ`, run by hand
with 60 ns, 2026-12-24, load 9 of 8 cores). The settling run now takes 16 points. The loop
bench's model child measures its blocks two runs at a time, because the settling run waits
for the ring's fit.

**Results**: `signoff sim signoff/tusring.toml loop --corner C --out build/loop_C`, 2026-12-24.
The first two rows are commit 697dfca with the settling run at 16 points (typ and slow_hot side
by side beside `make corners` and other runs, load 11 of 8 cores, the model child's block runs
one at a time). The rest are commit bf4e209 (the release kick mended, the step at 0.15 µs) and,
for fast_cold, commits 116d91e and 947eedb, at a load of 7 to 12.

| corner    | commit  | run (µs) | lock_us | freq_err_ppm | acq_travel_mv | acq_start_ppm | settling run (min) | whole bench (min) |
|-----------|---------|----------|---------|--------------|---------------|---------------|--------------------|-------------------|
| typ       | 697dfca | 1.5      | 0.837   | 2.52         | −17.87        | 6263          | 23.1               | 30.1              |
| slow_hot  | 697dfca | 1.6      | 0.976   | −4.63        | 101.35        | −32963        | 22.6               | 32.6              |
| typ       | bf4e209 | 1.5      | 0.837   | 2.59         | −17.85        | 6256          | 19.5               | 24.8              |
| slow_hot  | bf4e209 | 1.6      | 0.975   | −4.92        | 101.40        | −32979        | 18.6               | 25.6              |
| fast_cold | 116d91e | 1.25     | not locked | 40.13     | −65.50        | 23298         | 23.1               | 30.0              |
| fast_cold | 947eedb | 1.6      | 0.974 | 2.40 | −65.59 | 23295 | 17.4 | 21.1 |

At the release the helper saw the whole phase error between the free divider and the
reference (−2.2 ns at typ, −1.4 ns at slow_hot, +7.1 ns at fast_cold) and drove vctrl about
240 mV above its start at typ within 40 ns. The sampler took over about 0.65 µs after the
release, and no cycle slipped in any final window. At fast_cold the phase was within 60 ps of
its final value from 0.6 µs, moved by another 35 ps between 0.85 and 1.0 µs with vctrl steady
within 1 mV (the integral path's tail), and was still drifting 14 ps across the final window of
the 1.25 µs run, so fast_cold's run is 1.6 µs long.
