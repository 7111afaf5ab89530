# bias_cgm: the VBE/R follower left its load PMOS no headroom

**Seen** (exploration deck, typ, 2026-12-21): in the first cut the VBE/R leg's follower M5 was
sg13_hv_nmos 20u/1u and Q3 a single emitter at 10 uA. c3 (Q3 collector = M5 gate) sat at
1.70 V, leaving the load M3 0.10 V of source-drain voltage (triode). M5's gate-source voltage
was 0.98 V: its bulk is vss and its source sits at VBE (0.72 V), so the body effect lifts its
threshold.

**Cause**: c3 = VBE3 + VGS5 stacks a junction and a body-affected threshold under a PMOS
that needs about 0.2 V.

**Fix**: M5 40u/0.5u (overdrive near zero) and Q3 two emitters at 4.4 uA each (VBE3 0.70 V).
c3 = 1.56 V at typ, 1.42 V at slow_hot, 1.62 V at fast_cold (M3 keeps 0.24 to 0.29 V). An npn
follower was rejected: its collector must go to the sum diode (about 0.97 V), below its own
base (1.4 V), so it saturates.
