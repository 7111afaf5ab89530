* loop bench: the settling run, behavioural ring and divider
* ------------------------------------------------------------------------------------------
* loop_settle.sp  loop with behavioural ring and divider
* ------------------------------------------------------------------------------------------
* Every other block of tusring is the transistor circuit. Included after the corner's header
* and netlist, then .param overrides.
.include loop_beh.sp
.include ../spice/tusring.sp
.include loop_top.sp
