# Pulser: the unit copies' charge at zero input broke release_kick

**Seen** (`signoff sim signoff/tusring.toml loop --corner C --out build/g6l_C`, 2026-12-25, the
pulser built of unit copies with I_f from 8 P units): release_kick 1.139 mV at typ and 1.372 mV
at fast_cold against 1, and at slow_hot the transistor run started in lock drifted 12.2 ps over
the 0.1 µs before the step (limit 10), so its in-lock rows were not measured. The sspd bench
(build/g6s_C) read a held difference of -30.8 / -29.4 / -31.6 mV at the lock point, where the
earlier pulser needed -5.8 mV at typ.

**Cause.** The pulser alone with ideal held levels (the model bench's pulser deck under each
corner's header, by hand) gives the charge a cycle at zero input against vctrl. With every
unit an exact copy, the NMOS outputs (at a drain near vctrl) sink less than the diode they
copy and the PMOS outputs (at vdd - vctrl) source more, the outputs' channel-length
modulation: +0.41 fC a unit at vctrl 0.5 V, crossing zero near 0.9 V. The earlier pulser's
unequal fingers had offset part of it by chance (+0.10 fC a unit at 0.5 V). The lock windows
sit at 0.40 to 0.56 V (typ), 0.46 to 0.65 V (slow_hot) and 0.38 to 0.51 V (fast_cold) (model
bench). The release kick is the first cycle's charge at zero held input, net and within the
pulse, on vctrl.

**Attempts** (loop bench at the three corners unless given).
1. I_f into d1 from 9 P units (and its switch copy 9): zero-input charge crosses zero near
   0.67 V (typ); release_kick 0.947 / 0.170 / 1.116 mV (typ / slow_hot / fast_cold,
   build/g6q_C), every other loop row met.
2. I_f from 10 P units: zero near 0.47 V (typ) and 0.5 V (slow_hot, fast_cold), the middle of
   the lock windows. The running charge of a zero-input cycle at code 5 still swings by 1.5 fC
   (typ, vctrl 0.45 V) and 2.4 fC (fast_cold, 0.49 V) peak to peak, against 1.1 and 1.6 fC for
   the earlier pulser: the N side leads by up to 2 µA within the pulse and the P side alone
   ends it (pulser alone, by hand; not run in the loop).
3. I_f from 10 P units and the output low-pass's C_f from 400 to 800 fF (tau about 1.4 ns):
   the swing falls to 1.05 fC (typ) and 1.78 fC (fast_cold) in the pulser alone, and the loop
   bench meets every row (release_kick 0.514 / 0.054 / 0.565 mV, build/g6v_C). But the sspd
   bench stopped at every corner: "sweep run: no pulse at full-scale input at vctrl 1.5 V"
   (1.4 V at fast_cold). Near the top of vctrl the P side has little headroom and the pulser
   sinks about 7 fC a cycle at zero input (code 4), as much as a full-scale up input brings;
   the end spike that had carried the earlier pulsers through that check is what the slower
   low-pass smoothed away.
4. C_f back at 400 fF, I_f from 10 P units, and the PMOS pulse and drain switches twice as
   wide (1u and 2u a unit, their always-on copies with them): the swing is 1.13 fC (typ,
   0.45 V) and 1.06 fC (fast_cold, 0.49 V), the zero-input charge crosses zero near 0.43 V
   (typ), and the sspd bench's sweep deck at vctrl 1.5 V (1.4 V at fast_cold) finds the up
   pulse at every corner (pulser alone and that deck, by hand).

**Fix** (attempt 4, in the design). Loop bench at the three corners (build/g7l_C,
2026-12-25): release_kick 0.194 / 0.280 / 0.439 mV (typ / slow_hot / fast_cold), dead-zone
margin 72.11 / 51.16 / 54.21 ps, agreement 4.25 / 9.15 / 11.93 %, tr_lock 0.862 / 0.899 /
0.667 µs, helper 0, power 18.17 / 15.18 / 21.37 mW. sspd bench (build/g7t_C): 0.0439 / 0.0509
/ 0.0444 fC per held mV at code 4, the held difference at the lock point 14.0 / 9.1 / 17.6
mV, charge outside the pulse window at most 0.151 / 0.133 / 0.155 fC, cmp_kick_mv 0. The
pulser still sinks several fC a cycle at zero input near vctrl 1.5 V, outside every lock
window; the up pulse at full scale is found there because the end of the pulse still spikes.
The sspd bench took 16 minutes at typ beside two other benches, against its 20-minute limit
(13 minutes for the pulser of c16c2a2): its sweep runs take about 28 s each, against 21 s.
