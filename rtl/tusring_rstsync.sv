`timescale 1ns/1ps
// tusring_rstsync: reset synchroniser for one clock domain. The domain's reset asserts at once
// with the power-on reset rst_n (no clock needed) and releases two clk edges after rst_n rises,
// so that every flop of the domain leaves reset on the same edge.
module tusring_rstsync (
  input  logic clk,                   // the domain's clock (clk_l or divclk)
  input  logic arst_n,                // power-on reset pin, asynchronous, active low
  output logic rst_n                  // the domain's reset: asynchronous assert, synchronous release
);
  logic s1;                           // first stage of the release (two flops: as tusring_sync)

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
endmodule
