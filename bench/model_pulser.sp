* model bench, pulser: three ss_pulser, at gm codes 1, 2 and 4 (its three output segments; a
* code's charge is the sum of its segments'), read ideal held levels that step once a
* reference cycle from -vmax to +vmax (nst steps); the charge each delivers into vctrl a
* cycle, against the held difference, is the behavioural pulser's gain, offset and linearity.
* Run it as ngspice is given a corner: header, netlist, this file, then .param overrides.
* hp = vcm + dv/2, hn = vcm - dv/2 (vcm the hold nodes' common mode from the sampler run),
* changed 0.5 ns into each cycle; clk_s as in bench/model_sspd.sp (falls at 5 ns of each 10 ns
* cycle); en high; ib ideal 100 uA; each output into its own source at vc.

.param vcm = 0.35         ; hold nodes' common mode (bench/model.py sets the sampler run's)
.param vmax = 0.12        ; largest held difference
.param nst = 7            ; levels from -vmax to +vmax
.param vc = 0.8           ; vctrl
.param tcyc = 10n
.param tstep = 10p        ; the simulator's step control resolves the pulse's edges
.param tstop = {(nst+0.5)*tcyc} ; ends half a cycle on (a run ending on the clk_s edge at nst tcyc stopped: timestep too small)

.subckt pcode vdd hp hn clk_s vo code=4
Iib vdd ib 100u
Ven en 0 {vdd}
Vg2 g2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vg1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg0 g0 0 {vdd*(code-2*floor(code/2))}
X vdd 0 hp hn clk_s en g2 g1 g0 vo ib ss_pulser
.ends pcode

Vdd vdd 0 {vdd}
Bdv dv 0 V = vmax*(2*min(max(floor((time - 0.5n)/tcyc), 0), nst-1)/(nst-1) - 1)
Bhp hp 0 V = vcm + v(dv)/2
Bhn hn 0 V = vcm - v(dv)/2
Vck clk_s 0 PULSE({vdd} 0 5n 50p 50p {tcyc/2-50p} {tcyc})
Vo1 o1 0 {vc}
Vo2 o2 0 {vc}
Vo4 o4 0 {vc}
X1 vdd hp hn clk_s o1 pcode code=1
X2 vdd hp hn clk_s o2 pcode code=2
X4 vdd hp hn clk_s o4 pcode code=4

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata model_pulser.dat i(vo1) i(vo2) i(vo4) v(dv)
.endc
.end
