`timescale 1ns/1ps
// tusring_ctrl: the control logic of tusring (the plan, "Logic" and "Blocks and ports"), on
// sg13g2_stdcell. Two clock domains: clk_l (the 100 MHz reference) runs the sequencer, band
// search, lock detection, registers and monitor; divclk (the divided ring) runs only the count
// (tusring_count) and the reference-loss watch (tusring_refwd). Everything that crosses goes
// through a synchroniser or Gray code (the review of the plan, R5); the two clocks are
// asynchronous to each other in the constraints.
//
//   tusring_rstsync x2  power-on reset into each domain (asynchronous assert, synchronous release)
//   tusring_count       divclk counted, carried to clk_l in Gray code
//   tusring_refwd       divclk-domain watchdog: reference lost (second review, case 5)
//   tusring_act         act sampled and cleared (act_clr) once a cycle, synchronised
//   tusring_sync        cmp synchronised
//   tusring_lockdet     lock (64 clean cycles, count within +-1), loss (act on 4 of 16)
//   tusring_seq         sequencer and band search; lock status
//   tusring_mon         monitor: 640-cycle windows, flag; cmp tally (phase statistic)
//   tusring_regs        8 x 8 register block (the map is in its header)
//   gm_table            gm code from nsel and the coarse band in use (second review, case 3; generated)
module tusring_ctrl (
  input  logic       clk_l,    // 100 MHz, from ref_buf (the reference); the control clock
  input  logic       rst_n,    // asynchronous power-on reset, active low
  input  logic       divclk,   // the divided ring clock from tspc_div678 (f_ring / N)
  input  logic       act,      // the pfd's sticky activity flag (helper pulsed since act_clr)
  input  logic       cmp,      // ss_cmp's decision on the held sample (1.2 V, changes once a reference cycle)
  input  logic [2:0] addr,     // register port, synchronous to clk_l
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,     // to tusring: bank code in half steps, {band<3:0>, bandh} (0 fastest, 31 slowest)
  output logic [1:0] nsel,     // to tusring: 2'b00 N = 24, 2'b01 N = 28, 2'b10 N = 32 (tspc /6 /7 /8 after two /2)
  output logic [2:0] gm,       // to tusring: pulser gm code, from the table indexed by N and band
  output logic       en_ring, en_ss, en_fll, preset, act_clr,
  output logic       lock,     // lock status pin (cleared asynchronously when the reference is lost)
  output logic       flag      // monitor flag pin (a window's count off by 2 or more)
);
  localparam int CW = 12;      // count width (tusring_count)

  logic          rst_l, rst_d;            // each domain's reset
  logic [CW-1:0] cnt;                     // divclk count in clk_l
  logic          lost_s;                  // reference lost
  logic          act_q, cmp_q;            // synchronised inputs
  logic          lk_ok, lk_loss;
  logic          mon_bad, mon_good;
  logic [7:0]    phase;
  logic [CW-1:0] lk_last, mon_last;       // last window counts (read by the bench)
  logic          run, research, use_preset, restart;
  logic [4:0]    pre_band;
  logic [2:0]    state;
  logic          enter, range_err;
  logic          mon_restart, armed;
  logic [2:0]    gm_nx;

  tusring_rstsync u_rst_l (.clk(clk_l),  .arst_n(rst_n), .rst_n(rst_l));
  tusring_rstsync u_rst_d (.clk(divclk), .arst_n(rst_n), .rst_n(rst_d));

  tusring_count #(.CW(CW)) u_count (.divclk(divclk), .rst_d(rst_d), .clk_l(clk_l), .rst_l(rst_l),
                                    .cnt(cnt));

  tusring_refwd u_refwd (.clk_l(clk_l), .rst_l(rst_l), .divclk(divclk), .rst_d(rst_d),
                         .lost_s(lost_s));

  tusring_act u_act (.clk_l(clk_l), .rst_l(rst_l), .act(act), .act_q(act_q), .act_clr(act_clr));

  tusring_sync #(.W(1)) u_cmp (.clk(clk_l), .rst_n(rst_l), .d(cmp), .q(cmp_q));

  tusring_lockdet #(.CW(CW)) u_lock (.clk_l(clk_l), .rst_l(rst_l), .restart(enter),
                                     .act_q(act_q), .cnt(cnt), .ok(lk_ok), .loss(lk_loss),
                                     .last(lk_last));

  tusring_seq #(.CW(CW)) u_seq (.clk_l(clk_l), .rst_l(rst_l), .restart(restart), .run(run),
                                .research(research), .use_preset(use_preset),
                                .pre_band(pre_band), .cnt(cnt), .lk_ok(lk_ok),
                                .lk_loss(lk_loss), .mon_bad(mon_bad), .mon_good(mon_good),
                                .lost_s(lost_s), .state(state), .enter(enter), .band(band),
                                .en_ring(en_ring), .en_ss(en_ss), .en_fll(en_fll),
                                .preset(preset), .lock(lock), .range_err(range_err));

  // The monitor's window restarts at every state entry except LOST (entered from LOCK when act
  // raises a loss: that window goes on, case 2). A window begun in LOCK or LOST may flag.
  assign mon_restart = enter && (state != 3'd6);
  assign armed       = (state == 3'd5) || (state == 3'd6);

  tusring_mon #(.CW(CW)) u_mon (.clk_l(clk_l), .rst_l(rst_l), .restart(mon_restart),
                                .armed(armed), .clear(restart), .cnt(cnt), .cmp_q(cmp_q),
                                .flag(flag), .bad(mon_bad), .good(mon_good), .phase(phase),
                                .last(mon_last));

  tusring_regs u_regs (.clk_l(clk_l), .rst_l(rst_l), .addr(addr), .wdata(wdata), .we(we),
                       .rdata(rdata), .run(run), .research(research), .use_preset(use_preset),
                       .nsel(nsel), .pre_band(pre_band), .restart(restart), .lock(lock),
                       .flag(flag), .lost_s(lost_s), .range_err(range_err), .state(state),
                       .band(band), .gm(gm), .phase(phase));

  // gm from the table, registered so that the pulser's switches see no decoding glitch: it
  // follows band and nsel one clk_l cycle later. The table is indexed by N and the coarse
  // band, band<3:0>, so both codes of a coarse band take its entry.
  gm_table u_gm (.nsel(nsel), .band(band[4:1]), .gm(gm_nx));

  always_ff @(posedge clk_l or negedge rst_l)
    if (!rst_l) gm <= 3'd0;
    else        gm <= gm_nx;
endmodule
