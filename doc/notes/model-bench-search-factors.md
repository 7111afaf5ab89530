# Model bench: the crossover searches took it past 10 minutes

**Seen** (`signoff sim signoff/tusring.toml model --corner C --out build/mod_C`, 2026-12-24,
two ngspice runs at once, load average 6 to 8 of 8 cores): with the crossover of the two
nearest codes added to the five sampled factors of each N, the bench took 10.60 minutes at
slow_hot and 10.70 at fast_cold (18.69 and 20.66 CPU minutes) against 10. The 18 search runs
took 326 and 331 s of ngspice time, the largest share of the bench's 1250 s.

**Cause**: every search run pays the whole search (14.3 µs of simulated time) and its lock
(2.8 µs), about 18 s. The sixth run of each N often repeated a sampled one, because the
crossover lay within 0.05 of a step of one of the five factors (slow_hot N = 24 and 28,
fast_cold N = 24 and 28).

**Fix**: the five factors stay a fifth of a step apart over one step, but are placed so that
the crossover is one of them, with their middle as near the nominal factor as that allows
(`search_factors` in bench/model.py, tests in tests/test_search.py). The crossover is run apart
only when it lies about a step or more from the nominal factor, which happens at the ladder's
ends (slow_hot N = 32, code 0, crossover factor 1.0695). The search runs number 15 or 16 a
corner instead of 18, with the sampled targets as dense as before.

**Results** (`signoff sim signoff/tusring.toml model --corner C --out build/mod2_C`,
2026-12-24, load average 5 to 7). The runs before are those of build/mod_C on the same day,
and at typ that of the merge's own commit message (its folder was not kept):

| Corner | Search runs | Search run time (s) | run_min | CPU minutes | search_misses | Kept code's span position |
|---|---|---|---|---|---|---|
| slow_hot | 18, then 16 | 326, then 252 | 10.60, then 8.85 | 18.69, then 17.11 | 5, then 5 | N = 24 and 28: 0.41 to 0.59, then 0.45 to 0.59 |
| typ | 18, then 15 | not kept, then 267 | 6.71, then 8.83 | not kept, then 16.23 | 0, then 0 | 0.39 to 0.57 |
| fast_cold | 18, then 15 | 331, then 248 | 10.70, then 10.04 | 20.66, then 17.87 | 0, then 0 | 0.36 to 0.57, then 0.29 to 0.52 |

The five misses at slow_hot are N = 32 in code 0 both times (the note "Model: at slow_hot the
band search leaves the lock point high in the band"). Every other row read the same as before.
The moved grid found fast_cold's closest case, N = 24 at factor 0.9971 in code 29 at 0.29 of
its span, 0.04 of a span inside the central half. fast_cold still took 10.04 minutes, on the
load of the other runs on the machine.
