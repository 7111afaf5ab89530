# Preset: C1 half charged at the release

**Seen** (design review of the second cut, G5): on power-up the bias, the replica ladder and
the filter all start together with C1 at 0 V, and with the preset band in use the release came
after PRESET_CYC = 32 cycles (320 ns). The preset path was pm's ~7 kohm source and the vctrl
switch, with C1 charged through R1 behind it. The preset bench (`signoff sim
signoff/tusring.toml preset --corner C`, then bench/preset.sp run again with the filter as it
was before commit 5dcea7e, 7 us long, 2026-12-24) gives the shortfall below.

| Corner    | Level (V) | C1 short at 320 ns (mV) | C1 short at 1 us (mV) | Within 5 mV after (us) |
|-----------|-----------|-------------------------|-----------------------|------------------------|
| typ       | 0.479     | 397                     | 157                   | 3.36                   |
| slow_hot  | 0.555     | 493                     | 261                   | 5.30                   |
| fast_cold | 0.437     | 328                     | 89                    | 2.42                   |

C1 held a tenth to a quarter of its level at the release. Shared with C2 once the switch opened,
that charge leaves vctrl at about 0.09 V at typ, and the helper must carry the rest. With the
search, whose steps hold the preset, the first count (at 400 ns) started with vctrl more than
0.2 V short.

**Cause**: three time constants in series. The replica ladder ran at 8 uA, so its top tap (the
follower's gate) took about 400 ns to come up. pm's source was about 7 kohm (the follower's
9.5 kohm output resistor against the divider's 20 kohm). C1's 40 pF then charged through R1 as
well as the switch.

**Fix** (spice/loop_filter.sp): C1 has its own switch (XSPC, 10u NMOS, with a 40u PMOS half
XSPD that takes back its channel charge at the release), so R1 is out of C1's path. The
replica ladder runs at 32 uA (four of the stage's mirror) and comes up in about 130 ns. pm's
source is about 1.3 kohm (XRFM 0.8 kohm, the divider at 5 kohm Thevenin) with the follower's
weight kept near two thirds, so the level moved by less than 2 mV. The preset lasts
PRESET_CYC = 100 cycles (1 us) on both paths (rtl/tusring_seq.sv).

Attempts, each at slow_hot (preset bench, 2026-12-24):

| Attempt                               | Within 5 mV after the switch-on |
|---------------------------------------|---------------------------------|
| XSPC 5u, ladder 32 uA, pm ~1.3 kohm   | 850 ns                          |
| XSPC 10u (kept)                       | 697 ns                          |

Without XSPD, C1 moved by -0.28 / -0.40 mV at the release (typ / fast_cold), and by +0.01 /
-0.05 mV with it.

**Results** (preset bench, 2026-12-24, build/preset_C). The table gives the kept circuit with
PRESET_CYC = 100.

| Corner    | Level (V) | Within 5 mV after (ns) | Margin to the release (ns) | C1 short at the release (mV) | vctrl kick at the release (mV) |
|-----------|-----------|------------------------|----------------------------|------------------------------|--------------------------------|
| typ       | 0.4798    | 507                    | 493                        | 0.00                         | -0.591                         |
| slow_hot  | 0.5537    | 697                    | 303                        | 0.39                         | -0.425                         |
| fast_cold | 0.4390    | 404                    | 596                        | 0.00                         | -0.828                         |

The vctrl kick at the release is the same as the first circuit's (-0.621 / -0.464 / -0.825 mV
in the 7 us runs above), because the vctrl switch is unchanged. With the new circuit and the
old 320 ns preset C1 would still be 63 / 135 / 23 mV short, so both changes are needed.

The model (model/loop_filter.va) now has both switches and pm's source, fitted by the model
bench to the DC sweep of bench/model_cp.sp, and the preset level's start-up as one time
constant fitted to the preset bench's run (preset_start_ns 110 / 113 / 83 ns, preset_fit_mv
16.1 / 19.5 / 14.1 mV RMS over 1.2 us). The single time constant rises later than the
transistors at first and settles more slowly at the end (17 mV short at 500 ns at typ against
5 mV), so the model's cold start is the slower of the two. A fit of the same runs outside the
bench, with part of the level at once and the rest after a delay (the replica ladder's) and
then one time constant, came within 3.2 / 6.1 / 3.1 mV RMS. It is not in the model, because
with either start-up C1 is within about 1 mV of the level at the release. Its lock runs and searches start
from power-up with C1, vctrl and the level at 0 V (model bench, `signoff sim
signoff/tusring.toml model --corner C --out build/model_C`, 2026-12-24). cold_lock_us is
counted from the preset pin's first rise after reset.

| Corner    | C1 short at the release (mV) | cold_lock_us, preset band (us) | cold_lock_us, search (us) | lock_us (us) |
|-----------|------------------------------|--------------------------------|---------------------------|--------------|
| typ       | 0.127                        | 2.108                          | 16.12                     | 1.038        |
| slow_hot  | 1.075                        | 2.275                          | 16.24                     | 1.205        |
| fast_cold | 0.006                        | 1.866                          | 16.24                     | 0.796        |
