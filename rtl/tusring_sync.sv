`timescale 1ns/1ps
// tusring_sync: two-flop synchroniser into the clock clk, W bits wide (the plan, "Logic"; the
// review of the plan, R5). Each bit is synchronised on its own, so it serves a level (act, cmp)
// or a Gray-coded count, in which only one bit changes at a time. Two flops give the first a
// whole clk period to resolve; at 100 MHz that is ample on sg13g2_stdcell.
module tusring_sync #(
  parameter int W = 1                 // bits synchronised side by side
) (
  input  logic         clk,           // destination clock
  input  logic         rst_n,         // the destination domain's reset (asynchronous, active low)
  input  logic [W-1:0] d,             // from another clock domain
  output logic [W-1:0] q              // d two clk edges later
);
  logic [W-1:0] s1;                   // first stage: may go metastable, resolves within a period

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
