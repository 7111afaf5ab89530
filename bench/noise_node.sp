* noise bench, node currents: .noise of each ring node's short-circuit current alone (u1p to
* u3n of the frozen ring, bench/noise_frozen.sp) at one bias point, 1 kHz to 10 GHz: the
* sources' white and 1/f parts node by node and their envelope over the cycle.
* Run as ngspice is given a corner: a deck that .includes the corner's header and netlist,
* then this file, then .param lines that override the defaults of bench/noise_frozen.sp.
.include noise_frozen.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(u1p) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u1p.dat onoise_spectrum
noise v(u1n) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u1n.dat onoise_spectrum
noise v(u2p) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u2p.dat onoise_spectrum
noise v(u2n) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u2n.dat onoise_spectrum
noise v(u3p) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u3p.dat onoise_spectrum
noise v(u3n) iinj dec 2 1k 10g
setplot previous
wrdata noise_node_u3n.dat onoise_spectrum
.endc
.end
