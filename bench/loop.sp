* loop bench: the whole transistor loop (tusring) at one corner
* ------------------------------------------------------------------------------------------
* loop.sp  whole transistor loop from a preset bank code
* ------------------------------------------------------------------------------------------
* Included after the corner's header and netlist, then .param overrides.
.include ../spice/ring_vco.sp
.include ../spice/fb_div.sp
.include ../spice/tusring.sp
.include loop_top.sp
