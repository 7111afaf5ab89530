* noise bench, sources: .noise of ug, the impulse-sensitivity-weighted sum of the ring nodes'
* short-circuit currents, at one bias point of the cycle (the frozen ring of
* bench/noise_frozen.sp), from 1 kHz to 10 GHz at two points a decade: the 1/f part at the low
* end, the white part up to the carrier and its harmonics; and, from an AC run at 1 kHz, ug's
* response to a unit current into ib (the stages' shared bias line, noise_src_gib.dat): the
* sign of slow bias noise's effect at this phase.
* Run as ngspice is given a corner: a deck that .includes the corner's header and netlist,
* then this file, then .param lines that override the defaults of bench/noise_frozen.sp.
.include noise_frozen.sp

* The frozen ring's first Newton pass can pivot on a singular row (out_buf's replica base at
* slow_hot). Start from gmin stepping, which reaches the same operating point.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 1k 1k
wrdata noise_src_gib.dat real(v(ug)) imag(v(ug))
noise v(ug) iinj dec 2 1k 10g
setplot previous
wrdata noise_src_ug.dat onoise_spectrum
.endc
.end
