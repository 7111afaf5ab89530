`timescale 1ns/1ps
// tusring_regs: the register block, 8 registers of 8 bits on a port synchronous to clk_l
// (the plan, "Logic"). A write takes effect at the clk_l edge where we = 1. rdata is
// registered: after each clk_l edge it shows the register that addr named before that edge.
// The block leaves reset two clk_l edges after rst_n rises (tusring_rstsync): a write before
// that is lost.
//
// Register map (bits not listed read 0 and ignore writes; ro = writes ignored):
//
//  addr name     bits  field        reset  access  meaning
//  0    CTRL     0     run          1      rw      1: the sequencer runs; 0: everything off
//                1     research     1      rw      re-search on loss of lock (monitor flag, lost
//                                                  reference, or no lock within 41 us); 0: wait
//                                                  for lock again on the same band
//                2     use_preset   0      rw      use the preset band for the N in use and skip
//                                                  the band search
//                      A write to CTRL restarts the sequencer.
//  1    NSEL     1:0   nsel         2'b10  rw      2'b00 N = 24, 2'b01 N = 28, 2'b10 N = 32.
//                                                  A write restarts the sequencer. 2'b11 is out of
//                                                  range: refused (nsel unchanged, no restart) and
//                                                  STATUS.nsel_err is set.
//  2    PRE24    4:0   code         18     rw      preset band code for N = 24
//  3    PRE28    4:0   code         12     rw      preset band code for N = 28
//  4    PRE32    4:0   code         6      rw      preset band code for N = 32
//                      (codes in half steps, {band<3:0>, bandh}; reset values: the bands the
//                      tuning bench picks at typ, nearest N * 100 MHz at the preset vctrl
//                      among those that hold it, bands 9, 6 and 3 with bandh low, signoff sim
//                      signoff/tusring.toml tuning --corner typ, 2026-12-22; a starting point
//                      for use_preset, which is not set out of reset: other corners need other
//                      codes)
//  5    STATUS   0     lock         0      ro      lock status (the lock pin)
//                1     flag         0      ro      monitor flag (the flag pin)
//                2     ref_lost     0      w1c     the reference was lost (sticky; write 1 to clear)
//                3     nsel_err     0      w1c     an out-of-range nsel was refused (sticky)
//                4     range_err    0      ro      the last search ended on code 0 or 31 with the
//                                                  target beyond that code's middle (8 of 512
//                                                  counts, 1.6%)
//                7:5   state        0      ro      sequencer: 0 OFF, 1 PRESET, 2 SEARCH, 3 FINAL,
//                                                  4 ACQ (released), 5 LOCK, 6 LOST (tusring_seq)
//  6    BANDGM   4:0   band         16     ro      capacitor bank code in use, {band<3:0>, bandh}
//                7:5   gm           -      ro      pulser gm code in use (gm_table of nsel and
//                                                  the coarse band, band<3:0>)
//  7    PHASE    7:0   ones         128    ro      phase-error sign statistic: ss_cmp's ones in
//                                                  the last block of 256 reference cycles (256
//                                                  reads 255; 128 is an even split; 128 before
//                                                  the first block ends)
module tusring_regs (
  input  logic       clk_l,           // the reference
  input  logic       rst_l,           // clk_l domain's reset
  input  logic [2:0] addr,            // register port
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       run,             // CTRL fields
  output logic       research,
  output logic       use_preset,
  output logic [1:0] nsel,            // NSEL (to the divider)
  output logic [4:0] pre_band,        // the preset code for the nsel in use
  output logic       restart,         // pulse, the cycle after a write to CTRL or NSEL (accepted)
  input  logic       lock,            // status inputs
  input  logic       flag,
  input  logic       lost_s,
  input  logic       range_err,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [2:0] gm,
  input  logic [7:0] phase
);
  localparam logic [2:0] A_CTRL = 3'd0, A_NSEL = 3'd1, A_PRE24 = 3'd2, A_PRE28 = 3'd3,
                         A_PRE32 = 3'd4, A_STATUS = 3'd5, A_BANDGM = 3'd6, A_PHASE = 3'd7;

  logic [4:0] pre24, pre28, pre32;
  logic       ref_lost;               // sticky
  logic       nsel_err;               // sticky
  logic       wr_ctrl, wr_nsel, nsel_ok;
  logic [7:0] rd;

  assign wr_ctrl = we && (addr == A_CTRL);
  assign wr_nsel = we && (addr == A_NSEL);
  assign nsel_ok = (wdata[1:0] != 2'b11);

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      run        <= 1'b1;
      research   <= 1'b1;
      use_preset <= 1'b0;
      nsel       <= 2'b10;
      pre24      <= 5'd18;
      pre28      <= 5'd12;
      pre32      <= 5'd6;
      ref_lost   <= 1'b0;
      nsel_err   <= 1'b0;
      restart    <= 1'b0;
      rdata      <= '0;
    end else begin
      restart <= wr_ctrl || (wr_nsel && nsel_ok);
      if (wr_ctrl) {use_preset, research, run} <= wdata[2:0];
      if (wr_nsel && nsel_ok) nsel <= wdata[1:0];
      if (we && addr == A_PRE24) pre24 <= wdata[4:0];
      if (we && addr == A_PRE28) pre28 <= wdata[4:0];
      if (we && addr == A_PRE32) pre32 <= wdata[4:0];
      // sticky bits: a new event wins over a clear in the same cycle
      if (lost_s)                                  ref_lost <= 1'b1;
      else if (we && addr == A_STATUS && wdata[2]) ref_lost <= 1'b0;
      if (wr_nsel && !nsel_ok)                     nsel_err <= 1'b1;
      else if (we && addr == A_STATUS && wdata[3]) nsel_err <= 1'b0;
      rdata <= rd;
    end

  always_comb
    case (nsel)
      2'b00:   pre_band = pre24;
      2'b01:   pre_band = pre28;
      default: pre_band = pre32;
    endcase

  always_comb
    case (addr)
      A_CTRL:   rd = {5'd0, use_preset, research, run};
      A_NSEL:   rd = {6'd0, nsel};
      A_PRE24:  rd = {3'd0, pre24};
      A_PRE28:  rd = {3'd0, pre28};
      A_PRE32:  rd = {3'd0, pre32};
      A_STATUS: rd = {state, range_err, nsel_err, ref_lost, flag, lock};
      A_BANDGM: rd = {gm, band};
      A_PHASE:  rd = phase;
      default:  rd = '0;
    endcase
endmodule
