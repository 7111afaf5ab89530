`timescale 1ns/1ps
// tusring_seq: the start-up sequencer and the band search (the plan, "Logic"; the review of the
// plan, R6 and R7; the second review, cases 2 and 5).
//
// States (the status register's state field):
//   0 OFF     reset, or run = 0: everything off. Out of reset (run = 1) it goes to PRESET.
//   1 PRESET  ring on, loop filter preset to its vctrl; PRESET_CYC cycles for the bias and the
//             filter to settle. Band: the preset code (skip search) or 16, the search's first try.
//   2 SEARCH  binary search, preset held: 5 steps, bits 4 to 1 (the coarse bank bits) and then
//             bit 0 (the half-LSB bit bandh), each SETTLE cycles for the ring to settle on the
//             trial code and STEP_CNT cycles of divclk count. A count above 64 (ring faster than
//             N * fref) keeps the bit (a higher code is a slower band).
//   3 FINAL   the found code, then its half-step neighbour on the target's side, each SETTLE +
//             FINAL_CNT cycles; the one whose count is nearer 512 is kept (ties keep the found
//             code).
//   4 ACQ     preset released, helper and sampler on (the release); the lock detector runs.
//             Lock on its first clean window. No lock in ACQ_CYC cycles: a re-search if the
//             control register asks for one, else the wait goes on.
//   5 LOCK    lock status set.
//   6 LOST    lock lost by act (4 of 16 cycles): the monitor's window running at the loss goes
//             on, and the next one too (the first may hold only the last few cycles of an error);
//             a bad verdict of either, or a lost reference, is a loss as in LOCK; two good verdicts
//             (the frequency held) go back to ACQ to re-lock without a search.
// A loss in LOCK or LOST by a monitor flag or a lost reference goes to PRESET (a re-search) when
// the control register's re-search bit is set, else to ACQ. A lost reference in PRESET, SEARCH or
// FINAL starts again from PRESET, and the state is held there until the reference is back.
// A register restart (a write to the control register, or an accepted write to nsel) goes to
// PRESET (run = 1) or OFF.
//
// The band code is 5 bits in half steps, band[4:0] = {band<3:0>, bandh} (0 fastest, 31 slowest).
// Timing from entry to PRESET to the release (ACQ): PRESET_CYC + 5 (SETTLE + STEP_CNT) +
// 2 (SETTLE + FINAL_CNT) = 32 + 360 + 1040 = 1432 cycles (14.32 us), or 32 + 360 + 520 = 912
// when the found code's count is exactly 512 or it is code 0 or 31 with the target beyond it;
// PRESET_CYC = 32 with the preset band. Lock is then declared at the end of the first clean
// 64-cycle window of the lock detector.
//
// The lock status (lock pin) is a flop set on entry to LOCK and cleared on leaving it; lost_s
// clears it asynchronously (the second review, case 5), and its release reaches the flop only
// through lost_s's clk_l flops, so the pin rises again only on a clk_l edge, after a new lock.
module tusring_seq #(
  parameter int CW = 12               // width of the divclk count (tusring_count)
) (
  input  logic          clk_l,        // the reference
  input  logic          rst_l,        // clk_l domain's reset
  input  logic          restart,      // register restart (pulse)
  input  logic          run,          // control register: run
  input  logic          research,     // control register: re-search on loss of lock
  input  logic          use_preset,   // control register: use the preset band, skip the search
  input  logic [4:0]    pre_band,     // the preset code for the N in use
  input  logic [CW-1:0] cnt,          // divclk count, synchronised (tusring_count)
  input  logic          lk_ok,        // lock detector: a clean window ended (pulse)
  input  logic          lk_loss,      // lock detector: act on 4 of 16 cycles
  input  logic          mon_bad,      // monitor: an armed window ended off (pulse)
  input  logic          mon_good,     // monitor: an armed window ended within +-1 (pulse)
  input  logic          lost_s,       // reference lost (tusring_refwd): async set, sync release
  output logic [2:0]    state,        // sequencer state (above)
  output logic          enter,        // pulse: first cycle in a state just entered (or re-entered)
  output logic [4:0]    band,         // capacitor bank code in use, {band<3:0>, bandh}
  output logic          en_ring,      // ring and bias on
  output logic          en_ss,        // sampler path (pulser) on
  output logic          en_fll,       // frequency helper (pfd, charge pump) on
  output logic          preset,       // loop filter held at its preset vctrl
  output logic          lock,         // lock status (the lock pin)
  output logic          range_err     // the last search ended on code 0 or 31, target beyond it
);
  localparam logic [2:0] S_OFF = 3'd0, S_PRESET = 3'd1, S_SEARCH = 3'd2, S_FINAL = 3'd3,
                         S_ACQ = 3'd4, S_LOCK = 3'd5, S_LOST = 3'd6;

  localparam int PRESET_CYC = 32;     // 320 ns: bias start-up and the filter's preset
  localparam int SETTLE     = 8;      // 80 ns on a new band before counting: the ring settles in a
                                      // few of its cycles; this also covers the 2-cycle lag of the
                                      // synchronised count
  localparam int STEP_CNT   = 64;     // binary step count (the plan): +-1 count is +-1.6%
  localparam int FINAL_CNT  = 512;    // final count (R6): +-1 count is +-0.2%
  localparam int ACQ_CYC    = 4096;   // 41 us without lock: a re-search (if enabled)
  localparam int EDGE_CNT   = 8;      // range_err: target beyond the end band's centre by 1.6%

  logic [11:0]   tmr, tmr_nx;         // cycles in the current state or step
  logic [2:0]    state_nx;
  logic          enter_nx;
  logic [4:0]    band_nx;
  logic [2:0]    step, step_nx;       // search step: the bit under trial
  logic [4:0]    code, code_nx;       // search: bits kept so far
  logic          phb, phb_nx;         // FINAL: 0 = the found code, 1 = its neighbour
  logic [4:0]    found, found_nx;     // FINAL: the code the binary steps found
  logic [CW-1:0] da, da_nx;           // FINAL: the found band's count over FINAL_CNT
  logic [CW-1:0] c0, c0_nx;           // count at the start of a count window
  logic          nverd, nverd_nx;     // LOST: one good verdict seen
  logic          range_nx;
  logic          lost_q;              // lost_s, registered for the state logic
  logic          lock_aclr;           // lock's asynchronous clear

  logic [CW-1:0] d;                   // count in the current window
  logic [CW-1:0] db;                  // FINAL: |count - 512| of the neighbour
  logic [CW-1:0] dea;                 // FINAL: |count - 512| of the found band
  logic [4:0]    kept;                // FINAL: the code kept
  logic [CW-1:0] kc;                  // FINAL: the kept band's count

  assign d   = cnt - c0;
  assign dea = (da > CW'(FINAL_CNT)) ? da - CW'(FINAL_CNT) : CW'(FINAL_CNT) - da;
  assign db  = (d > CW'(FINAL_CNT)) ? d - CW'(FINAL_CNT) : CW'(FINAL_CNT) - d;
  assign kept = (db < dea) ? band : found;
  assign kc   = (db < dea) ? d : da;

  // Where a loss of lock (monitor flag, lost reference) or a lock time-out goes.
  function automatic logic [2:0] after_loss(input logic rs);
    after_loss = rs ? S_PRESET : S_ACQ;
  endfunction

  always_comb begin
    state_nx = state;
    enter_nx = 1'b0;
    tmr_nx   = tmr + 1'b1;
    band_nx  = band;
    step_nx  = step;
    code_nx  = code;
    phb_nx   = phb;
    found_nx = found;
    da_nx    = da;
    c0_nx    = c0;
    nverd_nx = nverd;
    range_nx = range_err;

    case (state)
      S_OFF:
        if (run) begin
          state_nx = S_PRESET;
          enter_nx = 1'b1;
          tmr_nx   = '0;
        end
      S_PRESET:
        if (tmr == 12'(PRESET_CYC - 1)) begin
          tmr_nx   = '0;
          enter_nx = 1'b1;
          if (use_preset) begin
            state_nx = S_ACQ;
            band_nx  = pre_band;
            range_nx = 1'b0;
          end else begin
            state_nx = S_SEARCH;
            step_nx  = 3'd4;
            code_nx  = 5'd0;
            band_nx  = 5'b10000;
          end
        end
      S_SEARCH:
        if (tmr == 12'(SETTLE - 1)) begin
          c0_nx = cnt;
        end else if (tmr == 12'(SETTLE + STEP_CNT - 1)) begin
          tmr_nx = '0;
          // too fast: keep the trial bit (band is code with the trial bit set)
          code_nx = (d > CW'(STEP_CNT)) ? band : code;
          if (step != 3'd0) begin
            step_nx = step - 1'b1;
            band_nx = code_nx | (5'd1 << (step - 1'b1));
          end else begin
            state_nx = S_FINAL;
            enter_nx = 1'b1;
            found_nx = code_nx;
            band_nx  = code_nx;
            phb_nx   = 1'b0;
          end
        end
      S_FINAL:
        if (tmr == 12'(SETTLE - 1)) begin
          c0_nx = cnt;
        end else if (tmr == 12'(SETTLE + FINAL_CNT - 1)) begin
          tmr_nx = '0;
          if (!phb) begin
            da_nx = d;
            if ((d > CW'(FINAL_CNT) && found != 5'd31) || (d < CW'(FINAL_CNT) && found != 5'd0)) begin
              phb_nx  = 1'b1;
              band_nx = (d > CW'(FINAL_CNT)) ? found + 5'd1 : found - 5'd1;
            end else begin
              state_nx = S_ACQ;
              enter_nx = 1'b1;
              range_nx = (found == 5'd31 && d >= CW'(FINAL_CNT + EDGE_CNT))
                      || (found == 5'd0 && d <= CW'(FINAL_CNT - EDGE_CNT));
            end
          end else begin
            state_nx = S_ACQ;
            enter_nx = 1'b1;
            band_nx  = kept;
            range_nx = (kept == 5'd31 && kc >= CW'(FINAL_CNT + EDGE_CNT))
                    || (kept == 5'd0 && kc <= CW'(FINAL_CNT - EDGE_CNT));
          end
        end
      S_ACQ:
        if (lk_ok) begin
          state_nx = S_LOCK;
          enter_nx = 1'b1;
          tmr_nx   = '0;
        end else if (tmr == 12'(ACQ_CYC - 1)) begin
          tmr_nx   = '0;
          state_nx = after_loss(research);
          enter_nx = 1'b1;
        end
      S_LOCK:
        if (mon_bad) begin
          state_nx = after_loss(research);
          enter_nx = 1'b1;
          tmr_nx   = '0;
        end else if (lk_loss) begin
          state_nx = S_LOST;
          enter_nx = 1'b1;
          tmr_nx   = '0;
          nverd_nx = 1'b0;
        end
      S_LOST:
        if (mon_bad) begin
          state_nx = after_loss(research);
          enter_nx = 1'b1;
          tmr_nx   = '0;
        end else if (mon_good) begin
          if (nverd) begin
            state_nx = S_ACQ;
            enter_nx = 1'b1;
            tmr_nx   = '0;
          end else begin
            nverd_nx = 1'b1;
          end
        end
      default: begin
        state_nx = S_OFF;
        enter_nx = 1'b1;
      end
    endcase

    // A lost reference: as a loss of lock (LOCK, LOST, ACQ) or a fresh start (PRESET to FINAL),
    // held while lost_s stays high.
    if (lost_q && state != S_OFF) begin
      state_nx = (research || state == S_PRESET || state == S_SEARCH || state == S_FINAL)
                 ? S_PRESET : S_ACQ;
      enter_nx = 1'b1;
      tmr_nx   = '0;
    end

    // A register restart overrides all.
    if (restart) begin
      state_nx = run ? S_PRESET : S_OFF;
      enter_nx = 1'b1;
      tmr_nx   = '0;
    end

    // Entering PRESET: the preset band, or the search's first trial.
    if (enter_nx && state_nx == S_PRESET) band_nx = use_preset ? pre_band : 5'b10000;
  end

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) begin
      state     <= S_OFF;
      enter     <= 1'b0;
      tmr       <= '0;
      band      <= 5'b10000;
      step      <= 3'd4;
      code      <= '0;
      phb       <= 1'b0;
      found     <= '0;
      da        <= '0;
      c0        <= '0;
      nverd     <= 1'b0;
      range_err <= 1'b0;
      lost_q    <= 1'b0;
      en_ring   <= 1'b0;
      en_ss     <= 1'b0;
      en_fll    <= 1'b0;
      preset    <= 1'b0;
    end else begin
      state     <= state_nx;
      enter     <= enter_nx;
      tmr       <= tmr_nx;
      band      <= band_nx;
      step      <= step_nx;
      code      <= code_nx;
      phb       <= phb_nx;
      found     <= found_nx;
      da        <= da_nx;
      c0        <= c0_nx;
      nverd     <= nverd_nx;
      range_err <= range_nx;
      lost_q    <= lost_s;
      // outputs registered from the next state, so the analog blocks see no decoding glitch
      en_ring   <= (state_nx != S_OFF);
      preset    <= (state_nx == S_PRESET) || (state_nx == S_SEARCH) || (state_nx == S_FINAL);
      en_ss     <= (state_nx == S_ACQ) || (state_nx == S_LOCK) || (state_nx == S_LOST);
      en_fll    <= (state_nx == S_ACQ) || (state_nx == S_LOCK) || (state_nx == S_LOST);
    end

  assign lock_aclr = lost_s | ~rst_l;

  always_ff @(posedge clk_l or posedge lock_aclr)
    if (lock_aclr) lock <= 1'b0;
    else           lock <= (state_nx == S_LOCK);
endmodule
