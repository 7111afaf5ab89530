* fll_cp: charge pump of the frequency helper, on vdd (1.8 V), with its own 1.2 -> 1.8 V shifter.
* up (1.2 V) sources about 55 uA into iout (vctrl, 0.3 to 1.5 V); dn sinks about 55 uA
* (was 300, then 75 by size and 134 / 97 measured: doc/notes/loop-helper-limit-cycle.md,
* doc/notes/pump-short-pulse-charge.md). One pulse of the pfd's shortest (0.1 ns) carries
* 15 to 20 fC (cp bench); at 40 pF of C1 the 55 uA slew vctrl by ~1.4 mV/ns at full duty.
* Switches sit at the sources' far ends (vdd side of the PMOS source, vss side of the NMOS
* sink): when off, no current flows, the sources' gates stay biased (decoupled by cap_cmim)
* and their drains stay at iout, so no switch charge is shared into iout. The far nodes sp and
* sn drift while off (to about 1.0 V and 0.8 V at typ), so a pulse starts about 0.1 ns late.
* Speed: sg13_hv PMOS give about 45 uA/um at 1.8 V gate drive and hv NMOS about 47 uA/um at
* 1.2 V, so a cross-coupled shifter with an hv buffer chain lost pulses of 200 ps
* (doc/notes/pfd-cp-shifter-speed.md). Here:
*  - up: a ratioed shifter. The source switch's gate gup is pulled down by a wide hv NMOS
*    whose gate is up at 1.2 V (fast lv inverters drive it) against an always-on hv PMOS
*    pull-up: no cross-coupled fight; current from vdd only while up is high.
*  - dn: an hv NMOS switch needs no shift; its gate takes dn at 1.2 V from an lv inverter
*    (the sink's far node stays below 1 V).
*  - a stretcher on each input (1.2 V side) holds every pulse about E = 0.2 to 0.3 ns longer, so
*    even a pulse as short as the pfd's dead zone switches the hv stages fully: the pump's
*    charge is about I x (width + E) (doc/notes/pfd-cp-stretch-filter.md).
* Bias: ib (100 uA in) -> NMOS diode (x1) -> sink (x0.55); a x1 NMOS copy feeds a PMOS diode
* (x1) -> source (x0.6). Each diode branch has an always-on replica of its switch, and each
* pump switch is scaled with its source as the replica is with its diode, so the mirrors see
* the same source drop. All mirror devices at L = 0.9 um (output resistance: up and dn move
* by under 6 % from vctrl 0.5 to 1.3 V at typ). Static: ib plus 100 uA from vdd.
.subckt fll_cp vdd dvdd vss up dn iout ib
* ---- 1.2 V side (sg13_lv on dvdd): stretchers, then strong drivers ----
* A strong NMOS pulls usb down as soon as up rises (even a 50 ps pulse does it); a weak long
* PMOS lets it rise slowly after up falls (more slowly at slow_hot, where more is needed).
XUS1 usb up vss vss sg13_lv_nmos w=1u l=0.13u      ; fast set (with XUS2 the pfd sees about 5 fF)
XUS2 usb up dvdd dvdd sg13_lv_pmos w=0.6u l=0.4u   ; slow release: sets E with the next gate (about 0.25 ns at typ); the up path (ratioed hv shifter) needs more than dn to pass a 0.1 ns pulse at slow_hot
XIU1 upb usb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; squares the slow edge: upb = !(up stretched)
XIU2 upb usb dvdd dvdd sg13_lv_pmos w=1u l=0.13u   ; P twice N: mid-rail threshold
XIU3 upc upb vss vss sg13_lv_nmos w=1u l=0.13u     ; taper x2
XIU4 upc upb dvdd dvdd sg13_lv_pmos w=2u l=0.13u
XIU5 upd upc vss vss sg13_lv_nmos w=4u l=0.13u     ; upd = up stretched, strong: drives XGN (about 60 fF)
XIU6 upd upc dvdd dvdd sg13_lv_pmos w=8u l=0.13u
XDS1 dsb dn vss vss sg13_lv_nmos w=1u l=0.13u      ; dn: the same stretcher
XDS2 dsb dn dvdd dvdd sg13_lv_pmos w=1u l=0.3u   ; slow release: E about 0.24 ns (0.5u/0.6u gave 0.5 ns: too much charge in a short pulse)
XID1 dnb dsb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; squares the slow edge
XID2 dnb dsb dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XID3 dnc dnb vss vss sg13_lv_nmos w=1u l=0.13u     ; taper x2
XID4 dnc dnb dvdd dvdd sg13_lv_pmos w=2u l=0.13u
XID5 gdn dnc vss vss sg13_lv_nmos w=4u l=0.13u     ; gdn = dn stretched: drives the sink switch (about 90 fF)
XID6 gdn dnc dvdd dvdd sg13_lv_pmos w=8u l=0.13u
* ---- up shifter (1.2 -> 1.8 V), ratioed: gup = !up at vdd levels ----
XGN gup upd vss vss sg13_hv_nmos w=24u l=0.45u     ; pulls gup to about 0.06 V while up (1.2 V gate, about 1.1 mA at typ)
XGP gup vss vdd vdd sg13_hv_pmos w=6u l=0.45u      ; always-on pull-up, about 0.27 mA: gup = vdd while up is low; draws current only while up
* ---- bias ----
XMD ib ib snd vss sg13_hv_nmos w=20u l=0.9u       ; NMOS diode, 100 uA; L 0.9 um for the sink's output resistance, W doubled with it so the ib pin stays near 1.1 V at slow_hot
XMDR snd dvdd vss vss sg13_hv_nmos w=12u l=0.45u   ; replica of the sink switch (the switch is x0.55 of it), gate at dvdd as the switch's
XMPR pb ib snr vss sg13_hv_nmos w=20u l=0.9u      ; x1 copy of XMD: 100 uA for the PMOS diode
XMPRR snr dvdd vss vss sg13_hv_nmos w=12u l=0.45u  ; its replica switch, as under the diode
XPD pb pb spd vdd sg13_hv_pmos w=20u l=0.9u       ; PMOS diode, 100 uA; L 0.9 um as the source's
XPDR spd vss vdd vdd sg13_hv_pmos w=5u l=0.45u     ; replica of the source switch (the switch is x0.6 of it), always on
XCNB ib vss cap_cmim w=26u l=26u                   ; about 1 pF: holds the sink's gate against the switch's kick
XCPB vdd pb cap_cmim w=26u l=26u                   ; about 1 pF: holds the source's gate
* ---- pump ----
XPS sp gup vdd vdd sg13_hv_pmos w=3u l=0.45u   ; source switch, on while up: x0.6 the replica XPDR, as XPC is x0.6 XPD (equal drop); small, so the far node sp holds little charge
XPC iout pb sp vdd sg13_hv_pmos w=12u l=0.9u ; source, about 55 uA (x0.6 the diode): one 0.1 ns pulse carries 15 to 20 fC, so one kick moves the phase by less than the dead zone (doc/notes/loop-helper-limit-cycle.md, doc/notes/pump-short-pulse-charge.md)
XNC iout ib sn vss sg13_hv_nmos w=11u l=0.9u ; sink, about 55 uA (x0.55 the diode, matched to up at typ), as XPC
XNS sn gdn vss vss sg13_hv_nmos w=6.6u l=0.45u  ; sink switch, on while dn (1.2 V gate): x0.55 the replica XMDR, as XNC is x0.55 XMD (equal drop)
* ---- estimated wire capacitance (about 5 to 40 um of Metal1/2 a node at 0.1 fF/um) ----
Cw1 usb vss 0.5f
Cw2 upb vss 0.5f
Cw3 upc vss 0.5f
Cw4 upd vss 2f
Cw5 dsb vss 0.5f
Cw6 dnb vss 0.5f
Cw7 dnc vss 0.5f
Cw8 gdn vss 3f
Cw9 gup vss 3f
Cw10 snd vss 1f
Cw11 snr vss 1f
Cw12 spd vss 1f
Cw13 pb vss 3f
Cw14 sp vss 3f
Cw15 sn vss 3f
Cw16 iout vss 4f
.ends fll_cp
