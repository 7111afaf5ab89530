`timescale 1ns/1ps
// tusring_refwd: reference-loss watchdog (the plan, "Logic"; the second review, case 5).
//
// The lock status and the registers run on clk_l, which comes from the reference: with the
// reference gone nothing on clk_l can report it. So the watch runs on divclk, which the ring
// keeps running. A counter on clk_l gives a heartbeat, its top bit, which changes every HB_CYC
// clk_l cycles; divclk synchronises it and counts its own edges since the heartbeat last changed.
// LIMIT edges with no change raise `lost` in the divclk domain (320 ns at 100 MHz, in lock).
// lost sets both flops of lost_s at once, with no clk_l edge, and lost_s clears the lock status
// asynchronously (tusring_seq); when the reference returns, the heartbeat moves again, lost
// falls, and lost_s releases only through two clk_l edges: the release is synchronised to clk_l.
module tusring_refwd (
  input  logic clk_l,                 // the reference
  input  logic rst_l,                 // clk_l domain's reset
  input  logic divclk,                // the divided ring clock
  input  logic rst_d,                 // divclk domain's reset
  output logic lost_s                 // reference lost: set asynchronously, released on clk_l
);
  // HB_CYC = 8: each heartbeat level lasts 80 ns, more than three periods of the slowest divclk
  // (47 MHz: band 15 at the slow end of vctrl, slow_hot, N = 32), so divclk sees every level and
  // never aliases it away (a heartbeat that changed every cycle, a 50 MHz square wave, would look
  // still to a divclk near 50 or 100 MHz). LIMIT = 32 divclk edges: at the fastest divclk
  // (204 MHz: band 0 at the fast end, fast_cold, N = 24) the heartbeat changes every 16.3 edges,
  // plus up to 2 of synchroniser delay, so it never reaches 32 while the reference runs; at 47 MHz
  // 32 edges are 680 ns.
  localparam int HB_CYC = 8;
  localparam int LIMIT  = 32;
  localparam int HBW    = $clog2(HB_CYC) + 1;

  logic [HBW-1:0] hbc;                // clk_l domain: heartbeat counter; hb = its top bit
  logic       hb;
  logic [1:0] hb_s;                   // divclk domain: heartbeat through two flops
  logic       hb_p;                   // its previous value, to see a change
  logic [4:0] n;                      // divclk edges since the last change, up to LIMIT - 1
  logic       lost;                   // divclk domain: no heartbeat for LIMIT edges
  logic       ls1;                    // clk_l domain: first flop of the release

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) hbc <= '0;
    else        hbc <= hbc + 1'b1;
  assign hb = hbc[HBW-1];             // a flop output: no glitch crosses; changes every HB_CYC

  always_ff @(posedge divclk or negedge rst_d)
    if (!rst_d) begin
      hb_s <= 2'b00;
      hb_p <= 1'b0;
      n    <= '0;
      lost <= 1'b0;
    end else begin
      hb_s <= {hb_s[0], hb};
      hb_p <= hb_s[1];
      if (hb_s[1] != hb_p) begin
        n    <= '0;
        lost <= 1'b0;
      end else if (n == 5'(LIMIT - 1)) begin
        lost <= 1'b1;
      end else begin
        n <= n + 1'b1;
      end
    end

  // Set at once by lost (no clk_l edge needed); released by two clk_l edges after lost falls.
  always_ff @(posedge clk_l or posedge lost)
    if (lost) begin
      ls1    <= 1'b1;
      lost_s <= 1'b1;
    end else begin
      ls1    <= 1'b0;
      lost_s <= ls1;
    end
endmodule
