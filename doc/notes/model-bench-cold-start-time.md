# Model bench: over 10 minutes with the cold start

**Seen** (`signoff sim signoff/tusring.toml model --corner C --out build/model_C`, 2026-12-24,
two ngspice runs at once, other benches beside it at a load of 6 to 10 of 8 cores): run_min
10.48 and 10.11 at typ (two runs), 10.73 at slow_hot and 9.34 at fast_cold. The main line's
commit 5945cd2 at typ, exported and run the same way in the same hour, took 9.69.

The steps are compared in the table below (s unless marked, typ).

| Step                              | 5945cd2 | This change  |
|-----------------------------------|---------|--------------|
| pump (fll_cp, loop_filter)        | 12.4    | 15.2, 16.1   |
| ring: 22 band runs, summed        | 111.8   | 154.8, 128.6 |
| lock runs (3), each               | 5.2-6.6 | 4.2-5.9      |
| searches (18), summed             | 301.3   | 333.3, 332.6 |
| run_min_blocks (min)              | 3.94    | 4.39, 4.01   |
| run_min_runs (min)                | 5.73    | 6.06, 6.08   |

**Cause**: the pump step now also runs the preset bench's deck (2.2 us of bias_cgm and
loop_filter) to fit the preset level's start-up, about 3 s. Each search is 0.68 us longer
(PRESET_CYC 100 in place of 32, out of about 17.9 us), about 4 % of the searches' time. The
lock runs start cold but keep their 5 us. The ring's 22 band runs, which this change does not
touch, took 15 to 38 % longer in this change's runs than in 5945cd2's, so the load accounts
for much of the rest (the searches took 10 % longer).

**Fix**: none in this change. The cold runs are the lock and search runs the bench already
had, started from 0 V, so no run was added. The bench's time stays open with the item on the
model bench's time in the pending list.
