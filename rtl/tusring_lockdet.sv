`timescale 1ns/1ps
// tusring_lockdet: lock and loss-of-lock detection (the plan, "Logic").
//
// Lock: a window of LW = 64 reference cycles with act clear on every cycle and the detector's
// own divclk count within +-1 of 64 (the review of the plan, R7: the lock detector keeps its own
// count, apart from the monitor's). Windows run back to back from each restart (a sequencer
// state change); `ok` pulses at the end of each window that passes.
// Loss of lock: act on 4 or more of the last 16 cycles (`loss`, a level). The history is
// emptied at each restart, so acquisition's act does not count against a new lock.
module tusring_lockdet #(
  parameter int CW = 12               // width of the divclk count (tusring_count)
) (
  input  logic          clk_l,        // the reference
  input  logic          rst_l,        // clk_l domain's reset
  input  logic          restart,      // the sequencer entered a state: start again
  input  logic          act_q,        // act, synchronised (tusring_act)
  input  logic [CW-1:0] cnt,          // divclk count, synchronised (tusring_count)
  output logic          ok,           // pulse: a clean window ended
  output logic          loss,         // act on 4 of the last 16 cycles
  output logic [CW-1:0] last          // the last window's count (read by the bench)
);
  localparam int LW   = 64;           // window, reference cycles (the plan: act clear for 64)
  localparam int HIST = 16;           // loss: act on NLOSS of the last HIST cycles
  localparam int NLOSS = 4;

  logic [5:0]      t;                 // cycle in the window, 0 to LW - 1
  logic [CW-1:0]   c0;                // count at the window's start
  logic [CW-1:0]   d;                 // count in the window so far
  logic            dirty;             // act seen in this window
  logic [HIST-1:0] hist;              // act of the last 16 cycles
  logic [4:0]      nact;              // ones in hist, 0 to 16

  assign d    = cnt - c0;
  assign loss = (nact >= 5'(NLOSS));

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      t     <= '0;
      c0    <= '0;
      dirty <= 1'b0;
      hist  <= '0;
      nact  <= '0;
      ok    <= 1'b0;
      last  <= '0;
    end else if (restart) begin
      t     <= '0;
      c0    <= cnt;
      dirty <= 1'b0;
      hist  <= '0;
      nact  <= '0;
      ok    <= 1'b0;
    end else begin
      hist <= {hist[HIST-2:0], act_q};
      nact <= nact + {4'd0, act_q} - {4'd0, hist[HIST-1]};
      if (t == 6'(LW - 1)) begin
        t     <= '0;
        c0    <= cnt;
        last  <= d;
        ok    <= !dirty && !act_q && (d >= CW'(LW - 1)) && (d <= CW'(LW + 1));
        dirty <= 1'b0;
      end else begin
        t     <= t + 1'b1;
        dirty <= dirty | act_q;
        ok    <= 1'b0;
      end
    end
endmodule
