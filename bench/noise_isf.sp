* noise bench, impulse sensitivity: two copies of ring_vco with the IP's own taps (rtap,
* bench/model_ring_sub.sp) in one band at one vctrl: R unkicked (the reference, and the bias
* points of the cycle for bench/noise_src.sp) and A, kicked on node o1p. Kick k lands at a
* different phase of the cycle: kicks are (msp + 1/nk) cycles apart, so nk kicks of qa step
* through one cycle, and msp cycles let the amplitude settle before the next
* (bench/noise_ring.py checks that the phase has settled). Two more kicks of qb follow, near
* the phases of the first two: the linearity check. The ring phase each kick leaves is the
* shift of A's crossings against R's between kicks: Gamma(x). Trap, 200 steps a cycle (the
* kit notes). A third copy for the second size would cost half the run again: in a trial at
* typ (2026-12-23, three copies with the tap estimate, rtest) 0.5 and 1 fC shifted the phase
* in the ratio 0.5000.
* Run as ngspice is given a corner: a deck that .includes the corner's header and netlist,
* then this file, then .param lines that override the defaults below.
.include model_ring_sub.sp

* rtap of bench/model_ring_sub.sp with the ring's bias current a parameter: the frequency
* pre-run (bench/noise_ring.py) gives A a slightly larger ib to measure df/dib, the frequency's
* sensitivity to slow noise on the stages' shared bias line; the kick run gives both 300 uA
.subckt rtapi vdd vctrl o1p o1n band=0 ibr=300u
Ibr vdd ib dc {ibr}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vbh bh 0 0
XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco
Iiso vdd ibi 100u
Xiso vdd 0 o1p o1n isop ison ibi iso_buf
Cisp isop 0 90f
Cisn ison 0 90f
Idv vdd ibd 100u
Xdv vdd 0 o1n o1p d1p d1n ibd cml_div2
Cdvp d1p 0 10f
Cdvn d1n 0 10f
Iob vdd ibo 100u
Xob vdd 0 o2p o2n ckp ckn ibo out_buf
Cop ckp 0 200f
Con ckn 0 200f
Cd2p o2p 0 8f  ; dummy for the second tap on pair 2
Cd2n o2n 0 8f
Cd3p o3p 0 16f ; dummies for both taps on pair 3
Cd3n o3n 0 16f
.ends rtapi

* 1 Gohm from every node to ground, as bench/model_ring.sp (the operating point with the
* IP's taps fails at fast_cold without it); 1 nA at 1 V moves no crossing measured
.option rshunt=1e9
.option method=trap

.param band = 3           ; the band that holds fvco at the corner (given by the caller)
.param vc = 0.83          ; that band's lock point (V)
.param fvco = 3.2g        ; the expected frequency: sets the step, the kick spacing and width
.param qa = 1f            ; kick charge (C): 7.5 mV on o1p's ~134 fF, 5% of its swing
.param qb = 0.5f          ; the last two kicks: the linearity check
.param iba = 300u         ; ring A's bias current (the pre-run: 309u)
.param dla = 0            ; current into each stage's ladder top, ring A (the ladder's slope run)
.param dlr = 0            ; the same, ring R
.param nk = 20            ; kicks of qa: one every 1/nk of a cycle across the cycle
.param msp = 4            ; whole cycles between kicks: the shift settles to 0.05% in 3
.param tset = 3n          ; start-up from the initial condition before the first kick
.param tstep = {1/(200*fvco)}          ; 200 steps a cycle
.param tsp = {(msp+1/nk)/fvco}         ; kick spacing
.param tkw = {2*tstep}                 ; kick: flat 2 steps, 1-step edges (3 steps of charge)
.param tstop = {tset+(nk+2)*tsp}

Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
XR vdd vctrl rp rn rtapi band={band} ibr=300u
XA vdd vctrl ap an rtapi band={band} ibr={iba}
* the ladder's slope run: a small current into the top of every stage's varactor ladder (r6),
* stepping the ladder's current one way in A and the other way in R
Ila1 0 xa.xr.xs1.r6 dc {dla}
Ila2 0 xa.xr.xs2.r6 dc {dla}
Ila3 0 xa.xr.xs3.r6 dc {dla}
Ilr1 0 xr.xr.xs1.r6 dc {dlr}
Ilr2 0 xr.xr.xs2.r6 dc {dlr}
Ilr3 0 xr.xr.xs3.r6 dc {dlr}
* the kicks: current into o1p, charge = I (tkw + tstep); nk of qa every tsp from tset, then
* two of qb
Ika 0 ap PULSE(0 {qa/(tkw+tstep)} {tset} {tstep} {tstep} {tkw} {tsp} {nk})
Ikb 0 ap PULSE(0 {qb/(tkw+tstep)} {tset+nk*tsp} {tstep} {tstep} {tkw} {tsp} 2)
* the same start for both: node pair 1 0.4 V apart
.ic v(rp)={vdd-0.05} v(rn)={vdd-0.45} v(ap)={vdd-0.05} v(an)={vdd-0.45}

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata noise_isf.dat v(rp)-v(rn) v(ap)-v(an) v(ap)-v(rp) v(rp) v(rn) v(xr.o2p) v(xr.o2n) v(xr.o3p) v(xr.o3n)
.endc
.end
