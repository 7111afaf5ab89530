* tusring: the whole loop with ideal blocks, N = 32 from a preset band and preset vctrl.
* The ring is a phase integrator: its excess phase theta (rad) integrates 2*pi*Kvco*(vctrl - v0)
* plus the preset band's frequency error; its output is A*sin(2*pi*fout*t + theta). The sampler
* is an ideal switch and hold cap, the pulser a transconductance gated for Tp, the helper a
* dead-zone PFD and charge pump averaged over a reference cycle, the filter R1, C1 and C2.
* Run: ngspice -b model/loop_ideal.sp   (prints lock_us; writes no waveform)

.param fref=100e6 nn=32 fout={nn*fref} tref={1/fref}
.param kvco=300e6         ; Hz/V, the ring's gain near 3.2 GHz (ring bench)
.param v0=0.9             ; preset vctrl (loop filter's divider)
.param ferr=10e6          ; the preset band's error at v0, Hz (+0.3 %)
.param theta0=2.0         ; initial excess phase, rad
.param amp=0.2            ; held amplitude A_s, V
.param gm=100e-6          ; pulser transconductance, A/V
.param tp=1.5e-9          ; pulse width
.param r1=5.4k c1=40p c2=2p
.param icp=300e-6 dz=75e-12

* ring: excess phase on a 1 F capacitor (theta in volts = rad), output around its nominal phase
Cth th 0 1 ic={theta0}
Bth 0 th I = 2*3.14159265*(kvco*(v(vctrl)-v0) + ferr)
Bring ring 0 V = amp*sin(2*3.14159265*fout*time + v(th))

* sampler: tracks while clk_s is high, holds from the reference's rising edge (t = k*tref)
Vclks clks 0 PULSE(1.8 0 0 10p 10p {tref/2-10p} {tref})
Ssmp ring hold clks 0 swmod
.model swmod sw vt=0.9 vh=0.01 ron=50 roff=1e12
Chold hold 0 150f

* pulser: gm*(hold) for Tp after the sampling edge, out of vctrl when the ring is early
Vtp tpw 0 PULSE(0 1 0.2n 10p 10p {tp} {tref})
Bpul vctrl 0 I = gm*v(hold)*v(tpw)

* helper: divided-clock timing error te (s), wrapped to one reference period, through the dead zone
Bte te 0 V = v(th)/(2*3.14159265*fout)
Btw tw 0 V = v(te) - tref*floor(v(te)/tref + 0.5)
Bfll vctrl 0 I = icp/tref*( (v(tw) > dz) ? (v(tw)-dz) : ((v(tw) < -dz) ? (v(tw)+dz) : 0) )

* loop filter
R1 vctrl vz {r1}
C1 vz 0 {c1} ic={v0}
C2 vctrl 0 {c2} ic={v0}

.tran 5p 3u uic
.control
run
meas tran thfin avg v(th) from=2.5u to=3u
let dev = abs(v(th) - thfin)/(2*3.14159265*3.2e9)*1e12
meas tran lock_s when dev=10 fall=last
let lock_us = lock_s*1e6
print lock_us
meas tran vfin avg v(vctrl) from=2.5u to=3u
.endc
.end
