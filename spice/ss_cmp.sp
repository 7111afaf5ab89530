* ss_cmp: clocked comparator on the held sample (sign of hp - hn), for the logic's phase
* statistic. PMOS-input StrongARM latch (hp/hn sit near 0.4 V), clocked by clk_s delayed two
* inverters (~0.3 ns), so it starts after the sampler has opened; it resets while clk_s is high
* (track). Once decided, both input drains sit at vdd, so its kick on the hold nodes ends
* common-mode. A NOR set-reset latch holds the decision through the reset; an sg13_hv inverter
* on dvdd gives cmp at 1.2 V.
* cmp = 1 when hp > hn at the sampling instant; it changes once a cycle, ~1 ns (tens of mV) to
* ~2 ns (a few mV) after clk_s falls (typical), well inside the 5 ns hold.
.subckt ss_cmp vdd dvdd vss hp hn clk_s cmp
* ---- clock delay: evaluate (ckd low) one gate pair after clk_s falls ----
XD1P ckb clk_s vdd vdd sg13_hv_pmos w=2u l=0.45u ; load on clk_s ~6 fF
XD1N ckb clk_s vss vss sg13_hv_nmos w=1u l=0.45u ; as XD1P
XD2P ckd ckb vdd vdd sg13_hv_pmos w=6u l=0.45u ; drives tail and reset gates (~20 fF)
XD2N ckd ckb vss vss sg13_hv_nmos w=4u l=0.45u ; as XD2P (falling edge starts the decision)
* ---- StrongARM, PMOS input ----
XMT t ckd vdd vdd sg13_hv_pmos w=8u l=0.45u ; tail, on while ckd is low (hold)
XM1 a1 hp t vdd sg13_hv_pmos w=2u l=0.45u ; input: ~4 fF on the hold node; small Cgd for a small kick while it decides (a1, a2 both end at vdd)
XM2 a2 hn t vdd sg13_hv_pmos w=2u l=0.45u ; as XM1
XM3 op on a1 vdd sg13_hv_pmos w=4u l=0.45u ; cross-coupled PMOS
XM4 on op a2 vdd sg13_hv_pmos w=4u l=0.45u ; cross-coupled PMOS
XM5 op on vss vss sg13_hv_nmos w=2u l=0.45u ; cross-coupled NMOS
XM6 on op vss vss sg13_hv_nmos w=2u l=0.45u ; cross-coupled NMOS
XR1 op ckd vss vss sg13_hv_nmos w=0.5u l=0.45u ; reset to 0 while ckd is high
XR2 on ckd vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1
XR3 a1 ckd vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1 (no memory in a1 between decisions)
XR4 a2 ckd vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1
* hp > hn: XM2 carries more current, a2 and then on rise first, on wins and op is held low
* ---- NOR set-reset latch: q = 1 after on rises, 0 after op rises, held while both are 0 ----
XL1A l1 on vdd vdd sg13_hv_pmos w=1u l=0.45u ; NOR(on, q) -> qb, series PMOS
XL1B qb q l1 vdd sg13_hv_pmos w=1u l=0.45u ; series PMOS
XL1C qb on vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR pull-down
XL1D qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR pull-down
XL2A l2 op vdd vdd sg13_hv_pmos w=1u l=0.45u ; NOR(op, qb) -> q, series PMOS
XL2B q qb l2 vdd sg13_hv_pmos w=1u l=0.45u ; series PMOS
XL2C q op vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR pull-down
XL2D q qb vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR pull-down
* ---- output at 1.2 V: hv inverter on dvdd (its PMOS is off with 1.8 V on the gate) ----
XOP cmp qb dvdd dvdd sg13_hv_pmos w=2u l=0.45u ; cmp = /qb = q
XON cmp qb vss vss sg13_hv_nmos w=1u l=0.45u ; as XOP
* ---- estimated wire capacitance ----
Cwt t vss 1f ; ~10 um
Cwa1 a1 vss 0.5f ; ~5 um
Cwa2 a2 vss 0.5f ; ~5 um
Cwop op vss 1f ; ~10 um
Cwon on vss 1f ; ~10 um
Cwq q vss 1f ; ~10 um
Cwqb qb vss 1f ; ~10 um
Cwl1 l1 vss 0.5f ; ~5 um
Cwl2 l2 vss 0.5f ; ~5 um
Cwck ckd vss 2f ; ~20 um
Cwcb ckb vss 1f ; ~10 um
Cwcm cmp vss 5f ; ~50 um to the logic
.ends ss_cmp
