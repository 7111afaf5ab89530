# Model: at slow_hot the band search leaves the lock point high in the band

**Seen** (`signoff sim signoff/tusring.toml model --corner slow_hot --out build/model_slow_hot`,
2026-12-22): 7 of 15 searches from reset (targets swept over one band step, process factors
0.977 to 1.024) lock at 0.77 to 0.95 of the kept band's frequency span, outside its central
half (row band_search, limit 0); all 15 lock. At typ the same sweep keeps every lock point
within 0.42 to 0.74. Again with the gm table from the three corners (`signoff sim
signoff/tusring.toml model --corner C --out build/model_r1_C`, 2026-12-22): slow_hot 7 misses,
6 locked at 0.77 to 0.90 and N = 24 at 1.020 on band 6 at 0.95 of its span, not locked (-61
ppm, vctrl 0.93 V); typ none (0.42 to 0.74); fast_cold the other way, 4 locked at 0.16 to 0.24
(the preset low in the bands' spans there) and 5 not locked (the note "Model: helper and
sampler in a limit cycle after some searches").

**Cause** (from the bench's figures): the search counts at the preset vctrl, 0.775 V at slow_hot,
and keeps the band whose frequency there lies nearest N fref; with the varactor's step (its
main step centred near 0.77 V) the preset sits at about 0.6 to 0.7 of each band's frequency span
at slow_hot, so a target half a band step away lands near the span's top. The search's choice
is right by its own rule; the preset level is not at the span's frequency middle. At N = 32
slow_hot uses band 0, the fastest, so no faster band is there to take the high targets.

**Fix**: none in the model, which only shows it. The circuits need a preset at the span's
frequency middle at every corner (the loop filter's divider), or a re-centring step after lock
(the second review, case 4). The preset now follows the varactor (design note "Preset: a
divider of vdd missed the varactor's steps over the corners"), and 2 of 15 searches still miss
at slow_hot (model bench, 2026-12-23). The row stands as band_search in signoff/pending and as
R6 and G1 in "tusring design review", section 4.

**On the half-step code** (`signoff sim signoff/tusring.toml model --corner C --out
build/mod_C`, 2026-12-24, 32 codes, each N's crossover of its two nearest codes added): typ and
fast_cold miss none of 18 (fast_cold keeps every lock point within 0.36 to 0.57 of its code's
span, where the coarse bands had missed three at its ends). slow_hot misses 5 of 18, all at
N = 32 in code 0, the fastest: 0.78 to 0.93 of its span at the five sampled factors (0.9893 to
1.0108), and its crossover factor (1.0695) keeps code 0 at 0.41. N = 24 and 28 land within 0.41
to 0.59. Code 0 spans 2.800 to 3.267 GHz from 0.3 to 1.5 V at slow_hot, so 3.2 GHz lies at
0.86 of it at the nominal factor. The half step can't help there, because no code is faster. For
3.2 GHz at 0.75 of code 0's span at the nominal factor its top must reach about 3.32 GHz (1.6 %
more), and about 3.35 GHz (2.7 % more) at the lowest sampled factor, 0.9893. That is the
bank's and varactor's range at slow_hot, not the search.

The fit is not the cause. The transistor ramp of band 0 at slow_hot, with the IP's taps and its
ring biased from bias_cgm (bench/model_ring.sp, build/mod2_slow_hot), reads 2.797 GHz at
0.31 V, 2.971 at 0.50, 3.165 at 0.70, 3.257 at 0.90 and 3.261 at 1.45 V. Above 0.9 V the
varactor is flat, so 3.2 GHz sits near the knee at about 0.78 V. The tuning bench's 3.403 GHz
at slow_hot (CI run of 7b27b7c) comes from an ideal 300 µA and 10 fF a node for the taps, not
from the ring as it runs in the IP.
