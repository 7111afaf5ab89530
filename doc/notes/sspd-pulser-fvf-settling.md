# sspd: the transconductor settled too slowly after the hold started

**Seen** (t_kick, typ): within the hold the held difference grew by ~15 % and the pulse current
ramped from 9 to 18 uA across Tp; the followers' output s1 - s2 reached its final value only
~2 ns after clk_s fell.

**Cause.** The flipped voltage followers' loop is limited to ~250 MHz by the hv PMOS gate at its
high-impedance node, so after tracking 3.2 GHz they start the hold far from the held value;
while their sources move, the large input devices' Cgs (40 fF against a 74 fF hold cap) pushed
charge onto the hold nodes.

**Fix.** Input devices 4u/0.45u (Cgs ~5 fF, bootstrapped), and the ramp is released only ~1 ns
into the hold (~1.5 ns at slow_hot) by an RC delay of clkb; Tp is timed from that same release,
so the delay needs no accuracy. The held value then stays within 2 % from 0.2 ns on, and the
pulse current is flat within ~10 %.
