# Logic: the divclk domain stayed unknown in simulation, and a write right after reset was lost

**Seen** (first runs of the logic bench, Icarus 13, 2026-12-22):
1. The divclk count read X from reset on, every binary step kept no bit, and the search left
   band X on the outputs; the bench's ring then had no frequency. The testbench had declared
   rst_n with an initial value 0, which gives no edge at time 0.
2. The band searches at N = 24 and 28 all ran at N = 32: the bench wrote nsel on the first
   clk_l edge after rst_n rose.

**Cause**:
1. The divclk domain's flops reset on the falling edge of its reset, and its reset synchroniser
   is clocked by divclk, which does not run until the ring is enabled, after reset. With no
   falling edge of rst_n in the simulation, nothing there was ever reset (on silicon the
   asynchronous reset acts on the level, so this is a simulation trap, not a circuit fault).
2. The clk_l domain's reset is released two clk_l edges after rst_n rises
   (`tusring_rstsync`); the register block ignores writes until then.

**Fix**:
1. The testbench drives rst_n low from time 0 by an assignment (an X-to-0 edge); any
   simulation of `tusring_ctrl` (the model's d_cosim run too) must do the same.
2. The register map in `rtl/tusring_regs.sv` says so; the bench waits three clk_l edges after
   the reset's release before its first write.
