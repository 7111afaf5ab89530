* ------------------------------------------------------------------------------------------
* loop_beh.sp  behavioural ring_vco and fb_div for the settling run
* ------------------------------------------------------------------------------------------
* bench/loop.py sets every parameter below from the model's fits at the corner (the period
* table and varactor slices of bench/model_blocks.py, the divider's delay) and from the ring's
* node waveform in the transistor loop's hold run. The ring's phase against the N fref grid is
* the global node thring (cycles), the ring's frequency the global node fring (GHz).
.global thring fring

* ---- parameters ----------------------------------------------------------------------
.param pbb  = 312.5                 ; the code's period at the slices' midpoints (ps)
.param vw   = 0.05                  ; slice width (V)
* slice depths (ps), centred every 50 mV from 0.3 V
.param sl0  = 0 sl1  = 0 sl2  = 0 sl3  = 0 sl4  = 0 sl5  = 0 sl6  = 0 sl7  = 0 sl8  = 0
.param sl9  = 0 sl10 = 0 sl11 = 0 sl12 = 0 sl13 = 0 sl14 = 0 sl15 = 0 sl16 = 0 sl17 = 0
.param sl18 = 0 sl19 = 0 sl20 = 0 sl21 = 0 sl22 = 0 sl23 = 0 sl24 = 0
.param th0  = 0                     ; ring phase at t = 0 (cycles)
.param cnt0 = 0                     ; divider count at t = 0 (cycles of the ring)
.param dpath = 400p                 ; counted ring crossing to divclk rising
.param rout = 100                   ; the fitted waveform already holds the taps' load
* node waveform: a common level and three harmonics of the phase, o1p (wp) and o1n (wn)
.param wp0 = 1.55 wpc1 = 0 wps1 = 0.15 wpc2 = 0 wps2 = 0 wpc3 = 0 wps3 = 0
.param wn0 = 1.55 wnc1 = 0 wns1 = -0.15 wnc2 = 0 wns2 = 0 wnc3 = 0 wns3 = 0

* ---- ring -------------------------------------------------------------------------------
* Phase 0 is a falling crossing of o1p - o1n, the crossing that the divider counts. Pair 2
* lags pair 1 by 2/3 of a cycle and pair 3 by 1/3, as three inverting stages place them.
.subckt ring_vco vdd vss vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n
* The bank code is static in the run (pbb): b0 to b3 and bh are not read. vctrl carries no
* varactor load here, as in the model.
* the three stages' mirror diodes on ib
XQB ib ib eb vss npn13G2 Nx=3
XRB eb vss vss rppd w=3u l=3.5u

* period (ps) and frequency
Bper per vss V = pbb - (
+ sl0*tanh((v(vctrl)-0.30)/vw) + sl1*tanh((v(vctrl)-0.35)/vw) + sl2*tanh((v(vctrl)-0.40)/vw) +
+ sl3*tanh((v(vctrl)-0.45)/vw) + sl4*tanh((v(vctrl)-0.50)/vw) + sl5*tanh((v(vctrl)-0.55)/vw) +
+ sl6*tanh((v(vctrl)-0.60)/vw) + sl7*tanh((v(vctrl)-0.65)/vw) + sl8*tanh((v(vctrl)-0.70)/vw) +
+ sl9*tanh((v(vctrl)-0.75)/vw) + sl10*tanh((v(vctrl)-0.80)/vw) +
+ sl11*tanh((v(vctrl)-0.85)/vw) + sl12*tanh((v(vctrl)-0.90)/vw) +
+ sl13*tanh((v(vctrl)-0.95)/vw) + sl14*tanh((v(vctrl)-1.00)/vw) +
+ sl15*tanh((v(vctrl)-1.05)/vw) + sl16*tanh((v(vctrl)-1.10)/vw) +
+ sl17*tanh((v(vctrl)-1.15)/vw) + sl18*tanh((v(vctrl)-1.20)/vw) +
+ sl19*tanh((v(vctrl)-1.25)/vw) + sl20*tanh((v(vctrl)-1.30)/vw) +
+ sl21*tanh((v(vctrl)-1.35)/vw) + sl22*tanh((v(vctrl)-1.40)/vw) +
+ sl23*tanh((v(vctrl)-1.45)/vw) + sl24*tanh((v(vctrl)-1.50)/vw))/2
Bfr fring vss V = 1e3/v(per)

* phase: 1 nF integrates the frequency error, held through the operating point
Vgo go vss PWL(0 0 1p 1)
Bth vss thring I = v(go)*1n*(1e9*v(fring) - ratio*fref)
Cth thring vss 1n

* node pairs
B1p a1p vss V = wp0 + wpc1*cos(2*pi*(ratio*fref*time + v(thring)))
+ + wps1*sin(2*pi*(ratio*fref*time + v(thring))) + wpc2*cos(4*pi*(ratio*fref*time + v(thring)))
+ + wps2*sin(4*pi*(ratio*fref*time + v(thring))) + wpc3*cos(6*pi*(ratio*fref*time + v(thring)))
+ + wps3*sin(6*pi*(ratio*fref*time + v(thring)))
B1n a1n vss V = wn0 + wnc1*cos(2*pi*(ratio*fref*time + v(thring)))
+ + wns1*sin(2*pi*(ratio*fref*time + v(thring))) + wnc2*cos(4*pi*(ratio*fref*time + v(thring)))
+ + wns2*sin(4*pi*(ratio*fref*time + v(thring))) + wnc3*cos(6*pi*(ratio*fref*time + v(thring)))
+ + wns3*sin(6*pi*(ratio*fref*time + v(thring)))
B2p a2p vss V = wp0 + wpc1*cos(2*pi*(ratio*fref*time + v(thring) - 2/3))
+ + wps1*sin(2*pi*(ratio*fref*time + v(thring) - 2/3))
B2n a2n vss V = wn0 + wnc1*cos(2*pi*(ratio*fref*time + v(thring) - 2/3))
+ + wns1*sin(2*pi*(ratio*fref*time + v(thring) - 2/3))
B3p a3p vss V = wp0 + wpc1*cos(2*pi*(ratio*fref*time + v(thring) - 1/3))
+ + wps1*sin(2*pi*(ratio*fref*time + v(thring) - 1/3))
B3n a3n vss V = wn0 + wnc1*cos(2*pi*(ratio*fref*time + v(thring) - 1/3))
+ + wns1*sin(2*pi*(ratio*fref*time + v(thring) - 1/3))
R1p a1p o1p {rout}
R1n a1n o1n {rout}
R2p a2p o2p {rout}
R2n a2n o2n {rout}
R3p a3p o3p {rout}
R3n a3n o3n {rout}
.ends ring_vco
.ic v(thring) = {th0}

* ---- divider ----------------------------------------------------------------------------
* divclk rises dpath after every N-th counted crossing: its phase is the ring's over N, taken
* dpath earlier, less the count held at t = 0. The gain of 100 gives edges of about 30 ps.
.subckt fb_div vdd dvdd vss ckp ckn iba ibb nsel0 nsel1 out
* the two cml_div2 bias diodes
XQA iba iba ea vss npn13G2 Nx=1 selft=0
XRA ea vss vss rppd w=0.5u l=3.62u
XQB ibb ibb eb vss npn13G2 Nx=1 selft=0
XRB eb vss vss rppd w=0.5u l=3.62u

Bout out vss V = v(dvdd)/2*(1 + tanh(100*sin(2*pi*(fref*time
+ + (v(thring) - cnt0 - 1e9*v(fring)*dpath)/ratio))))
.ends fb_div
