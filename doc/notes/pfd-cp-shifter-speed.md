# fll_cp: a cross-coupled hv shifter and buffer chain lost 200 ps pulses

**Seen** (fll_cp exploration deck, 2026-12-21): with an sg13_hv cross-coupled shifter per
input (NMOS driven at 1.2 V) and hv inverters to the switches, a 200 ps up pulse gave 0 to
6 fC at typ and slow_hot (ideal 60 fC); the source switch's gate fell 0.4 ns after up and
rose 1.1 ns after it; a 1 ns pulse became 1.65 ns of current.

**Cause**: sg13_hv devices are slow: about 47 uA/um for an NMOS at 1.2 V gate and 45 uA/um for
a PMOS at 1.8 V (DC sweep, typ). The shifter's NMOS fights a fully-on PMOS, and each hv stage
with fan-out takes 0.1 to 0.25 ns. The switches' far nodes (sp, sn) also drift while off
(to about 1.0 V and 0.8 V) and must be pulled back before current flows.

**Fix**: no cross-coupled fight and no hv chain. The source switch's gate is a ratioed
shifter: a wide hv NMOS driven at 1.2 V by lv inverters pulls it down against an always-on
hv PMOS (current only while up is high). The sink switch needs no shift: its hv gate takes dn
at 1.2 V. Remaining hv slowness is covered by a stretcher on the 1.2 V side
(pfd-cp-stretch-filter.md).
