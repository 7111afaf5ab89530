* model bench, sampler: iso_buf and ss_sampler as in the IP, fed an ideal ring waveform whose
* phase steps once a cycle; the held difference against that phase is the behavioural sampler's
* curve (bench/model.py fits it). Three copies, one for each N's ring frequency.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
* Input of copy k: a differential sine at the ring's levels (common mode vdd - 0.2 V, amp a
* side), v(inp) - v(inn) = 2 amp sin(2 pi (fk t + phase)); phase = j/nph in cycle j (cycle 0
* settles at phase 0), moved over 0.2 ns from 0.3 ns into each cycle, in the track phase (a
* jump stopped the run at typ: the step in iso_buf's input). clk_s: ideal, vdd
* levels, 50 ps edges, high (track) for the first half of each tcyc cycle; the sampler's
* switches open as it falls through 2/3 vdd. tcyc is shorter than the reference's 10 ns: the
* switches settle on iso_buf in well under a nanosecond (74 fF, about 330 ohm), and the held
* value is read 0.45 ns into the hold. ib pins: ideal 100 uA each (bias_cgm's outputs). The
* pulser and the comparator are left out (the pulser's own run has its charge per held volt).

.param f24 = 2.4e9
.param f28 = 2.8e9
.param f32 = 3.2e9
.param nph = 16           ; phase steps over one ring cycle
.param amp = 0.15         ; ring swing, a side (0.3 V peak to peak)
.param tcyc = 4n
.param tstep = 2p         ; 156 points a cycle at 3.2 GHz (at 4 ps the run stopped near 32 ns at typ: timestep too small in iso_buf)
.param tstop = {(nph+1)*tcyc}

.subckt smp vdd inp inn hp hn clk_s
Iib vdd ib 100u
Xiso vdd 0 inp inn isop ison ib iso_buf
Xsmp vdd 0 isop ison clk_s hp hn ss_sampler
.ends smp

Vdd vdd 0 {vdd}
Bph ph 0 V = min(max(floor(time/tcyc) - 1 + min(max((time - floor(time/tcyc)*tcyc - 0.3n)/0.2n, 0), 1), 0), nph)/nph
Ba24 a24 0 V = vdd - 0.2 + amp*sin(2*pi*(f24*time + v(ph)))
Bb24 b24 0 V = vdd - 0.2 - amp*sin(2*pi*(f24*time + v(ph)))
Ba28 a28 0 V = vdd - 0.2 + amp*sin(2*pi*(f28*time + v(ph)))
Bb28 b28 0 V = vdd - 0.2 - amp*sin(2*pi*(f28*time + v(ph)))
Ba32 a32 0 V = vdd - 0.2 + amp*sin(2*pi*(f32*time + v(ph)))
Bb32 b32 0 V = vdd - 0.2 - amp*sin(2*pi*(f32*time + v(ph)))
Vck clk_s 0 PULSE({vdd} 0 {tcyc/2} 50p 50p {tcyc/2-50p} {tcyc})
X24 vdd a24 b24 p24 n24 clk_s smp
X28 vdd a28 b28 p28 n28 clk_s smp
X32 vdd a32 b32 p32 n32 clk_s smp

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_sspd.dat v(p24) v(n24) v(p28) v(n28) v(p32) v(n32) v(clk_s)
.endc
.end
