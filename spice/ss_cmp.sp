* ss_cmp: clocked comparator on the held sample (sign of hp - hn), for the logic's phase
* statistic. A PMOS-input StrongARM latch (hp/hn sit near 0.4 V) reads its own copy of the held
* sample: two NMOS switches connect its inputs to hp/hn while ckd is high (track) and open about
* 0.3 ns after clk_s falls, once the sampler holds; the latch evaluates two inverters later (cke
* low), so its kick lands on its own input nodes and not on the hold capacitors, which the pulser
* reads during its pulse. Only the switches' turn-off charge reaches the hold nodes, common-mode
* and before the pulse. A NOR set-reset latch holds the decision through the reset; an sg13_hv
* inverter on dvdd gives cmp at 1.2 V.
* cmp = 1 when hp > hn at the sampling instant; it changes once a cycle, ~1 to ~2 ns after clk_s
* falls (typical), inside the 5 ns hold.
.subckt ss_cmp vdd dvdd vss hp hn clk_s cmp
* ---- clock: the input switches open (ckd low), then the latch evaluates (cke low) ----
XD1P ckb clk_s vdd vdd sg13_hv_pmos w=2u l=0.45u ; load on clk_s ~6 fF
XD1N ckb clk_s vss vss sg13_hv_nmos w=1u l=0.45u ; as XD1P
XD2P ckd ckb vdd vdd sg13_hv_pmos w=2u l=0.45u ; drives the input switches and the next inverter
XD2N ckd ckb vss vss sg13_hv_nmos w=1u l=0.45u ; as XD2P (its falling edge opens the input switches)
XD3P ckc ckd vdd vdd sg13_hv_pmos w=2u l=0.45u ; delay: the switches are open before the latch moves
XD3N ckc ckd vss vss sg13_hv_nmos w=1u l=0.45u ; as XD3P
XD4P cke ckc vdd vdd sg13_hv_pmos w=6u l=0.45u ; drives tail and reset gates (~20 fF)
XD4N cke ckc vss vss sg13_hv_nmos w=4u l=0.45u ; as XD4P (falling edge starts the decision)
* ---- input switches and the latch's own hold nodes ----
XSWP ip ckd hp vss sg13_hv_nmos w=1u l=0.45u ; closed in track; with XCIP ~35 ps at slow_hot, so the copy settles on the held value in the ~0.3 ns before the switch opens (0.5u with 9 fF lagged by up to 4 mV there)
XSWN in ckd hn vss sg13_hv_nmos w=1u l=0.45u ; as XSWP
XCIP ip vss cap_cmim w=1.5u l=1.5u ; ~5 fF with the input gate: the latch's kick moves ip, not hp; little load on hp in track
XCIN in vss cap_cmim w=1.5u l=1.5u ; as XCIP
* ---- StrongARM, PMOS input ----
XMT t cke vdd vdd sg13_hv_pmos w=8u l=0.45u ; tail, on while cke is low (hold)
XM1 a1 ip t vdd sg13_hv_pmos w=2u l=0.45u ; input, on the switched copy of hp
XM2 a2 in t vdd sg13_hv_pmos w=2u l=0.45u ; as XM1
XM3 op on a1 vdd sg13_hv_pmos w=4u l=0.45u ; cross-coupled PMOS
XM4 on op a2 vdd sg13_hv_pmos w=4u l=0.45u ; cross-coupled PMOS
XM5 op on vss vss sg13_hv_nmos w=2u l=0.45u ; cross-coupled NMOS
XM6 on op vss vss sg13_hv_nmos w=2u l=0.45u ; cross-coupled NMOS
XR1 op cke vss vss sg13_hv_nmos w=0.5u l=0.45u ; reset to 0 while cke is high
XR2 on cke vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1
XR3 a1 cke vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1 (no memory in a1 between decisions)
XR4 a2 cke vss vss sg13_hv_nmos w=0.5u l=0.45u ; as XR1
* ip > in: XM2 carries more current, a2 and then on rise first, on wins and op is held low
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
Cwck ckd vss 1f ; ~10 um
Cwcc ckc vss 1f ; ~10 um
Cwce cke vss 2f ; ~20 um
Cwip ip vss 0.5f ; ~5 um
Cwin in vss 0.5f ; ~5 um
Cwcb ckb vss 1f ; ~10 um
Cwcm cmp vss 5f ; ~50 um to the logic
.ends ss_cmp
