* lvl_up: static 1.2 V -> 1.8 V level shifter for the logic's controls (band, preset, enables).
* y follows a. Two sg13_hv NMOS pull down one side of an sg13_hv cross-coupled PMOS pair:
* MN1 with its gate at a, MN2 with its gate at dvdd and its source at a (it conducts while a
* is low, so no input inverter is needed: the driver of a sinks MN2's current while the pair
* flips, and no current flows once it has). An sg13_hv inverter buffers the output.
* Sizing: each NMOS (gate drive dvdd, 1.14 V at slow_hot) must out-pull a PMOS with the full vdd
* on its gate. At typ a 10u/0.5u hv NMOS carries 184 uA at 1.0 V gate and a 10u/0.5u hv PMOS
* 90 uA at 1.2 V (a DC sweep), about 3x per W/L. W/L 8 (N) against 1 (P) flips at every corner.
* 6 MOS (was 8 with an lv input inverter; doc/notes/pfd-device-count.md).
.subckt lvl_up vdd dvdd vss a y
XMN1 n1 a vss vss sg13_hv_nmos w=4u l=0.5u      ; pulls n1 low when a is high (W/L 8)
XMN2 n2 dvdd a vss sg13_hv_nmos w=4u l=0.5u     ; pulls n2 to a when a is low (gate at dvdd: Vgs 1.2 V, as MN1's); off when a is high
XMP1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u   ; cross-coupled load (W/L 1): N wins about 5x at slow_hot
XMP2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMO1 y n1 vss vss sg13_hv_nmos w=1u l=0.5u      ; output inverter: y = !n1 = a
XMO2 y n1 vdd vdd sg13_hv_pmos w=2u l=0.5u      ; P twice N (hv PMOS weaker)
* estimated wire capacitance (a compact cell, about 5 to 10 um of Metal1 a node)
Cw1 n1 vss 1f
Cw2 n2 vss 0.5f
.ends lvl_up
