# Divider cells: operating points failed with the HBT's self-heating node

**Seen.** With the kit's npn13G2 defaults (selft = 1), the operating point of the divider
chain with ref_buf failed at fast_cold (gmin and source stepping both failed, "The
temperature limiting function received NaN"), and ref_buf's transient start failed at
slow_hot. Each cell alone converged. At 125 C even one diode-connected npn13G2 fed by a
resistor prints the NaN message.

**Cause.** In the first Newton iterations the VBIC thermal node receives a NaN power; in a
small deck the iteration recovers, in a larger one it does not.

**Fix.** The npn13G2 instances of cml_div2, lvl_shift and ref_buf take `selft=0`. No device
here dissipates more than about 0.5 mW, a few kelvin of self-heating and a few mV of VBE
(the kit's own note on switching self-heating on puts the line at 1 mW per Nx=1 device).
With it the operating points converge at all three corners, with or without the other cells.
Other blocks with npn13G2 (ring, iso_buf, out_buf) may meet the same failure in the loop.
