`timescale 1ns/1ps
// ---------------------------------------------------------------------------------------------
// tusring_tb.sv: tusring_ctrl against a behavioural ring
// ---------------------------------------------------------------------------------------------
module tusring_tb;
  localparam real TREF = 10.0;

  logic       clk_l = 1'b0;
  logic       rst_n;
  initial rst_n = 1'b0;               // an X-to-0 edge at time 0: the asynchronous resets act
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [4:0] band;                   // {band<3:0>, bandh}
  logic [1:0] nsel;
  logic [2:0] gm;
  logic       en_ring, en_ss, en_fll, preset, act_clr, lock, flag;
  logic       divclk, act, cmp;

  tusring_ctrl dut (.clk_l(clk_l), .rst_n(rst_n), .divclk(divclk), .act(act), .cmp(cmp),
                    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .band(band),
                    .nsel(nsel), .gm(gm), .en_ring(en_ring), .en_ss(en_ss), .en_fll(en_fll),
                    .preset(preset), .act_clr(act_clr), .lock(lock), .flag(flag));

  ring_beh ring (.clk_l(clk_l), .band(band), .nsel(nsel), .en_ring(en_ring), .en_ss(en_ss),
                 .en_fll(en_fll), .preset(preset), .act_clr(act_clr), .divclk(divclk),
                 .act(act), .cmp(cmp));

  // the reference: rising edges at k * TREF; clk_run = 0 freezes it at its level
  bit  clk_run = 1'b1;
  int  cyc = 0;                       // clk_l rising edges so far
  real t_pos = 0.0;                   // time of the last clk_l rising edge
  initial begin
    #(TREF);
    forever begin
      if (clk_run) clk_l = 1'b1;
      #(TREF / 2.0);
      if (clk_run) clk_l = 1'b0;
      #(TREF / 2.0);
    end
  end
  always @(posedge clk_l) begin
    cyc   = cyc + 1;
    t_pos = $realtime;
  end
  real t_lock_rise = -1.0, t_lock_fall = -1.0;   // times of the lock pin's last edges
  always @(posedge lock) t_lock_rise = $realtime;
  always @(negedge lock) t_lock_fall = $realtime;

  // ---- checks ----
  // tb/logic.py reads these lines: "CHECK group.name PASS|FAIL detail", "INFO name = value" and
  // the last, "DONE group checks=M failures=N". Every wait is bounded by a cycle count.
  string grp;
  int    n_checks = 0, n_fail = 0;
  task automatic check(input string name, input bit ok, input string detail);
    n_checks++;
    if (!ok) n_fail++;
    $display("CHECK %s.%s %s %s", grp, name, ok ? "PASS" : "FAIL", detail);
  endtask
  task automatic info(input string name, input real v);
    $display("INFO %s = %0g", name, v);
  endtask

  // ---- state names and records ----
  localparam int S_OFF = 0, S_PRESET = 1, S_SEARCH = 2, S_FINAL = 3, S_ACQ = 4, S_LOCK = 5,
                 S_LOST = 6;
  wire [2:0] st = dut.u_seq.state;

  // state changes since rec_clear: state and cycle of entry; bands tried in SEARCH
  int rec_st[0:255], rec_cyc[0:255], n_rec = 0;
  int trials[0:15], n_trial = 0;
  logic [2:0] st_prev = 3'd7;
  always @(posedge clk_l) begin
    #0.001;                           // after the edge's updates
    if (st != st_prev || dut.u_seq.enter) begin
      if (n_rec < 256) begin
        rec_st[n_rec]  = st;
        rec_cyc[n_rec] = cyc;
        n_rec++;
      end
    end
    if (st == S_SEARCH && dut.u_seq.tmr == 0 && n_trial < 16) begin   // a step's first cycle
      trials[n_trial] = band;
      n_trial++;
    end
    st_prev = st;
  end
  task automatic rec_clear();
    n_rec = 0;
    n_trial = 0;
  endtask
  function automatic string rec_str();
    string s;
    s = "";
    for (int i = 0; i < n_rec; i++) s = {s, $sformatf("%0d@%0d ", rec_st[i], rec_cyc[i])};
    return s;
  endfunction

  // continuous checks, counted while watch_on: outputs against the state, lock pin against
  // the state, gm against the table, flag rises, bad verdicts
  bit watch_on = 1'b0;
  int v_out = 0, v_lock = 0, v_gm = 0, n_flag_rise = 0, n_bad = 0, n_good = 0;
  logic [2:0] gm_ref, gm_ref_q;
  logic flag_prev = 1'b0;
  gm_table u_gmref (.nsel(nsel), .band(band[4:1]), .gm(gm_ref));
  int rst_age = 0;                    // clk_l cycles since the domain's reset released
  always @(posedge clk_l) begin
    gm_ref_q <= gm_ref;
    rst_age = dut.rst_l ? rst_age + 1 : 0;
    #0.001;
    if (watch_on && rst_age > 2) begin
      case (st)
        S_OFF:    if (en_ring || en_ss || en_fll || preset) v_out++;
        S_PRESET, S_SEARCH, S_FINAL:
                  if (!en_ring || en_ss || en_fll || !preset) v_out++;
        default:  if (!en_ring || !en_ss || !en_fll || preset) v_out++;
      endcase
      if (lock !== (st == S_LOCK)) v_lock++;
      if (gm !== gm_ref_q) v_gm++;
      if (flag && !flag_prev) n_flag_rise++;
      if (dut.u_mon.bad) n_bad++;
      if (dut.u_mon.good) n_good++;
    end
    flag_prev = flag;
  end
  task automatic watch_clear();
    v_out = 0; v_lock = 0; v_gm = 0; n_flag_rise = 0; n_bad = 0; n_good = 0;
  endtask

  // ---- stimulus helpers ----
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_l);
  endtask
  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge clk_l);
    addr = a; wdata = d; we = 1'b1;
    @(negedge clk_l);
    we = 1'b0;
  endtask
  task automatic rd(input logic [2:0] a, output logic [7:0] d);
    @(negedge clk_l);
    addr = a;
    @(negedge clk_l);
    d = rdata;
  endtask
  int cyc_rel = 0;                    // clk_l edges at the last reset release
  task automatic do_reset(input real pf, input real ph0);
    rst_n = 1'b0;
    ring.pf = pf; ring.ph0 = ph0; ring.ferr = 0.0; ring.derived_en = 1'b1;
    ring.act_pat = 16'h0000; ring.cmp_mode = 0; ring.acq_cyc = 40; ring.fdiv_force = 0.0;
    clk_run = 1'b1;
    cycles(4);
    @(negedge clk_l);
    rst_n = 1'b1;
    cyc_rel = cyc;
    rec_clear();
    cycles(3);                        // the domain's reset releases two clk_l edges later:
                                      // a register write before that is lost
  endtask
  // wait (bounded) for lock == val; returns the cycles waited, or -1
  task automatic wait_lock(input bit val, input int maxc, output int n);
    n = -1;
    for (int i = 0; i <= maxc; i++) begin
      if (lock == val) begin n = i; break; end
      @(posedge clk_l); #0.002;
    end
  endtask
  task automatic wait_state(input int s, input int maxc, output int n);
    n = -1;
    for (int i = 0; i <= maxc; i++) begin
      if (st == s) begin n = i; break; end
      @(posedge clk_l); #0.002;
    end
  endtask
  task automatic wait_flag(input int maxc, output int n);
    n = -1;
    for (int i = 0; i <= maxc; i++) begin
      if (flag) begin n = i; break; end
      @(posedge clk_l); #0.002;
    end
  endtask
  // code ladder of ring_beh: the code whose middle is nearest N * fref, and distances
  function automatic real ldist(input int b, input int n);   // |ln(target / middle)|
    real v;
    v = $ln(n * 0.1 / ring.fmid(b));
    return v < 0.0 ? -v : v;
  endfunction
  function automatic int best_band(input int n);
    int bb;
    bb = 0;
    for (int b = 1; b < 32; b++) if (ldist(b, n) < ldist(bb, n)) bb = b;
    return bb;
  endfunction
  // a target that no code holds at all stops the run: the search checks would mean nothing
  task automatic need_reach(input int n);
    real x;
    x = ring.xlock(best_band(n), n);
    if (!(x >= 0.0 && x <= 1.0)) begin
      $display("ERROR tusring_tb: no band code holds N = %0d at pf %.4f (nearest code %0d, x %.3f)",
               n, ring.pf, best_band(n), x);
      $finish;
    end
  endtask
  function automatic int nsel_n(input logic [1:0] s);
    return (s == 2'b00) ? 24 : (s == 2'b01) ? 28 : 32;
  endfunction

  // ---- groups ----
  task automatic g_seq();
    int n, t_rel, i, okorder, k;
    logic [7:0] d;
    string s;
    int exp_order[0:5];
    exp_order = '{S_PRESET, S_SEARCH, S_FINAL, S_ACQ, S_LOCK, S_LOCK};
    // reset: outputs off
    rst_n = 1'b0;
    cycles(6);
    #0.002;
    check("reset_outputs", st == S_OFF && !en_ring && !en_ss && !en_fll && !preset && !lock && !flag
          && nsel == 2'b10, $sformatf("state %0d en_ring %b en_ss %b en_fll %b preset %b lock %b flag %b nsel %b",
          st, en_ring, en_ss, en_fll, preset, lock, flag, nsel));
    // from reset to lock, N = 32, no register write
    do_reset(1.0, 0.15);
    watch_clear(); watch_on = 1'b1;
    t_rel = cyc;
    wait_lock(1'b1, 4000, n);
    if (n >= 0) n = cyc - cyc_rel;
    check("lock_from_reset_n32", n >= 0, $sformatf("lock %0d cycles after the reset's release", n));
    info("lock_cycles_n32", n);
    okorder = (n_rec == 5);
    for (i = 0; i < 5 && i < n_rec; i++) if (rec_st[i] != exp_order[i]) okorder = 0;
    check("order", okorder, {"states@cycle: ", rec_str()});
    if (n_rec >= 4) begin
      check("preset_dwell", rec_cyc[1] - rec_cyc[0] == 32,
            $sformatf("%0d cycles (32)", rec_cyc[1] - rec_cyc[0]));
      check("search_dwell", rec_cyc[2] - rec_cyc[1] == 5 * (8 + 64),
            $sformatf("%0d cycles (5 steps of 8 + 64: 360)", rec_cyc[2] - rec_cyc[1]));
      check("final_dwell", rec_cyc[3] - rec_cyc[2] == 2 * (8 + 512) || rec_cyc[3] - rec_cyc[2] == 8 + 512,
            $sformatf("%0d cycles (520 or 1040)", rec_cyc[3] - rec_cyc[2]));
    end else begin
      check("preset_dwell", 0, "states missing");
      check("search_dwell", 0, "states missing");
      check("final_dwell", 0, "states missing");
    end
    // the five binary trials: 16, then each adds the next lower bit, bandh last
    k = (n_trial == 5 && trials[0] == 16);
    for (i = 1; i < n_trial && i < 5; i++) begin
      if (((trials[i] >> (4 - i)) & 1) != 1) k = 0;
      if ((trials[i] & ((1 << (4 - i)) - 1)) != 0) k = 0;
      if ((trials[i] >> (6 - i)) != (trials[i-1] >> (6 - i))) k = 0;
    end
    s = "";
    for (i = 0; i < n_trial; i++) s = {s, $sformatf("%0d ", trials[i])};
    check("search_trials", k, {"codes tried: ", s});
    cycles(100);
    check("outputs_by_state", v_out == 0, $sformatf("%0d cycles with enables not as the state", v_out));
    check("lock_pin_is_state", v_lock == 0, $sformatf("%0d cycles with lock pin != (state LOCK)", v_lock));
    check("no_flag_startup", n_flag_rise == 0 && n_bad == 0,
          $sformatf("%0d flag rises, %0d bad verdicts from reset to lock + 100", n_flag_rise, n_bad));
    check("gm_from_table", v_gm == 0, $sformatf("%0d cycles with gm != gm_table(nsel, band)", v_gm));
    // N = 28 and 24: an nsel write restarts; cycles from the write to lock
    for (k = 0; k < 2; k++) begin
      wr(3'd1, k == 0 ? 8'h01 : 8'h00);
      wait_lock(1'b0, 4, n);
      wait_lock(1'b1, 4000, n);
      check($sformatf("lock_n%0d", k == 0 ? 28 : 24), n >= 0, $sformatf("lock %0d cycles after the write", n));
      info($sformatf("lock_cycles_n%0d", k == 0 ? 28 : 24), n);
    end
    // preset band: use_preset = 1 skips the search
    for (k = 0; k < 3; k++) begin
      wr(3'd1, k == 0 ? 8'h02 : (k == 1 ? 8'h01 : 8'h00));
      wr(3'd0, 8'h07);                          // run, research, use_preset
      rec_clear();
      wait_lock(1'b0, 4, n);
      wait_lock(1'b1, 1000, n);
      okorder = (n_rec == 3 && rec_st[0] == S_PRESET && rec_st[1] == S_ACQ && rec_st[2] == S_LOCK);
      check($sformatf("preset_order_n%0d", nsel_n(nsel)), okorder && n >= 0,
            {"states@cycle: ", rec_str(), $sformatf("lock after %0d", n)});
      check($sformatf("preset_band_n%0d", nsel_n(nsel)),
            band == (k == 0 ? 6 : (k == 1 ? 12 : 18)) && (n_rec < 2 || rec_cyc[1] - rec_cyc[0] == 32),
            $sformatf("code %0d (register %0d), PRESET %0d cycles", band, k == 0 ? 6 : (k == 1 ? 12 : 18),
                      n_rec >= 2 ? rec_cyc[1] - rec_cyc[0] : -1));
      info($sformatf("lock_cycles_preset_n%0d", nsel_n(nsel)), n);
    end
    // a written preset code is used, an odd one (bandh set)
    wr(3'd3, 8'h0d);
    wr(3'd1, 8'h01);
    wait_lock(1'b0, 4, n);
    wait_lock(1'b1, 1000, n);
    check("preset_band_written", band == 13 && n >= 0, $sformatf("code %0d (13), lock after %0d", band, n));
    // run = 0: everything off
    wr(3'd0, 8'h02);
    cycles(3); #0.002;
    check("run0_off", st == S_OFF && !en_ring && !en_ss && !en_fll && !preset && !lock,
          $sformatf("state %0d en_ring %b en_ss %b en_fll %b preset %b lock %b", st, en_ring, en_ss,
                    en_fll, preset, lock));
    cycles(50); #0.002;
    check("run0_stays", st == S_OFF, $sformatf("state %0d after 50 cycles", st));
    wr(3'd0, 8'h03);
    wait_lock(1'b1, 4000, n);
    check("run1_relock", n >= 0, $sformatf("lock %0d cycles after run set again", n));
    check("outputs_by_state_all", v_out == 0 && v_lock == 0 && v_gm == 0,
          $sformatf("over the group: %0d enable, %0d lock pin, %0d gm mismatches", v_out, v_lock, v_gm));
    watch_on = 1'b0;
  endtask

  // For each process factor (the ladder at 0.83, 1 and 1.2: the tuning bench's range at
  // slow_hot, typ and fast_cold moves by about that much) and each N: the code whose middle is
  // nearest N * fref, then pf moved so that the target walks from that code's middle to the next
  // code's middle, half a coarse band on, in 8 steps (9 targets). The fifth target (t4) is the
  // crossover, where the two codes' lock points lie equally far from their spans' middles.
  task automatic g_search();
    int ns[0:2], n, b0, kept, best;
    logic [7:0] bsel[0:2];
    real pfc[0:2];
    real pf0, pf, xk, dk, dbest;
    bit ok_near, ok_mid;
    ns = '{24, 28, 32};
    bsel = '{8'h00, 8'h01, 8'h02};
    pfc = '{0.83, 1.0, 1.2};
    for (int c = 0; c < 3; c++) begin
      for (int j = 0; j < 3; j++) begin
        int misses;
        misses = 0;
        ring.pf = pfc[c];
        b0 = best_band(ns[j]);
        if (b0 > 30) b0 = 30;
        ring.pf = 1.0;
        pf0 = (ns[j] * 0.1) / ring.fmid(b0);
        for (int k = 0; k <= 8; k++) begin
          pf = pf0 * $pow(ring.R, k / 16.0);
          do_reset(pf, 0.15);
          need_reach(ns[j]);
          if (ns[j] != 32) wr(3'd1, bsel[j]);
          rec_clear();
          wait_lock(1'b1, 4000, n);
          if (n >= 0) n = cyc - cyc_rel;
          kept  = band;
          best  = best_band(ns[j]);
          xk    = ring.xlock(kept, ns[j]);
          dk    = ldist(kept, ns[j]);
          dbest = ldist(best, ns[j]);
          ok_near = (dk <= dbest + 2.0 / 512.0);
          ok_mid  = (xk >= 0.25 && xk <= 0.75);
          if (!(n >= 0 && ok_near && ok_mid)) misses++;
          check($sformatf("pf%0d_n%0d_t%0d", c, ns[j], k), n >= 0 && ok_near && ok_mid,
                $sformatf("pf %.4f, target over code %0d's middle %.4f: kept code %0d (nearest %0d; %.2f%% vs %.2f%% from the target), lock point x %.3f (0.25 to 0.75), lock %0d cycles after reset",
                          pf, b0, (ns[j] * 0.1) / ring.fmid(b0), kept, best, 100.0 * dk, 100.0 * dbest,
                          xk, n));
        end
        info($sformatf("search_misses_pf%0d_n%0d", c, ns[j]), misses);
      end
    end
    // targets beyond the ladder: 3% below code 31's middle (N = 24), 3% above code 0's (N = 32):
    // the search keeps the end code and sets STATUS.range_err; a search in range clears it
    for (int e = 0; e < 3; e++) begin
      logic [7:0] d;
      ring.pf = 1.0;
      if (e == 0)      pf = 2.4 * 1.03 / ring.fmid(31);    // code 31's middle 3% above the target
      else if (e == 1) pf = 3.2 / (1.03 * ring.fmid(0));  // code 0's middle 3% below it
      else             pf = 1.0;
      do_reset(pf, 0.15);
      if (e == 0) wr(3'd1, 8'h00);
      wait_state(S_ACQ, 2000, n);
      cycles(2);
      rd(3'd5, d);
      check($sformatf("range_end_%0d", e),
            n >= 0 && band == (e == 0 ? 31 : (e == 1 ? 0 : best_band(32))) && d[4] == (e < 2),
            $sformatf("pf %.4f: code %0d, STATUS %02h (range_err bit 4 %0s)", pf, band, d,
                      (e < 2) ? "expected" : "not expected"));
    end
  endtask

  task automatic g_lock();
    int n, m, t0, tl;
    do_reset(1.0, 0.15);
    watch_clear(); watch_on = 1'b1;
    wait_lock(1'b1, 4000, n);
    check("lock", n >= 0, $sformatf("lock after %0d cycles", n));
    // act on 3 of 16 cycles: no loss
    ring.act_pat = 16'h0111;
    wait_lock(1'b0, 320, m);
    check("act_3_of_16_holds", m < 0, $sformatf("lock fell after %0d cycles", m));
    // act on 4 of 16: loss
    ring.act_pat = 16'h1111;
    wait_lock(1'b0, 40, m);
    #0.002;
    check("act_4_of_16_loses", m >= 0 && m <= 20 && st == S_LOST,
          $sformatf("lock fell after %0d cycles (<= 20), state %0d (6 LOST)", m, st));
    ring.act_pat = 16'h0000;
    // LOST waits for two good verdicts of the monitor, then re-locks on the same band (ACQ)
    t0 = cyc;
    watch_clear();
    wait_state(S_ACQ, 2 * 640 + 10, m);
    check("lost_waits_verdicts", m >= 0 && n_good == 2 && n_bad == 0,
          $sformatf("ACQ %0d cycles after the loss, after %0d good and %0d bad verdicts", m, n_good, n_bad));
    wait_lock(1'b1, 300, m);
    check("relock_after_act_loss", m >= 0, $sformatf("re-lock %0d cycles after ACQ", m));
    check("no_flag_act_loss", n_flag_rise == 0, $sformatf("%0d flag rises", n_flag_rise));
    // no lock while act is seen once in every window (1 of 16: no loss, but never 64 clean)
    do_reset(1.0, 0.15);
    ring.act_pat = 16'h8000;
    wait_lock(1'b1, 1500, m);
    check("no_lock_with_act", m < 0, $sformatf("lock after %0d cycles with act once in 16", m));
    ring.act_pat = 16'h0000;
    wait_lock(1'b1, 200, m);
    check("lock_when_act_stops", m >= 0, $sformatf("lock %0d cycles after act stopped", m));
    // no lock with the count off by 2 (4% fast, act quiet); lock with it off by < 1 (1%)
    do_reset(1.0, 0.15);
    ring.derived_en = 1'b0;
    wait_state(S_ACQ, 2000, m);
    ring.ferr = 0.04;
    wait_lock(1'b1, 1500, m);
    check("no_lock_count_off", m < 0, $sformatf("lock after %0d cycles with divclk 4%% fast", m));
    // no lock within 4096 cycles in ACQ: a re-search (research = 1)
    wait_state(S_PRESET, 4096, m);
    check("acq_timeout_research", m >= 0, $sformatf("PRESET %0d cycles later", m));
    do_reset(1.0, 0.15);
    ring.derived_en = 1'b0;
    wait_state(S_ACQ, 2000, m);
    ring.ferr = 0.01;
    wait_lock(1'b1, 1000, m);
    check("lock_count_within_1", m >= 0, $sformatf("lock after %0d cycles with divclk 1%% fast (0.64 count)", m));
    check("lock_group_pins", v_out == 0 && v_gm == 0,
          $sformatf("%0d enable, %0d gm mismatches", v_out, v_gm));
    watch_on = 1'b0;
  endtask

  // lock, then a frequency error ferr applied at cycle pos of the monitor's window; returns
  // the cycles from the error to the flag (or -1) and whether the re-search waited for it
  task automatic mon_case(input string name, input real err, input int pos, input bit research);
    int n, m, t_err, t_flag, t_pre, t_lost;
    do_reset(1.0, 0.15);
    if (!research) wr(3'd0, 8'h01);
    watch_clear(); watch_on = 1'b1;
    wait_lock(1'b1, 4000, n);
    // wait for the window position (windows restart at lock)
    for (int i = 0; i < 700 && dut.u_mon.t != pos; i++) begin @(posedge clk_l); #0.002; end
    t_err = cyc;
    rec_clear();
    ring.ferr = err;
    wait_flag(2500, m);
    t_flag = cyc;
    cycles(3);
    t_lost = -1; t_pre = -1;
    for (int i = 0; i < n_rec; i++) begin
      if (rec_st[i] == S_LOST && t_lost < 0) t_lost = rec_cyc[i];
      if (rec_st[i] != S_LOST && rec_st[i] != S_LOCK && t_pre < 0) t_pre = rec_cyc[i];
    end
    check({name, "_flag"}, m >= 0 && m <= 2000,
          $sformatf("error %.2f%% at window cycle %0d: flag %0d cycles (%.2f us) later (<= 2000, 20 us)",
                    100.0 * err, pos, m, m * TREF / 1000.0));
    info({"flag_us_", name}, m * TREF / 1000.0);
    check({name, "_waits"}, m >= 0 && t_lost >= 0 && t_pre >= t_flag && t_pre <= t_flag + 2
          && rec_st[n_rec > 1 ? 1 : 0] == (research ? S_PRESET : S_ACQ),
          $sformatf("LOST at +%0d, next state %0d at +%0d, flag at +%0d (re-search waits for the verdict)",
                    t_lost - t_err, n_rec > 1 ? rec_st[1] : -1, t_pre - t_err, t_flag - t_err));
    // error removed: re-lock, and the first window after it gives a good verdict
    ring.ferr = 0.0;
    wait_lock(1'b1, 4000, n);
    watch_clear();
    wait_state(S_LOCK, 1, m);
    for (int i = 0; i < 700 && n_good + n_bad == 0; i++) begin @(posedge clk_l); #0.002; end
    check({name, "_relock_quiet"}, n >= 0 && n_good == 1 && n_bad == 0 && !flag && lock,
          $sformatf("re-lock %0d cycles after the error was removed; first window after it: %0d good, %0d bad, flag %b",
                    n, n_good, n_bad, flag));
    watch_on = 1'b0;
  endtask

  task automatic g_monitor();
    int n, m;
    // a long run in lock: 10 windows, no flag
    do_reset(1.0, 0.15);
    watch_clear(); watch_on = 1'b1;
    wait_lock(1'b1, 4000, n);
    watch_clear();
    cycles(10 * 640 + 5);
    check("quiet_in_lock", n >= 0 && n_flag_rise == 0 && n_bad == 0 && n_good >= 10 && lock,
          $sformatf("10 windows in lock: %0d good, %0d bad, %0d flag rises, lock %b", n_good, n_bad,
                    n_flag_rise, lock));
    watch_on = 1'b0;
    mon_case("early_p05", 0.005, 10, 1'b1);
    mon_case("mid_p05", 0.005, 320, 1'b1);
    mon_case("late_p05", 0.005, 600, 1'b1);
    mon_case("mid_m05", -0.005, 320, 1'b1);
    mon_case("late_p05_nors", 0.005, 600, 1'b0);
    // R7: windows not begun in lock never flag (an error from the release on: ACQ only)
    do_reset(1.0, 0.15);
    wr(3'd0, 8'h01);
    watch_clear(); watch_on = 1'b1;
    wait_state(S_ACQ, 2000, m);
    ring.ferr = 0.005;
    ring.acq_cyc = 1;
    cycles(3 * 640);
    check("no_flag_outside_lock", n_flag_rise == 0 && n_bad == 0 && !lock,
          $sformatf("3 windows in ACQ with a 0.5%% error: %0d flag rises, %0d bad, lock %b",
                    n_flag_rise, n_bad, lock));
    ring.acq_cyc = 40;
    watch_on = 1'b0;
  endtask

  task automatic g_refloss();
    int n, m, e0, edges;
    real t_stop, t_fall, t_rise;
    logic [7:0] d;
    for (int v = 0; v < 2; v++) begin
      do_reset(1.0, 0.15);
      if (v == 1) wr(3'd0, 8'h01);             // no re-search: re-lock on the same band
      wait_lock(1'b1, 4000, n);
      cycles(20);
      // stop the reference low (v = 0) or high (v = 1)
      if (v == 0) @(negedge clk_l); else @(posedge clk_l);
      #1;
      clk_run = 1'b0;
      t_stop = $realtime;
      e0 = cyc;
      t_fall = -1.0;
      for (int i = 0; i < 2000; i++) begin
        #1;
        if (!lock) begin t_fall = t_lock_fall; break; end
      end
      edges = cyc - e0;
      check($sformatf("stop%0d_lock_falls_async", v), t_fall > 0.0 && edges == 0,
            $sformatf("clk_l stopped %0s: lock fell %.1f ns later, %0d clk_l edges meanwhile",
                      (v == 1) ? "high" : "low", t_fall - t_stop, edges));
      #2000;
      check($sformatf("stop%0d_lock_stays_low", v), !lock && cyc == e0,
            $sformatf("2 us later: lock %b, %0d clk_l edges", lock, cyc - e0));
      // the reference returns on its grid
      clk_run = 1'b1;
      e0 = cyc;
      t_rise = -1.0;
      for (int i = 0; i < 6000 * 10; i++) begin
        #1;
        if (lock) begin t_rise = t_lock_rise; break; end
      end
      check($sformatf("stop%0d_lock_returns_on_clk", v),
            t_rise > 0.0 && t_rise == t_pos && cyc - e0 > 2,
            $sformatf("lock back %0d clk_l edges after the return, at %.3f ns, last clk_l edge %.3f ns",
                      cyc - e0, t_rise, t_pos));
      if (v == 1) info("refloss_relock_cycles_noresearch", cyc - e0);
      else        info("refloss_relock_cycles_research", cyc - e0);
      rd(3'd5, d);
      check($sformatf("stop%0d_status_ref_lost", v), d[2] == 1'b1 && d[0] == 1'b1,
            $sformatf("STATUS %02h: ref_lost %b lock %b", d, d[2], d[0]));
      wr(3'd5, 8'h04);
      rd(3'd5, d);
      check($sformatf("stop%0d_ref_lost_w1c", v), d[2] == 1'b0, $sformatf("STATUS %02h after write 1 to clear", d));
    end
  endtask

  // the watchdog never calls a running reference lost: divclk held at a fixed frequency from
  // below the slowest band (45 MHz) to above the fastest (210 MHz), through the rates where a
  // sampled heartbeat could alias (50, 100, 200 MHz and just beside them), 3000 cycles each
  int n_lost_rise = 0;
  always @(posedge dut.u_refwd.lost) n_lost_rise++;
  task automatic g_watchdog();
    real fr[0:10];
    int n;
    logic [7:0] d;
    fr = '{0.045, 0.04995, 0.050, 0.05005, 0.0666667, 0.0999, 0.100, 0.1001, 0.19995, 0.200, 0.210};
    for (int i = 0; i < 11; i++) begin
      do_reset(1.0, 0.15);
      wr(3'd0, 8'h01);                          // no re-search: stay in ACQ
      ring.fdiv_force = fr[i];
      n_lost_rise = 0;
      cycles(3000);
      rd(3'd5, d);
      check($sformatf("no_false_loss_%0d", i), n_lost_rise == 0 && d[2] == 1'b0,
            $sformatf("divclk %.3f MHz for 3000 cycles: %0d watchdog alarms, STATUS %02h", fr[i] * 1e3,
                      n_lost_rise, d));
    end
    ring.fdiv_force = 0.0;
  endtask

  task automatic g_nsel();
    int n, m;
    logic [7:0] d;
    do_reset(1.0, 0.15);
    wait_lock(1'b1, 4000, n);
    cycles(10);
    rec_clear();
    wr(3'd1, 8'h01);
    wait_lock(1'b0, 3, m);
    #0.002;
    check("write_restarts", m >= 0 && nsel == 2'b01 && n_rec >= 1 && rec_st[0] == S_PRESET,
          $sformatf("lock fell %0d cycles after, nsel %b, first state %0d (1 PRESET)", m, nsel,
                    n_rec > 0 ? rec_st[0] : -1));
    wait_lock(1'b1, 4000, n);
    check("relock_new_n", n >= 0 && band == best_band(28),
          $sformatf("lock at N 28 after %0d cycles, band %0d (nearest %0d)", n, band, best_band(28)));
    rec_clear();
    wr(3'd1, 8'h03);
    cycles(100);
    #0.002;
    rd(3'd5, d);
    check("nsel3_refused", nsel == 2'b01 && lock && n_rec == 0 && d[3] == 1'b1 && ring.bad_nsel == 0,
          $sformatf("nsel %b, lock %b, state changes %0d, STATUS %02h (nsel_err bit 3)", nsel, lock,
                    n_rec, d));
    rd(3'd1, d);
    check("nsel3_reads_old", d == 8'h01, $sformatf("NSEL reads %02h", d));
    wr(3'd5, 8'h08);
    rd(3'd5, d);
    check("nsel_err_w1c", d[3] == 1'b0 && d[0] == 1'b1, $sformatf("STATUS %02h", d));
    rec_clear();
    wr(3'd0, 8'h03);
    wait_lock(1'b0, 3, m);
    check("ctrl_write_restarts", m >= 0 && n_rec >= 1 && rec_st[0] == S_PRESET,
          $sformatf("lock fell %0d cycles after a CTRL write, first state %0d", m, n_rec > 0 ? rec_st[0] : -1));
    wait_lock(1'b1, 4000, n);
    check("ctrl_relock", n >= 0, $sformatf("lock after %0d cycles", n));
    // nsel written during the search
    wr(3'd1, 8'h00);
    wait_state(S_SEARCH, 100, m);
    cycles(100);
    wr(3'd1, 8'h02);
    wait_lock(1'b1, 4000, n);
    check("write_during_search", n >= 0 && nsel == 2'b10 && band == best_band(32),
          $sformatf("lock after %0d cycles, nsel %b, band %0d (nearest %0d)", n, nsel, band, best_band(32)));
  endtask

  task automatic g_regs();
    logic [7:0] d;
    logic [7:0] exp_rst[0:4];
    int n, m;
    exp_rst = '{8'h03, 8'h02, 8'h12, 8'h0c, 8'h06};
    do_reset(1.0, 0.15);
    watch_clear(); watch_on = 1'b1;
    for (int a = 0; a < 5; a++) begin
      rd(3'(a), d);
      check($sformatf("reset_value_%0d", a), d == exp_rst[a], $sformatf("reads %02h (%02h)", d, exp_rst[a]));
    end
    rd(3'd7, d);
    check("reset_value_7", d == 8'd128, $sformatf("PHASE reads %0d (128 before the first block)", d));
    wait_state(S_FINAL, 1000, m);
    rd(3'd5, d);
    check("status_state", d[7:5] == 3'(S_FINAL) && d[4:0] == 5'd0,
          $sformatf("STATUS %02h in FINAL (state field %0d)", d, d[7:5]));
    rd(3'd6, d);
    check("bandgm_reads", d[4:0] == band && d[7:5] == gm,
          $sformatf("BANDGM %02h, band %0d gm %0d", d, band, gm));
    wait_lock(1'b1, 4000, n);
    rd(3'd5, d);
    check("status_lock", d[0] == 1'b1 && d[7:5] == 3'(S_LOCK) && d[1] == 1'b0,
          $sformatf("STATUS %02h in lock", d));
    // write and read back: only the fields stick
    wr(3'd2, 8'ha5); rd(3'd2, d); check("rw_pre24", d == 8'h05, $sformatf("wrote a5, reads %02h", d));
    wr(3'd3, 8'h5a); rd(3'd3, d); check("rw_pre28", d == 8'h1a, $sformatf("wrote 5a, reads %02h", d));
    wr(3'd4, 8'hff); rd(3'd4, d); check("rw_pre32", d == 8'h1f, $sformatf("wrote ff, reads %02h", d));
    wr(3'd1, 8'hfd); rd(3'd1, d); check("rw_nsel", d == 8'h01 && nsel == 2'b01, $sformatf("wrote fd, reads %02h", d));
    wr(3'd0, 8'hfb); rd(3'd0, d); check("rw_ctrl", d == 8'h03, $sformatf("wrote fb, reads %02h", d));
    wr(3'd0, 8'h06); rd(3'd0, d); check("rw_ctrl2", d == 8'h06 && st == S_OFF, $sformatf("wrote 06, reads %02h, state %0d", d, st));
    wr(3'd0, 8'h03);
    wr(3'd1, 8'h02);
    wr(3'd4, 8'h03);
    wait_lock(1'b1, 4000, n);
    // read-only fields
    rd(3'd6, d);
    wr(3'd6, ~d);
    rd(3'd6, d);
    check("ro_bandgm", d[4:0] == band && d[7:5] == gm, $sformatf("after writing its complement: %02h", d));
    wr(3'd5, 8'hf3);
    rd(3'd5, d);
    check("ro_status", d[0] == 1'b1 && d[7:5] == 3'(S_LOCK) && d[1] == 1'b0 && lock,
          $sformatf("after writing f3: %02h, lock %b", d, lock));
    // phase statistic
    ring.cmp_mode = 1;
    ring.cmp_pat = 4'b0111; cycles(520); rd(3'd7, d);
    check("phase_3_of_4", d == 8'd192, $sformatf("PHASE %0d (192)", d));
    wr(3'd7, 8'h00); rd(3'd7, d);
    check("ro_phase", d == 8'd192, $sformatf("after writing 00: %0d", d));
    ring.cmp_pat = 4'b1111; cycles(520); rd(3'd7, d);
    check("phase_all_ones", d == 8'd255, $sformatf("PHASE %0d (255: 256 saturates)", d));
    ring.cmp_pat = 4'b0000; cycles(520); rd(3'd7, d);
    check("phase_all_zeros", d == 8'd0, $sformatf("PHASE %0d (0)", d));
    ring.cmp_pat = 4'b0001; cycles(520); rd(3'd7, d);
    check("phase_1_of_4", d == 8'd64, $sformatf("PHASE %0d (64)", d));
    ring.cmp_mode = 0;
    check("gm_from_table", v_gm == 0, $sformatf("%0d cycles with gm != gm_table(nsel, band)", v_gm));
    watch_on = 1'b0;
  endtask

  // ---- reset: every output known ----
  // Each output is sampled at every clk_l edge, the rising edge before the flops update, from
  // the first edge under the power-on reset until 100 cycles after lock, and again through a
  // reset asserted between edges in lock. addr steps every cycle, so rdata shows every
  // register. One check a port, named reset.known_PORT.
  localparam int NOUT = 11;
  int    n_unk[NOUT];
  string first_unk[NOUT];
  int    n_sample = 0;
  function automatic string out_name(input int i);
    case (i)
      0: return "rdata";   1: return "band";     2: return "nsel";    3: return "gm";
      4: return "en_ring"; 5: return "en_ss";    6: return "en_fll";  7: return "preset";
      8: return "act_clr"; 9: return "lock";     default: return "flag";
    endcase
  endfunction
  function automatic string out_value(input int i);
    case (i)
      0: return $sformatf("%b", rdata);   1: return $sformatf("%b", band);
      2: return $sformatf("%b", nsel);    3: return $sformatf("%b", gm);
      4: return $sformatf("%b", en_ring); 5: return $sformatf("%b", en_ss);
      6: return $sformatf("%b", en_fll);  7: return $sformatf("%b", preset);
      8: return $sformatf("%b", act_clr); 9: return $sformatf("%b", lock);
      default: return $sformatf("%b", flag);
    endcase
  endfunction
  task automatic sample_outputs(input string at);
    bit u[NOUT];
    u[0] = $isunknown(rdata);   u[1] = $isunknown(band);    u[2] = $isunknown(nsel);
    u[3] = $isunknown(gm);      u[4] = $isunknown(en_ring); u[5] = $isunknown(en_ss);
    u[6] = $isunknown(en_fll);  u[7] = $isunknown(preset);  u[8] = $isunknown(act_clr);
    u[9] = $isunknown(lock);    u[10] = $isunknown(flag);
    n_sample++;
    for (int i = 0; i < NOUT; i++)
      if (u[i]) begin
        if (n_unk[i] == 0) first_unk[i] = $sformatf("%s (%s)", at, out_value(i));
        n_unk[i]++;
      end
  endtask
  task automatic sample_cycles(input string phase, input int n);
    for (int c = 0; c < n; c++) begin
      @(posedge clk_l);
      sample_outputs($sformatf("%s, clk_l rising edge at %.1f ns before its updates, rst_n %b", phase,
                               $realtime, rst_n));
      @(negedge clk_l);
      sample_outputs($sformatf("%s, clk_l falling edge at %.1f ns, rst_n %b, addr %0d", phase, $realtime,
                               rst_n, addr));
      addr = addr + 3'd1;
    end
  endtask

  task automatic g_reset();
    int n;
    string s;
    for (int i = 0; i < NOUT; i++) begin n_unk[i] = 0; first_unk[i] = ""; end

    // power-on: rst_n low from time 0, released on a falling edge after 8 cycles
    sample_cycles("power-on reset", 8);
    rst_n = 1'b1;
    cyc_rel = cyc;
    n = -1;
    for (int c = 0; c < 4000 && n < 0; c++) begin
      sample_cycles("after the power-on release", 1);
      if (lock === 1'b1) n = cyc - cyc_rel;
    end
    check("lock_after_release", n >= 0, $sformatf("lock %0d cycles after the power-on release", n));
    sample_cycles("in lock", 100);

    // reset asserted 3 ns after a rising edge, in lock
    @(posedge clk_l);
    #3.0;
    rst_n = 1'b0;
    #0.001;
    sample_outputs($sformatf("re-asserted reset, 1 ps after rst_n fell at %.3f ns", $realtime - 0.001));
    sample_cycles("re-asserted reset", 8);
    rst_n = 1'b1;
    sample_cycles("after the second release", 100);

    for (int i = 0; i < NOUT; i++) begin
      if (n_unk[i] == 0) s = $sformatf("known in all %0d samples", n_sample);
      else s = $sformatf("unknown in %0d of %0d samples, first at %s", n_unk[i], n_sample, first_unk[i]);
      check({"known_", out_name(i)}, n_unk[i] == 0, s);
    end
  endtask

  // counts with divclk edges at ph0 from clk_l's edges: monitor and lock-detector windows.
  // The RTL runs with no delays: an edge on clk_l's edge (0 ps) is taken by the order of events
  // at one instant, +-10 ps and +-100 ps just after or before it; metastability itself is not
  // simulated, so these cases show the counting and its one-count bound, not the flops' MTBF.
  task automatic edge_case(input string name, input real ph0, input real ferr, input int windows);
    int n, bad_m, bad_l, nw, nl;
    real exp;
    string s;
    do_reset(1.0, ph0);
    wait_lock(1'b1, 4000, n);
    ring.derived_en = (ferr == 0.0);
    ring.ferr = ferr;
    exp = 640.0 * (1.0 + ferr);
    bad_m = 0; bad_l = 0; nw = 0; nl = 0;
    watch_clear(); watch_on = 1'b1;
    s = "";
    for (int c = 0; c < windows * 640 + 2; c++) begin
      @(posedge clk_l); #0.002;
      if (dut.u_mon.bad || dut.u_mon.good) begin
        nw++;
        if ($itor(dut.u_mon.last) > exp + 1.0 || $itor(dut.u_mon.last) < exp - 1.0) begin
          bad_m++;
          s = {s, $sformatf("%0d ", dut.u_mon.last)};
        end
      end
      if (dut.u_lock.t == 0 && dut.u_lock.last != 0 && c > 1) begin
        nl++;
        if ($itor(dut.u_lock.last) > exp / 10.0 + 1.0 || $itor(dut.u_lock.last) < exp / 10.0 - 1.0)
          bad_l++;
      end
    end
    check({"edges_", name}, n >= 0 && nw >= windows && bad_m == 0 && bad_l == 0 && n_bad == 0 && lock,
          $sformatf("divclk %.3f ns from clk_l, error %.0f ppm: %0d monitor windows (%0d off by more than one from %.3f: %s), %0d lock windows (%0d off), %0d bad verdicts, lock %b",
                    ph0, ferr * 1e6, nw, bad_m, exp, s, nl, bad_l, n_bad, lock));
    watch_on = 1'b0;
  endtask

  task automatic g_edges();
    edge_case("0ps", 0.0, 0.0, 3);
    edge_case("p10ps", 0.010, 0.0, 3);
    edge_case("m10ps", -0.010, 0.0, 3);
    edge_case("p100ps", 0.100, 0.0, 3);
    edge_case("m100ps", -0.100, 0.0, 3);
    // slow sweep: 100 ppm fast, so divclk's edges slide 1 ps a cycle across clk_l's: 24
    // windows (15360 cycles) cover more than one whole period, through every offset
    edge_case("sweep", 0.0, 1e-4, 24);
  endtask

  // groups, one a run (+group=NAME)
  //   reset    every output known through reset and after its release
  //   seq      sequencer order and timing from reset; the preset band path; run = 0
  //   search   band search for N = 24, 28, 32, targets swept across one band step
  //   lock     lock, loss of lock (act on 4 of 16), no lock without 64 clean cycles or the count
  //   monitor  0.5% error flagged within 20 us; no flag in lock; first window after a re-lock
  //   refloss  stopped reference: lock falls asynchronously, returns only on a clk_l edge
  //   watchdog no false reference loss with divclk from 45 to 210 MHz
  //   nsel     nsel written mid-run: restart; 2'b11 refused with the error bit
  //   regs     reset values, write and read back, read-only fields, phase statistic, gm
  //   edges    divclk edges on and near clk_l's edges: counts within one
  initial begin
    if (!$value$plusargs("group=%s", grp)) begin
      $display("ERROR no +group=NAME");
      $finish;
    end
    if      (grp == "seq")     g_seq();
    else if (grp == "search")  g_search();
    else if (grp == "lock")    g_lock();
    else if (grp == "monitor") g_monitor();
    else if (grp == "refloss") g_refloss();
    else if (grp == "nsel")    g_nsel();
    else if (grp == "watchdog") g_watchdog();
    else if (grp == "regs")    g_regs();
    else if (grp == "edges")   g_edges();
    else if (grp == "reset")   g_reset();
    else begin
      $display("ERROR unknown group %s", grp);
      $finish;
    end
    $display("DONE %s checks=%0d failures=%0d", grp, n_checks, n_fail);
    $finish;
  end
endmodule
