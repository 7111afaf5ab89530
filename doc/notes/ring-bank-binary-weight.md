# Ring: the bank's carries were up to 1.5 half steps

**Seen**: the tuning bench at typ on 3d1a1c5 (`signoff sim signoff/tusring.toml tuning --corner
typ --out build/tun_typ`, 2026-12-24) read step_of_span 0.384 at the pair of codes 15 and 16,
against 0.262 at every step that only sets bh. The carries were all larger than a bh step:
0.29 at b0, 0.33 at b1, 0.36 at b2 and 0.38 at b3. That was inside 0.4 of a linear span at typ,
but the review's spans at fast_cold are about 0.8 of those at typ, so the carry into b3 would
have come out near 0.48 there.

**Cause**: each bit's hold switches (1 um, fixed) and its wire add a parasitic from the switch
node to vss that does not scale with the bit. Off, a bit's cap sits in series with that
parasitic, so the change it makes between on and off is a smaller share of its drawn cap on
a small bit than on b3. A least-squares fit of 1/f over the 32 codes at 0.35, 0.45 and
0.55 V gave bit weights of 0.473, 1, 2.065, 4.177 and 8.406 (bh, b0 .. b3) in units of b0,
the same at all three levels. AC at 3 GHz (typ, differential) gave 0.483, 1, 2.038, 4.094
and 8.207.

**Fix** (spice/cap_bank.sp): b3 is kept and the others are drawn to their binary share of it.
The areas are bh +11 %, b0 +5 %, b1 +1.8 % and b2 +0.6 %, and each switch is scaled with its
cap. At AC the change per bit is now 5.11, 9.97, 19.62, 38.98 and 77.63 fF a side. The codes
moved by less than 2 %, and code 31 moved down.

**Result** (tuning bench, 2026-12-24):

| Corner | Commit, run | step_of_span (pair) | Carries against a bh step |
|---|---|---|---|
| typ | 3d1a1c5, build/tun_typ | 0.384 (15) | 0.29 to 0.38 against 0.262 |
| fast_cold | 4b4d9ce, build/tun_fast_cold | 0.349 (14) | every step 0.28 to 0.29 (spans to 0.55 V), 0.33 to 0.34 (spans to 0.50 V) |
| slow_hot | a1e3888, build/tun_slow_hot | 0.304 (7) | every step 0.298 to 0.304 |
| typ | 5068f02 (10 fF fixed cap), build/tun2_typ | 0.294 (2) | every step 0.286 to 0.294 |
| slow_hot | 5068f02, build/tun2_slow_hot | 0.309 (1) | every step 0.275 to 0.309 |
| fast_cold | 5068f02, build/tun2_fast_cold | 0.341 (24) | every step 0.282 to 0.341 |

At fast_cold the largest share now comes from the spans, which end at 0.50 V in the slower
half of the codes, and no longer from a carry.
