* ------------------------------------------------------------------------------------------
* fb_div.sp  feedback divider, ring to divclk
* ------------------------------------------------------------------------------------------
* Parent of two cml_div2, lvl_shift and tspc_div678: N = 24, 28 or 32 for nsel1 nsel0 = 00,
* 01, 10. iba and ibb bias the two cml_div2.
.subckt fb_div vdd dvdd vss ckp ckn iba ibb nsel0 nsel1 out
xdva  vdd vss ckp ckn d1p d1n iba cml_div2
xdvb  vdd vss d1p d1n d2p d2n ibb cml_div2
xls   vdd dvdd vss d2p d2n dck lvl_shift
xtspc dvdd vss dck nsel0 nsel1 out tspc_div678
.ends fb_div
