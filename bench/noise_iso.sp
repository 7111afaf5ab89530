* noise bench, iso_buf: its own differential output noise at the sampling instant. In lock the
* sampler holds iso_buf's output at the ring's zero crossing, where the limiting pair is
* balanced: so iso_buf is held balanced here (both inputs at the ring's common mode, its
* inputs AC-coupled anyway), with the loads of bench/model_ring_sub.sp (90 fF a side: the
* sampler's switches and hold), ib an ideal 100 uA. .noise of outp - outn from 1 MHz to
* 20 GHz, integrated (onoise_total, V): what the sampler holds of it, less the switch's
* filtering (an upper bound). KLU off (the kit notes). The ring's own noise is the ring's
* phase noise, not counted here.
* Run as ngspice is given a corner: a deck that .includes the corner's header and netlist,
* then this file, then .param lines that override the defaults below.
.option rshunt=1e9        ; as the other noise decks
.option sparse            ; KLU off

.param vcm = 1.55         ; the ring's common mode (V), from bench/noise_isf.sp's copy

Vdd vdd 0 {vdd}
Vin inp 0 {vcm} ac 1
Vinn inn 0 {vcm}
Iiso vdd ibi 100u
Xiso vdd 0 inp inn outp outn ibi iso_buf
Cisp outp 0 90f
Cisn outn 0 90f

.control
noise v(outp,outn) vin dec 10 1meg 20g
print onoise_total
.endc
.end
