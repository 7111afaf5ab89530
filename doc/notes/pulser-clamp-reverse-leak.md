# Pulser: idle segments leaked into vctrl outside 0.6 to 1.2 V (F7)

**Seen** (review of the first cut, F7; slow_hot, idle): 0.12 uA at vctrl 1.3 V, 1.84 uA at
1.4 V, 6.3 uA at 1.5 V, 0.45 uA the other way at 0.3 V.

**Cause.** Outside the pulse each output segment's source is clamped (NMOS to vcn = 0.6 V, PMOS
to vcp = 1.2 V) to cut it off. Once vctrl passes a clamp level the segment's drain and source
swap: an NMOS segment's gate d1 (~0.7 V) then sits above vctrl (0.3 V) by about a threshold and
conducts from vcn into vctrl; a PMOS segment's gate pgo (~1.05 V) sits below vctrl (1.5 V) by
about a threshold and conducts from vctrl into vcp. No fixed clamp level cuts a segment off
over the whole 0.3 to 1.5 V.

**Fix.** A drain switch in series with each segment (NMOS 1u a unit on pn_k, PMOS 2u a unit on
pnb_k, the same gates as the source switches), open outside the pulse: its gate is at the rail,
so it is off whichever of its terminals is the source. Between pulses the node between the
switch and the segment keeps the level it had in the pulse, so the next pulse shares no charge.
The clamps stay (they stop the tail after the pulse). Charge outside the pulse window in one
cycle, worst over vctrl 0.3 to 1.5 V (idle and full-scale input; sspd bench,
`signoff sim signoff/tusring.toml sspd --corner C --out /tmp/w_A/sspd_C`, 2026-12-23):
0.104 fC at typ, 0.152 fC at slow_hot, 0.060 fC at fast_cold, all at 1.5 V.
**Cost**: the switches' channel charge moves the zero-input charge inside the window (main
run, vctrl 0.9 V) from -0.13 to -1.83 fC at typ (+0.16 fC slow_hot, -2.54 fC fast_cold): a static offset of
the lock point, about 3.7 ps at typ. Open: size the NMOS and PMOS drain switches so their
charges cancel.
