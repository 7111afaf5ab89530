# ring: swing per side half the plan's

**Seen** (exploration, typ, 3 stages, RL 293 ohm, 0.97 mA tail, A0 about 3): the ring ran with
0.14 V peak-to-peak per side, not the 0.3 V the interfaces assume.

**Cause.** A three-stage ring with A0 of 2.5 to 3 does not switch its pairs fully: it settles
where the gain at the fundamental is 2, and the stage's pole already halves the fundamental
at sqrt(3) w0. Even a fully switched pair gives at most (2/pi) I RL of differential amplitude,
so I RL = 0.3 V can never give 0.3 V per side.

**Fix.** I RL = 0.5 V (RL about 520 ohm, CM vdd - 0.25 V) with RE about 81 ohm to hold A0 near
2.7 at slow_hot; C scaled down by 0.73 for the same frequency. Result (tuning bench, typ):
0.27 V peak-to-peak per side (differential amplitude 0.27 V), the same in every band.
