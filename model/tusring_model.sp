* tusring_model.sp: the behavioural loop in the phase domain
* A plain ngspice deck fragment: a run deck .includes it, then model/logic.sp (the control
* logic through d_cosim) or its own fixed controls, then .param lines that override the
* defaults below (ngspice takes a parameter's last definition), then .tran and its outputs.
* bench/model.py measures the blocks at the corner and sets every parameter from them; the
* defaults here are round figures of the typical corner, for reading.
*
* The loop's equations:
*   ring       T(code, vctrl) = pb[code] + pv(vctrl), f = fs/T      (model/ring_phase.va; code in
*              half steps, 2 band<3:0> + bandh, 0 to 31;
*              pv: the varactor as 25 slices, C-V steps every 50 mV)
*              th' = f - N fref (cycles), thd' = f/N - fref (cycles)
*   sampler    at each sampling instant t_k = k Tref (the reference edge, a breakpoint), the
*              ring's phase is N k + th(t_k), so the held difference is H(th(t_k)),
*              H(x) = h0 + sum over n = 1..3 of hcn cos(2 pi n x) + hsn sin(2 pi n x)
*              (iso_buf and ss_sampler's held value against the ring's phase, fitted)
*   comparator cmp = (held > 0), decided tcmp after t_k, once a reference cycle
*   pulser     charge into vctrl q(code) = qo[code] + qv[code] held, delivered over tpw from
*              t_k + ton, en_ss high; code = gm (ss_pulser: hp > hn charges vctrl up)
*   helper     divclk rises dpath after the ring crossing it counts (thd + fref t - f dpath/N
*              through an integer; N the run's ratio); clk_d rises dcd after t_k; a tri-state PFD of two flops
*              (D high, reset when both are set) whose up (dn) passes only when clk_d leads
*              divclk (divclk leads clk_d) by more than dzup (dzdn); the pump then delivers
*              icup (te + eup) (icdn (te + edn)): the pfd's pulse is as wide as the error te,
*              and fll_cp stretches it by e; act is set by a passed pulse until act_clr
*              (both sources fade out within 50 mV of their output range's ends, vclo and vchi)
*   filter     R1 + 1/(s C1) in parallel with 1/(s C2); preset closes a switch from C1 (rsc) to
*              pm, the preset level ps behind rpm, and vctrl follows; ps rises to vpre
*              with tsu from the first preset (model/loop_filter.va)
* Forcing (the monitor's test): at tfrz the ring's vctrl is held where it is and fs steps
* from fscale to fscale ferr (the sampler path dead, the loop unable to correct it); at trel
* both are released. tfrz beyond the run: no forcing.
* Drift: fs is also multiplied by dr, which ramps from 1 at tdr0
* to fdr at tdr1 (a slow drift of the ring's process and temperature); fdr = 1: none.
* Reference phase step (the agreement run): from tstp on, every reference edge (the sampling
* instant, the pulse window, clk_d, clk_l) comes dtref later, so the sampler sees the ring's
* phase N fref dtref further on (dph, in ring cycles) and the output settles dtref later.

* ---- parameters ----
.param fref = 100e6 tref = {1/fref}
.param ratio = 32                 ; the run's N: th counts against N fref
.param fscale = 1                 ; process factor on every band's frequency
.param ferr = 1.005 tfrz = 1 trel = 2   ; forced error (factor), its start and release (s)
.param fdr = 1 tdr0 = 1 tdr1 = 2      ; drift: fs times a ramp from 1 (tdr0) to fdr (tdr1)
.param tstp = 1 dtref = 0           ; reference phase step: edges dtref later from tstp (s)
.param pb0 = 248p pb1 = 254.5p pb2 = 261p pb3 = 267.5p pb4 = 274p pb5 = 280.5p pb6 = 287p pb7 = 293.5p
.param pb8 = 300p pb9 = 306.5p pb10 = 313p pb11 = 319.5p pb12 = 326p pb13 = 332.5p pb14 = 339p
.param pb15 = 345.5p pb16 = 352p pb17 = 358.5p pb18 = 365p pb19 = 371.5p pb20 = 378p pb21 = 384.5p
.param pb22 = 391p pb23 = 397.5p pb24 = 404p pb25 = 410.5p pb26 = 417p pb27 = 423.5p pb28 = 430p
.param pb29 = 436.5p pb30 = 443p pb31 = 449.5p
* the varactor's 25 slices (s of period each), centred every 50 mV from 0.3 to 1.5 V (ring_phase.va)
.param sl0 = 0 sl1 = 0 sl2 = 0 sl3 = 0 sl4 = 0 sl5 = 0 sl6 = 0 sl7 = 0 sl8 = 0 sl9 = 0 sl10 = 2p
.param sl11 = 4p sl12 = 6p sl13 = 8p sl14 = 6p sl15 = 4p sl16 = 2p sl17 = 0 sl18 = 0 sl19 = 0
.param sl20 = 0 sl21 = 0 sl22 = 0 sl23 = 0 sl24 = 0
.param h0 = 0 hc1 = 0 hs1 = 0.118 hc2 = 0 hs2 = 0 hc3 = 0 hs3 = 0   ; held difference (V)
.param tcmp = 1n
.param ton = 1.8n tpw = 1.3n      ; pulser window after t_k
.param qo1 = 0 qo2 = 0 qo3 = 0 qo4 = 0 qo5 = 0 qo6 = 0 qo7 = 0       ; pulser charge at zero held (C)
.param qv1 = 53f qv2 = 106f qv3 = 159f qv4 = 212f qv5 = 265f qv6 = 318f qv7 = 371f   ; C per V
.param icup = 100u icdn = 100u eup = 0.3n edn = 0.3n dzup = 75p dzdn = 75p
.param dpath = 400p dcd = 400p    ; divider path delay; clk_d after t_k
.param r1 = 5.4k c1 = 40p c2 = 2p vpre = 0.48 rpm = 1.3k rsc = 0.4k tsu = 50n
.param cold = 0                   ; 1: C1, vctrl and the preset level start at 0 V (power-up)
.param vclo = 0.2 vchi = {vdd-0.2}  ; the pulser's and the pump's output range (their sources' compliance)
.param vdd = 1.8
.param th0 = 0 cnt0 = 0           ; the ring's phase at t = 0 (cycles) and the divider's count state (0 to N - 1)
.param tdig = 1p                  ; every digital gate and bridge: 1 ps

* ---- ring ----
Vfs0 fs0 0 PWL(0 {fscale} {tfrz} {fscale} {tfrz+1n} {fscale*ferr} {trel} {fscale*ferr} {trel+1n} {fscale})
Vdr dr 0 PWL(0 1 {tdr0} 1 {tdr1} {fdr})
Bfs fs 0 V = v(fs0)*v(dr)
Vfz frz 0 PWL(0 1 {tfrz} 1 {tfrz+0.1n} 0 {trel} 0 {trel+0.1n} 1)
Bfz vctrl vring I = v(frz)*(v(vctrl) - v(vring))/100
Cfz vring 0 1p
* The divider divides by the run's N (ratio): its edges stay on ring crossings, as the real
* divider's do whatever the count did before; a phase integrated at a changing N would not.
* bench/model.py checks that the logic's nsel (ns1a, ns0a) ends at the run's N.
Vnd ndiv 0 {ratio}
Nring vring bha b0a b1a b2a b3a ndiv fs th thd fo ringm
.model ringm ring_phase fnom={ratio*fref} fref={fref}
+ pb0={pb0} pb1={pb1} pb2={pb2} pb3={pb3} pb4={pb4} pb5={pb5} pb6={pb6} pb7={pb7}
+ pb8={pb8} pb9={pb9} pb10={pb10} pb11={pb11} pb12={pb12} pb13={pb13} pb14={pb14} pb15={pb15}
+ pb16={pb16} pb17={pb17} pb18={pb18} pb19={pb19} pb20={pb20} pb21={pb21} pb22={pb22} pb23={pb23}
+ pb24={pb24} pb25={pb25} pb26={pb26} pb27={pb27} pb28={pb28} pb29={pb29} pb30={pb30} pb31={pb31}
+ a0={sl0} a1={sl1} a2={sl2} a3={sl3} a4={sl4} a5={sl5} a6={sl6} a7={sl7} a8={sl8} a9={sl9}
+ a10={sl10} a11={sl11} a12={sl12} a13={sl13} a14={sl14} a15={sl15} a16={sl16} a17={sl17}
+ a18={sl18} a19={sl19} a20={sl20} a21={sl21} a22={sl22} a23={sl23} a24={sl24}
* the divider counts ring crossings (the falling one, at a phase of 0.5): its phase starts one
* of N whole counts (cnt0) from the crossing before th0, thd = (th - 0.5 - cnt0)/N
.ic v(th)={th0} v(thd)={(th0-0.5-cnt0)/ratio} v(ndiv)={ratio} v(fs)={fscale}

* ---- reference: sampling instants t_k = k tref (clk_s falls), the pulser's window, clk_d
* (dcd after t_k); clk_l rises at t_k and the comparator's strobe tcmp later (digital, for the
* logic and the comparator alone: the fewer analog edges, the fewer time steps). clk_d stays a
* source (as a digital delay the loop did not lock) and falls as clk_s rises, sharing its steps.
Vcks0 cks0 0 PULSE(1 0 {tref} 1p 1p {tref/2-1p} {tref})
Vpw0 pw0 0 PULSE(0 1 {tref+ton} 1p 1p {tpw-1p} {tref})
Vckd0 ckd0 0 PULSE(0 1 {tref+dcd} 1p 1p {tref/2-dcd-1p} {tref})
Vcks1 cks1 0 PULSE(1 0 {tref+dtref} 1p 1p {tref/2-1p} {tref})
Vpw1 pw1 0 PULSE(0 1 {tref+ton+dtref} 1p 1p {tpw-1p} {tref})
Vckd1 ckd1 0 PULSE(0 1 {tref+dcd+dtref} 1p 1p {tref/2-dcd-1p} {tref})
Vstp stp 0 PWL(0 0 {tstp} 0 {tstp+1p} 1)
Bcks cks 0 V = v(stp) > 0.5 ? v(cks1) : v(cks0)
Bpw pw 0 V = v(stp) > 0.5 ? v(pw1) : v(pw0)
Bckd ckd 0 V = v(stp) > 0.5 ? v(ckd1) : v(ckd0)
Bdph dph 0 V = v(stp)*ratio*fref*dtref
aadk [cks ckd] [cks_d ckd_d] adcz
.model adcz adc_bridge in_low=0.5 in_high=0.5 rise_delay={tdig} fall_delay={tdig}
ackl cks_d clk_l invm
astb clk_l stb_d stbm
.model stbm d_buffer rise_delay={tcmp} fall_delay={tcmp}

* ---- sampler and comparator ----
* the ring's phase at the (possibly stepped) sampling instant, in cycles
Bths ths 0 V = v(th) + v(dph)
Bh hsrc 0 V = v(ensa)*(h0 + hc1*cos(2*pi*v(ths)) + hs1*sin(2*pi*v(ths))
+ + hc2*cos(4*pi*v(ths)) + hs2*sin(4*pi*v(ths)) + hc3*cos(6*pi*v(ths)) + hs3*sin(6*pi*v(ths)))
Bsmp hsrc held I = v(cks)*(v(hsrc) - v(held))/50
Chold held 0 74f
aadhh [held] [heldp] adch
.model adch adc_bridge in_low=1u in_high=1u rise_delay={tdig} fall_delay={tdig}
acmp heldp stb_d null null cmp null dffm

* ---- pulser ----
Bcode code 0 V = floor(v(g0a) + 2*v(g1a) + 4*v(g2a) + 0.5)
Bqo qo 0 V = v(code) < 0.5 ? 0 : v(code) < 1.5 ? qo1 : v(code) < 2.5 ? qo2 : v(code) < 3.5 ? qo3
+ : v(code) < 4.5 ? qo4 : v(code) < 5.5 ? qo5 : v(code) < 6.5 ? qo6 : qo7
Bqv qv 0 V = v(code) < 0.5 ? 0 : v(code) < 1.5 ? qv1 : v(code) < 2.5 ? qv2 : v(code) < 3.5 ? qv3
+ : v(code) < 4.5 ? qv4 : v(code) < 5.5 ? qv5 : v(code) < 6.5 ? qv6 : qv7
Bpul 0 vctrl I = v(ensa)*v(pw)*(v(qo) + v(qv)*v(held))/tpw*v(room)

* ---- helper: divided clock, pfd with its dead zone, charge pump, act ----
Bdiv divs 0 V = 0.5 + 0.5*tanh(40*sin(2*pi*(fref*time + v(thd) - v(fo)*1e9*dpath/v(ndiv))))
Rdiv divs divf 100
Cdiv divf 0 10f
aadd [divf] [divclk] adcz
Vone onea 0 1
aone [onea] [one] adcz
afu one ckd_d null prst qu null dffm
afd one divclk null prst qd null dffm
.model dffm d_dff clk_delay={tdig} set_delay={tdig} reset_delay={tdig}
aboth [qu qd] both andm
.model andm d_and rise_delay={tdig} fall_delay={tdig}
aenb en_fll enfb invm
.model invm d_inverter rise_delay={tdig} fall_delay={tdig}
arst [both enfb] prst orm
.model orm d_or rise_delay={tdig} fall_delay={tdig}
adzu qu qudz dzum
.model dzum d_buffer rise_delay={dzup} fall_delay={tdig}
adzd qd qddz dzdm
.model dzdm d_buffer rise_delay={dzdn} fall_delay={tdig}
aqdb qd qdb invm
aqub qu qub invm
aupg [qudz qu qdb] upg and3m
adng [qddz qd qub] dng and3m
.model and3m d_and rise_delay={tdig} fall_delay={tdig}
* the rest of each pulse: a one-shot of dz + e (flop set by the pulse, reset dz + e later)
aosu one upg null uosr uos null dffm
aosud uos uosr osum
.model osum d_buffer rise_delay={dzup+eup} fall_delay={tdig}
aosd one dng null dosr dos null dffm
aosdd dos dosr osdm
.model osdm d_buffer rise_delay={dzdn+edn} fall_delay={tdig}
apmp [upg uos dng dos] [upga uosa dnga dosa] dacm
.model dacm dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={tdig} t_fall={tdig}
Bcp 0 vctrl I = icup*(v(upga) + v(uosa))*v(roomu) - icdn*(v(dnga) + v(dosa))*v(roomd)
aany [upg dng] anyp orm
aact one anyp null act_clr act null dffm

* ---- the sources' compliance: their current fades over the last 50 mV before vclo, vchi ----
Broomu roomu 0 V = 0.5*(1 - tanh((v(vctrl) - vchi)/0.025))
Broomd roomd 0 V = 0.5*(1 + tanh((v(vctrl) - vclo)/0.025))
Broom room 0 V = v(roomu)*v(roomd)

* ---- loop filter ----
Nlf vctrl n1 prea pps lfm
.model lfm loop_filter r1={r1} c1={c1} c2={c2} vpre={vpre} rpm={rpm} rsc={rsc} tsu={tsu}
.ic v(vctrl)={(1-cold)*vpre} v(n1)={(1-cold)*vpre} v(pps)={(1-cold)*vpre} v(vring)={(1-cold)*vpre}

* ---- controls into the analog model (0/1 V) ----
adac [bandh band0 band1 band2 band3 gm0 gm1 gm2 nsel0 nsel1 en_ss en_fll preset]
+ [bha b0a b1a b2a b3a g0a g1a g2a ns0a ns1a ensa enfa prea] dacc
.model dacc dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
