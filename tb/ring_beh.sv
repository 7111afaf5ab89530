`timescale 1ns/1ps
// ring_beh: behavioural ring, divider and pfd for the logic bench (not synthesised). It gives
// tusring_ctrl what the analog IP gives it: divclk, the pfd's sticky act (cleared by act_clr)
// and ss_cmp's decision.
//
// Ring: a geometric band ladder in half steps scaled by a process factor pf. The code c
// (0 to 31, {band<3:0>, bandh}) has its middle at fc(c) = pf * FC0 * R^(-c/2); over vctrl (x = 0
// at the slow end, 1 at the fast end) the code spans fc(c) * (1 + H)^(2x - 1), and the preset
// holds each code at its middle (x = 0.5). Codes 2b are the coarse bands b. FC0, R and
// H follow the tuning bench at typ (signoff sim signoff/tusring.toml tuning --corner typ,
// 2026-12-22: at the preset vctrl, 0.799 V, band 3 runs at 3.202 GHz and band 9 at 2.4135 GHz;
// band overlap 59.96%): R = (3.202 / 2.4135)^(1/6) = 1.0483, FC0 = 3.202 R^3 = 3.689 GHz, and
// H such that adjacent coarse bands overlap by 60% of a span (2 ln(1 + H) = ln(R) / 0.4), so a
// half step is 0.2 of a span. The ladder
// is symmetric about the preset, which the real bands are not (their range is 1.829 to
// 4.099 GHz); the bench scales it by pf (the tuning bench's range moves by about 0.83x at
// slow_hot and 1.2x at fast_cold: the README's results table).
// divclk = f / N, with N from nsel.
//   - off (en_ring = 0): divclk stays low;
//   - preset held, or helper off: the ring runs at the preset vctrl, x = XP (each band's middle);
//   - loop (preset released, helper and sampler on): if the band can reach N * fref
//     (0 <= x_lock <= 1), acquisition lasts acq_cyc reference cycles (act every cycle), then the
//     ring is locked: divclk edges sit ph0 after each reference edge (anchored to the reference
//     grid), or, with a forced error ferr, run at fref * (1 + ferr) from there (the loop unable to
//     correct it, as with vctrl frozen); if the band can't reach, the ring sits at the rail
//     (x = 0 or 1) with its frequency error.
// A band code with an unknown bit while the ring runs stops the run with an ERROR line.
// pfd (loop only, derived_en): at each divclk edge the phase error e against the reference edge
// plus ph0 (nearest on the grid) is taken; |e| > DZ (the pfd bench's 77 ps at typ) gives a
// helper pulse from the earlier edge + DZ to the later edge + DZ. act is the pfd's NOR latch:
// set while a pulse is high and act_clr low, cleared while act_clr is high.
// Forced act: act_pat (16 bits, one a reference cycle) adds a pulse 1 ns after the edge.
// fdiv_force > 0 overrides all of this with a fixed divclk frequency (the watchdog's checks).
// cmp: set 2 ns after each reference edge: seeded random (cmp_mode 0) or cmp_pat cycled (1).
// Reference edges are assumed at k * TREF (the bench's clock); the bench keeps that grid when it
// stops and restarts clk_l.
module ring_beh (
  input  logic       clk_l,
  input  logic [4:0] band,
  input  logic [1:0] nsel,
  input  logic       en_ring, en_ss, en_fll, preset, act_clr,
  output logic       divclk,
  output logic       act,
  output logic       cmp
);
  localparam real TREF = 10.0;        // ns, 100 MHz
  localparam real FT0  = 0.1;         // GHz, the reference
  localparam real FC0  = 3.689;       // GHz, code 0's middle at pf = 1
  localparam real R    = 1.0483;      // middle of code c over middle of code c + 2 (a coarse band)
  localparam real H    = 0.0608;      // band half-span, (1 + H)^+-1: 2 ln(1 + H) = ln(R) / 0.4,
                                      // so adjacent bands overlap by 60% of a span
  localparam real XP   = 0.5;         // vctrl position while preset (band middle)
  localparam real DZ   = 0.077;       // ns, pfd dead zone

  // knobs (set by the bench)
  real      pf         = 1.0;
  real      ferr       = 0.0;
  real      ph0        = 0.15;
  bit       derived_en = 1'b1;
  bit [15:0] act_pat   = 16'h0000;
  int       acq_cyc    = 40;
  int       cmp_mode   = 0;
  bit [3:0] cmp_pat    = 4'b0101;
  int       seed       = 12345;
  real      fdiv_force = 0.0;         // GHz: > 0 runs divclk at this frequency, whatever the mode
  // state seen by the bench
  bit       locked     = 1'b0;
  int       acq_n      = 0;
  int       bad_nsel   = 0;           // cycles with nsel = 2'b11 seen while the ring runs
  real      t_last     = 0.0;         // last divclk rising edge
  int       pc         = 0;           // reference cycle index

  logic pulse_d = 1'b0, pulse_p = 1'b0;

  function automatic int nval(input logic [1:0] s);
    nval = (s == 2'b00) ? 24 : (s == 2'b01) ? 28 : 32;
  endfunction
  function automatic real fmid(input int b);        // GHz, code b
    fmid = pf * FC0 * $pow(R, -0.5 * b);
  endfunction
  function automatic real fat(input int b, input real x);
    fat = fmid(b) * $pow(1.0 + H, 2.0 * x - 1.0);
  endfunction
  function automatic real xlock(input int b, input int n); // vctrl position where f = N * fref
    xlock = 0.5 + $ln(n * FT0 / fmid(b)) / (2.0 * $ln(1.0 + H));
  endfunction
  function automatic bit loop_on();
    loop_on = en_ring && !preset && en_fll && en_ss;
  endfunction
  function automatic bit reach_now();
    real x;
    x = xlock(band, nval(nsel));
    reach_now = (x >= 0.0) && (x <= 1.0);
  endfunction
  function automatic real fnow();                   // ring frequency now, GHz
    real x;
    if (fdiv_force > 0.0) fnow = fdiv_force * nval(nsel);
    else if (!loop_on()) fnow = fat(band, XP);
    else if (reach_now()) fnow = nval(nsel) * FT0 * (locked ? (1.0 + ferr) : 1.0);
    else begin
      x = xlock(band, nval(nsel));
      fnow = fat(band, (x < 0.0) ? 0.0 : 1.0);
    end
  endfunction

  // acquisition and lock, once a reference cycle
  always @(posedge clk_l) begin
    pc = pc + 1;
    if (en_ring === 1'b1 && $isunknown(band)) begin
      $display("ERROR ring_beh: band code %b unknown with the ring on", band);
      $finish;
    end
    if (en_ring && nsel == 2'b11) bad_nsel = bad_nsel + 1;
    if (!loop_on() || !reach_now()) begin
      locked = 1'b0;
      acq_n  = 0;
    end else if (!locked) begin
      acq_n = acq_n + 1;
      if (acq_n >= acq_cyc) locked = 1'b1;
    end
    // forced pulses: acquisition, and the bench's pattern
    if ((loop_on() && reach_now() && !locked) || act_pat[pc % 16]) begin
      pulse_p <= #(1.0) 1'b1;
      pulse_p <= #(1.3) 1'b0;
    end
    if (cmp_mode == 0) cmp <= #(2.0) ($random(seed) & 1);
    else               cmp <= #(2.0) cmp_pat[pc % 4];
  end

  // divclk: edge by edge from the frequency now; anchored to the reference grid once locked
  initial begin : gen
    real t_next, per, e, tr, t0, t1;
    divclk = 1'b0;
    forever begin
      if (en_ring !== 1'b1) begin
        divclk = 1'b0;
        wait (en_ring === 1'b1);
        t_next = $realtime + nval(nsel) / fnow();
      end
      if (t_next > $realtime) #(t_next - $realtime);
      divclk = 1'b1;
      t_last = $realtime;
      per = nval(nsel) / fnow();
      if (!(per > 0.1 && per < 1000.0)) begin
        $display("ERROR ring_beh: divclk period %g ns (band %b nsel %b)", per, band, nsel);
        $finish;
      end
      // pfd: the phase error of this edge against the reference edge plus ph0
      if (loop_on() && derived_en) begin
        tr = ph0 + TREF * $floor((t_last - ph0) / TREF + 0.5);
        e  = t_last - tr;
        if (e > DZ || e < -DZ) begin
          t0 = ((e < 0.0) ? t_last : tr) + DZ;
          t1 = ((e < 0.0) ? tr : t_last) + DZ;
          if (t0 < $realtime) t0 = $realtime;
          pulse_d <= #(t0 - $realtime) 1'b1;
          pulse_d <= #(t1 - $realtime) 1'b0;
        end
      end
      if (loop_on() && locked && ferr == 0.0)
        t_next = ph0 + TREF * $ceil((t_last + TREF / 2.0 - ph0) / TREF);
      else
        t_next = t_last + per;
      #(per / 2.0) divclk = 1'b0;
    end
  end

  // the pfd's NOR latch
  initial act = 1'b0;
  always @(pulse_d or pulse_p or act_clr)
    if (act_clr) act = 1'b0;
    else if (pulse_d || pulse_p) act = 1'b1;
endmodule
