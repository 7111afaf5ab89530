# Pulser: the gm table's entries all sat at code 1 (G6)

**Seen** (gm table of the second cut): every entry was code 1, the lowest, and code 2 doubled
the loop gain, so the table could not take back F6's -14 % at slow_hot or +7.7 % at fast_cold.

**Cause.** The output unit was a quarter of the transconductor (R_deg 8.4 kohm, segments 1, 2
and 4 against a 4-unit diode): one unit already put the loop near the 5 MHz design point.

**Fix, first attempt.** R_deg 21 kohm and the segments against an 8-unit diode, so one unit is
about a fifth of the former one (about 12 uA/V). The model bench's block figures at the three
corners (2026-12-24, build/mblk_C, the blocks stage of `signoff sim signoff/tusring.toml model
--corner C`) and model/gm_table.py put the entries at codes 4 to 7, every bandwidth within 4.0
to 6.1 MHz and peaking at most 1.94 dB. The charge per held mV at each code is listed below.

| Code | typ       | slow_hot  | fast_cold |
|------|-----------|-----------|-----------|
| 1    | 0.0103 fC | 0.0117 fC | 0.0124 fC |
| 2    | 0.0190 fC | 0.0206 fC | 0.0237 fC |
| 3    | 0.0293 fC | 0.0322 fC | 0.0361 fC |
| 4    | 0.0339 fC | 0.0402 fC | 0.0369 fC |
| 5    | 0.0442 fC | 0.0519 fC | 0.0493 fC |
| 6    | 0.0529 fC | 0.0608 fC | 0.0606 fC |
| 7    | 0.0632 fC | 0.0725 fC | 0.0730 fC |

**Still open.** The steps at the entries run from 2.1 % (code 4 down to 3 at fast_cold, N = 32
band 7) to 33.6 % (code 4 up), and N = 24 takes code 7, the code's end, at typ and slow_hot.
The 4-unit segment delivers 3.30 / 3.44 / 2.98 units (typ / slow_hot / fast_cold) and the
2-unit one 1.85 / 1.76 / 1.91. In the pulser run the 4-unit segment's current rises about
0.2 ns later than the unit's, and the unit's overshoots. Each segment's edges move the shared
diode node d1 in proportion to its size, the dummies cancel that only one inverter later, and
d1 recovers within the pulse.

**Tried by hand** (the model bench's pulser deck under each corner's header with an edited copy
of the netlist, 2026-12-24, not in the design). The weights below are for segments 1 : 2 : 4.
- Pulse switches at 0.3u a unit in every segment and in the diode leg (the unit's was 20 %
  wider than the others'): typ 1 : 2.03 : 3.59.
- Bit 2's NOR3 and inverter at four times bit 0's: typ 1 : 1.85 : 3.45.
- Both: 1 : 2.03 : 3.76 (typ), 1 : 1.96 : 4.02 (slow_hot), 1 : 2.07 : 3.28 (fast_cold).
- Widths of bits 1 and 2 trimmed by 1.1 and 1.2: typ 1 : 2.04 : 3.80.

**Cause, found on 2026-12-25.** Not d1: 60 fF more on d1, or the dummies' switches swapped in
size, moved the 4-unit weight by less than 1 %. Two things were. The 4-unit output device was
one 4u finger and the 2-unit one 2u against the unit's 1u and the diode's 4u fingers, and the
PSP models' narrow-width terms set a different current per micron in each; with every NMOS
output, dummy and diode built of 1u fingers the weights went to 1 : 1.90 : 4.00 (typ). Then the
per-unit sizes of the switches, clamps and logic were unequal (the narrowest device rounds the
unit's up), and one cmpe line ended every bit's pulse: an enabled NOR3's output swing loads
cmpe through its Miller charge, so the more units were on, the later cmpe rose, and the 4-unit
pulse ran 55 ps (5 %) longer than the unit's at typ.

**Fix.** Bit k is k copies (m = 1, 2, 4) of one unit cell, fingers included (output device,
drain and pulse switches, clamps, dummy, drain clamp, NOR3 and inverter), and each bit has
its own rsd and cmpe drivers scaled with it. The model bench's pulser run gives 1 : 1.989 :
3.932 at typ, 1 : 1.994 : 3.961 at slow_hot and 1 : 1.998 : 3.973 at fast_cold (2026-12-25,
build/g7m_C, the pulser as released); codes 5, 6 and 7 run on their own read 1.6, 2.2 and
3.2 % below their segments' sum at typ (the model bench's pulser deck with those codes, by
hand, on the first copy-built pulser, not in the bench). R_deg from 21 to 23.3 kohm (unit
about 11 uA/V) puts the entries at the mid-range codes, and model/gm_table.py now takes as
candidates only the codes whose charge steps by 15 to 25 % to both neighbours at every corner
(codes 5 and 6; code 4 steps by 25 % each way and drops out on a fraction of a per cent). On
those block figures every entry is code 5 or 6, bandwidths 4.27 to 6.70 MHz, peaking at most
1.77 dB, and the entries' steps 16.7 to 20.3 % of the entry's charge. Charge per held mV:

| Code | typ       | slow_hot  | fast_cold |
|------|-----------|-----------|-----------|
| 1    | 0.0102 fC | 0.0124 fC | 0.0102 fC |
| 2    | 0.0204 fC | 0.0248 fC | 0.0204 fC |
| 3    | 0.0306 fC | 0.0372 fC | 0.0305 fC |
| 4    | 0.0402 fC | 0.0492 fC | 0.0405 fC |
| 5    | 0.0505 fC | 0.0616 fC | 0.0506 fC |
| 6    | 0.0606 fC | 0.0740 fC | 0.0608 fC |
| 7    | 0.0708 fC | 0.0864 fC | 0.0710 fC |

The copies raised the zero-input charge at the lock point's vctrl; design note "Pulser: the
unit copies' charge at zero input broke release_kick".
