`timescale 1ns/1ps
// tusring_mon: the self-test monitor (the plan, "Logic"; the review of the plan, R7; the second
// review, case 2).
//
// Frequency: divclk counted over windows of W = 640 reference cycles, back to back; a window is
// off when |count - 640| >= 2 (a 0.5% error gives 3.2 counts; lock gives 640, or 639 to 641 with
// an edge on the sampling instant). A window restarts at each sequencer state change (restart),
// except the change from lock to the wait after an act-raised loss of lock: the window running
// then goes on. Only a window begun while `armed` (in lock, or in that wait) may flag: its end
// gives a verdict, `bad` or `good` for one cycle, and the flag pin takes it (1 = off). So the
// window holding an acquisition never flags (R7), and a real error that act catches first is
// still flagged by the window running across the loss (case 2). `clear` (a restart from the
// registers or reset) lowers the flag.
// Phase: cmp's ones tallied over 256 cycles, blocks back to back; `phase` holds the last
// block's tally, 0 to 256 read as 0 to 255 (256 saturates to 255), 128 for an even split.
module tusring_mon #(
  parameter int CW = 12               // width of the divclk count (tusring_count)
) (
  input  logic          clk_l,        // the reference
  input  logic          rst_l,        // clk_l domain's reset
  input  logic          restart,      // start a new window now
  input  logic          armed,        // a window begun now may flag
  input  logic          clear,        // lower the flag (register restart)
  input  logic [CW-1:0] cnt,          // divclk count, synchronised (tusring_count)
  input  logic          cmp_q,        // ss_cmp's decision, synchronised
  output logic          flag,         // monitor flag pin: the last armed window was off
  output logic          bad,          // pulse: an armed window ended off by 2 or more
  output logic          good,         // pulse: an armed window ended within +-1
  output logic [7:0]    phase,        // cmp ones in the last 256 cycles (saturated at 255)
  output logic [CW-1:0] last          // the last window's count (read by the bench)
);
  localparam int W = 640;             // window, reference cycles (the plan: 6.4 us)

  logic [9:0]    t;                   // cycle in the window, 0 to W - 1
  logic [CW-1:0] c0;                  // count at the window's start
  logic [CW-1:0] d;                   // count in the window so far
  logic          arm_w;               // this window began armed
  logic          off;                 // d off by 2 or more
  logic [7:0]    k;                   // cycle in the phase block, 0 to 255
  logic [8:0]    ones;                // cmp ones so far in the block, 0 to 255 before the last

  assign d   = cnt - c0;
  assign off = (d < CW'(W - 1)) || (d > CW'(W + 1));

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      t     <= '0;
      c0    <= '0;
      arm_w <= 1'b0;
      flag  <= 1'b0;
      bad   <= 1'b0;
      good  <= 1'b0;
      last  <= '0;
    end else begin
      bad  <= 1'b0;
      good <= 1'b0;
      if (clear) flag <= 1'b0;
      if (restart) begin
        t     <= '0;
        c0    <= cnt;
        arm_w <= armed;
      end else if (t == 10'(W - 1)) begin
        t     <= '0;
        c0    <= cnt;
        arm_w <= armed;
        last  <= d;
        if (arm_w) begin
          bad  <= off;
          good <= !off;
          flag <= off;
        end
      end else begin
        t <= t + 1'b1;
      end
    end

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      k     <= '0;
      ones  <= '0;
      phase <= 8'd128;
    end else begin
      k <= k + 1'b1;
      if (k == 8'd255) begin
        phase <= (ones + {8'd0, cmp_q} > 9'd255) ? 8'd255 : 8'(ones + {8'd0, cmp_q});
        ones  <= '0;
      end else begin
        ones <= ones + {8'd0, cmp_q};
      end
    end
endmodule
