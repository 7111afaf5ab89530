# ring: bank switch resistance slowed the ring down and spoiled the prediction

**Seen** (exploration): with 4 um of sg13_hv_nmos per unit cap to vss, band 15 added 0.87 mS
of loss per node at 3 GHz (a third of 1/RL) and the amplitude fell in the slow bands. With
12 um per unit the loss was small, but the ring bench at slow_hot, band 8, vctrl 0.9 V ran
8.2% faster than sqrt(3) x f3dB (row ring_prediction: at most 10%), against 4 to 6% at typ
and fast_cold.

**Cause.** Each on bit is a cap_cmim in series with the switch: a zero at 1/(Ron C) that gives
the stage a few degrees of phase lead near the oscillation frequency. Near 60 deg a single
pole's phase turns slowly, so a lead of 3 deg moves the 60 deg point by several percent while
the 3 dB point hardly moves. The ss, 125 C switch is the weakest, so slow_hot was worst.

**Fix.** One switch of 16 um per unit between the two sides' caps (the differential signal sees
half its resistance per side: twice the figure of merit of two switches to vss), with two
1 um switches holding the switch nodes at vss while on. Phase lead of the full bank 1.1 deg at
3 GHz (typ). Ring bench, band 8, 0.9 V: predict_err_pct 4.1 (slow_hot), 3.7 (typ), 3.6
(fast_cold) in exploration.
