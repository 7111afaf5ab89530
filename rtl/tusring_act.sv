`timescale 1ns/1ps
// tusring_act: the pfd's sticky activity flag, sampled once a reference cycle and cleared after
// each sample (the plan, "Logic"; the review of the plan, R5: the helper's pulses are picoseconds
// wide, so the pfd holds act until act_clr).
//
// The helper's pulses come near the reference edge (clk_l's rising edge, give or take the phase
// error), so act is sampled at clk_l's falling edge, half a cycle after them, and cleared in the
// low half of clk_l only: act_clr rises a flop delay after the falling edge (after the sample,
// so no hold race) and falls with clk_l's rising edge (an AND with ~clk_l), before the next
// pulses. act_clr = (tn ^ tp) & ~clk_l: tn toggles on the falling edge, tp copies it on the
// rising edge, so tn ^ tp is high from the falling edge to the rising edge; the two flops never
// change together, so the XOR does not glitch. The sample then passes two rising-edge flops.
module tusring_act (
  input  logic clk_l,                 // the reference
  input  logic rst_l,                 // clk_l domain's reset
  input  logic act,                   // pfd: helper pulsed since the last act_clr
  output logic act_q,                 // act of the last cycle, synchronised
  output logic act_clr                // to the pfd: clears act, high in clk_l's low half
);
  logic act_n;                        // falling-edge sample (first synchroniser stage)
  logic act_s;                        // second stage
  logic tn, tp;                       // toggles that frame act_clr

  always_ff @(negedge clk_l or negedge rst_l)
    if (!rst_l) begin
      act_n <= 1'b0;
      tn    <= 1'b0;
    end else begin
      act_n <= act;
      tn    <= ~tp;
    end

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      act_s <= 1'b0;
      act_q <= 1'b0;
      tp    <= 1'b0;
    end else begin
      act_s <= act_n;
      act_q <= act_s;
      tp    <= tn;
    end

  assign act_clr = (tn ^ tp) & ~clk_l;
endmodule
