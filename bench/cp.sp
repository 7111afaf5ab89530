* cp bench: fll_cp alone, the helper's charge pump. Three pumps, their outputs held by sources
* at vctrl 0.5, 0.9 and 1.3 V, take the same up and dn pulses: cycles 0 and 1 idle (the charge
* into vctrl with both inputs low), then up pulses of 0.1, 0.2, 0.5, 1 and 2 ns, one a 10 ns
* cycle (2 ns into it), then dn pulses of the same widths. Each pump's ib gets an ideal 100 uA
* (bias_cgm's output, from its own source: vdd and dvdd carry the pumps' own currents). up and dn are ideal 1.2 V pulses with 20 ps edges into 10 fF (the pfd's
* gates and wire).
* Run it as ngspice is given a corner: header ($SIGNOFF_HEADER), netlist ($SIGNOFF_NETLIST),
* then this file; bench/cp.py sets the file name of the data (.param-free: the widths are here).
* Writes cp.dat: time, i(Vo5), i(Vo9), i(Vo13), i(Vdd), i(Vdvd).

.param tcyc = 10n
.param t0 = 2n
.param tr = 20p

Vdd vdd 0 {vdd}
Vdvd dvdd 0 {dvdd}
Vup up 0 PWL(0 0
+ {2*tcyc+t0} 0 {2*tcyc+t0+tr} {dvdd} {2*tcyc+t0+tr+0.1n} {dvdd} {2*tcyc+t0+2*tr+0.1n} 0
+ {3*tcyc+t0} 0 {3*tcyc+t0+tr} {dvdd} {3*tcyc+t0+tr+0.2n} {dvdd} {3*tcyc+t0+2*tr+0.2n} 0
+ {4*tcyc+t0} 0 {4*tcyc+t0+tr} {dvdd} {4*tcyc+t0+tr+0.5n} {dvdd} {4*tcyc+t0+2*tr+0.5n} 0
+ {5*tcyc+t0} 0 {5*tcyc+t0+tr} {dvdd} {5*tcyc+t0+tr+1n} {dvdd} {5*tcyc+t0+2*tr+1n} 0
+ {6*tcyc+t0} 0 {6*tcyc+t0+tr} {dvdd} {6*tcyc+t0+tr+2n} {dvdd} {6*tcyc+t0+2*tr+2n} 0)
Vdn dn 0 PWL(0 0
+ {7*tcyc+t0} 0 {7*tcyc+t0+tr} {dvdd} {7*tcyc+t0+tr+0.1n} {dvdd} {7*tcyc+t0+2*tr+0.1n} 0
+ {8*tcyc+t0} 0 {8*tcyc+t0+tr} {dvdd} {8*tcyc+t0+tr+0.2n} {dvdd} {8*tcyc+t0+2*tr+0.2n} 0
+ {9*tcyc+t0} 0 {9*tcyc+t0+tr} {dvdd} {9*tcyc+t0+tr+0.5n} {dvdd} {9*tcyc+t0+2*tr+0.5n} 0
+ {10*tcyc+t0} 0 {10*tcyc+t0+tr} {dvdd} {10*tcyc+t0+tr+1n} {dvdd} {10*tcyc+t0+2*tr+1n} 0
+ {11*tcyc+t0} 0 {11*tcyc+t0+tr} {dvdd} {11*tcyc+t0+tr+2n} {dvdd} {11*tcyc+t0+2*tr+2n} 0)
Cup up 0 10f
Cdn dn 0 10f

Vbias vbias 0 {vdd}
Iib5 vbias ib5 100u
Iib9 vbias ib9 100u
Iib13 vbias ib13 100u
Vo5 o5 0 0.5
Vo9 o9 0 0.9
Vo13 o13 0 1.3
X5 vdd dvdd 0 up dn o5 ib5 fll_cp
X9 vdd dvdd 0 up dn o9 ib9 fll_cp
X13 vdd dvdd 0 up dn o13 ib13 fll_cp

.option reltol=1e-4 abstol=1e-14
.tran 5p {12*tcyc} 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata cp.dat i(Vo5) i(Vo9) i(Vo13) i(Vdd) i(Vdvd)
.endc
.end
