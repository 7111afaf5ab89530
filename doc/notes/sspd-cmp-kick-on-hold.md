# sspd: the comparator kicked the hold nodes inside the pulse (F8)

**Seen** (sspd bench, first cut): hp - hn moved by up to 5.3 mV at typ 1 to 4 ns after clk_s
fell, with the sign of the decision, so about +-0.26 fC a cycle followed the comparator's bit.
In the main line before this change the kick run's cmp_kick_mv read 0.475 / 0.464 / 0.906 mV
(typ / slow_hot / fast_cold).

**Cause.** The StrongARM's input pair sat on the hold capacitors. Its drains swing rail to rail
while it regenerates, and that swing reaches the hold nodes through the input devices' Cgd
while the pulser reads them.

**Fix, first attempt.** The latch reads its own copy of the held sample. Two NMOS switches
(0.5u) connect its inputs to hp and hn through track, each onto 9 fF, and open about 0.3 ns
after clk_s falls. The latch evaluates two inverters later, so its kick lands on the copy.
The sspd bench (2026-12-24, build/sspd_C) then read cmp_kick_mv 0.000 at every corner, but at
slow_hot cmp missed the held sign in 2 of 25 cycles of the main run (cmp_ok 0).

**Cause of the miss.** The switch and its 9 fF formed a time constant of about 0.15 ns at
slow_hot. Through track the copy lagged the 3.2 GHz held waveform, and 0.32 ns after clk_s fell
it still stood up to 4 mV from the held value (a debug deck of the main run at slow_hot read a
copy of -0.24 mV against a held +4.2 mV).

**Fix.** Switches 1u and copy capacitors 1.5u x 1.5u (about 5 fF with the input gate), so the
copy settles within about 10 time constants before the switches open. In the same debug deck at
slow_hot (cycles 2 to 12) the copy reads 0.90 of the held value in every cycle, and cmp follows
the sign down to a held 2.3 mV. Switches of 2u with the same capacitors gave a copy of 0.82 and
a wrong bit at a held 1.04 mV, so they were not kept.

The sspd bench with the fix (2026-12-24, build/sspd_C) gives these comparator figures.

| Corner    | cmp_kick_mv | cmp_ok | cmp_errors | a_s_mv |
|-----------|-------------|--------|------------|--------|
| typ       | 0.000       | 1      | 0 of 25    | 113.98 |
| slow_hot  | 0.000       | 1      | 0 of 25    | 87.23  |
| fast_cold | 0.000       | 1      | 0 of 25    | 128.48 |

The held amplitude rose by 6.3 % at typ, 4.6 % at slow_hot and 7.2 % at fast_cold against the
first attempt, because the smaller copy loads the hold nodes less in track.

With the main line's pulser the sspd bench (2026-12-25, build/sspd_CORNER) gives the same
comparator figures.

| Corner    | cmp_kick_mv | cmp_ok | cmp_errors | a_s_mv |
|-----------|-------------|--------|------------|--------|
| typ       | 0.000       | 1      | 0 of 25    | 112.39 |
| slow_hot  | 0.000       | 1      | 0 of 25    | 86.13  |
| fast_cold | 0.000       | 1      | 0 of 25    | 126.48 |
