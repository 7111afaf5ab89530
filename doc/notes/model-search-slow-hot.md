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
