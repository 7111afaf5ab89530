`timescale 1ns/1ps
// tusring_count: the divided ring clock counted in its own domain and carried into clk_l in
// Gray code (the plan, "Logic"; the review of the plan, R5: divclk runs at 47 to 213 MHz during
// the search, above what a 100 MHz sampler could count, and in lock it sits a fixed 100 to 200 ps
// from clk_l).
//
// A free-running binary counter on divclk drives a Gray-coded register (a flop output, so no
// glitch crosses); each Gray bit passes a two-flop synchroniser into clk_l, where it is turned
// back to binary. Between two clk_l edges only the one Gray bit that is changing at the sampling
// instant can be caught in flight, so each sample is a true count, old or new: a count taken as
// the difference of two samples W clk_l cycles apart is right within one count. The users
// (search, lock detector, monitor) take such differences, modulo 2^CW.
module tusring_count #(
  parameter int CW = 12               // 4096: above the largest window count (640 reference cycles
                                      // of divclk at 213 MHz, the fastest band at fast_cold, N = 24:
                                      // 1363), so a difference modulo 2^CW is unambiguous
) (
  input  logic          divclk,       // the divided ring clock
  input  logic          rst_d,        // divclk domain's reset (tusring_rstsync)
  input  logic          clk_l,        // the reference (control clock)
  input  logic          rst_l,        // clk_l domain's reset
  output logic [CW-1:0] cnt           // divclk edges counted, in binary, synchronous to clk_l
);
  logic [CW-1:0] bin, bin_nx;         // divclk domain: binary count
  logic [CW-1:0] gray;                // divclk domain: its Gray code, registered
  logic [CW-1:0] gray_l;              // clk_l domain: the Gray code after the synchroniser

  assign bin_nx = bin + 1'b1;

  always_ff @(posedge divclk or negedge rst_d)
    if (!rst_d) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_nx;
      gray <= bin_nx ^ (bin_nx >> 1);
    end

  tusring_sync #(.W(CW)) u_sync (.clk(clk_l), .rst_n(rst_l), .d(gray), .q(gray_l));

  // Gray to binary: bit k is the XOR of the Gray bits k and above.
  for (genvar k = 0; k < CW; k++) begin : g_bin
    assign cnt[k] = ^gray_l[CW-1:k];
  end
endmodule
