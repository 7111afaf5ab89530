// ring_phase: the tusring ring oscillator in the phase domain (OpenVAF, continuous time only).
//
// The ring's period is its node capacitance times a fixed resistance (the three-stage
// analysis: f = sqrt(3)/(2 pi R C)), and the bank and the varactor add capacitance, so the
// period is a band term plus a varactor term that does not depend on the band:
//     T(code, vctrl) = pb[code] + pv(vctrl)
//     pv(vctrl) = - sum over k = 0..24 of ak/2 (1 + tanh((vctrl - vk)/vw)),  vk = 0.3 + 0.05 k
// The varactor as 25 slices, each a C-V step of depth ak (s of period) centred every 50 mV
// from 0.3 to 1.5 V, vw = 50 mV wide: a distributed-bias varactor is such a sum, and any
// smooth monotonic curve over the tuning range is one too. pv(vctrl) -> 0 below the slices,
// so pb is the period at the slow end of vctrl. bench/model_blocks.py fits pb and the depths
// (linear least squares) to the ring_vco transients of the corner (bench/model_ring.sp,
// bench/model_bands.sp).
//     f = fs / T                  fs: the process factor, any forced error and drift (1 nominal)
// The carrier stays out of the time step: the outputs are phases, not waveforms.
//     th:  d th/dt  = f - fnom         the ring's phase in cycles against the ideal N fref grid
//     thd: d thd/dt = f/ndiv - fref    the divided clock's phase in cycles against the reference
//     fo = f in GHz (a record)
// ndiv is N as a voltage (the run's N). The band code is in half steps, code = 2 band<3:0> +
// bh (0 to 31); its bits bh, b0..b3 are read at half their level (0/1 V from the bridges). A run
// starts with uic: it must set ndiv and fs by .ic (the first evaluation would otherwise see
// ndiv at 0 V).
`include "disciplines.vams"

module ring_phase(vctrl, bh, b0, b1, b2, b3, ndiv, fs, th, thd, fo);
  inout vctrl, bh, b0, b1, b2, b3, ndiv, fs, th, thd, fo;
  electrical vctrl, bh, b0, b1, b2, b3, ndiv, fs, th, thd, fo;

  parameter real fnom = 3.2e9;     // N fref of the run (Hz)
  parameter real fref = 100e6;     // the reference (Hz)
  parameter real pb0 = 300e-12;    // code periods at the slow end of vctrl (s)
  parameter real pb1 = 300e-12;
  parameter real pb2 = 300e-12;
  parameter real pb3 = 300e-12;
  parameter real pb4 = 300e-12;
  parameter real pb5 = 300e-12;
  parameter real pb6 = 300e-12;
  parameter real pb7 = 300e-12;
  parameter real pb8 = 300e-12;
  parameter real pb9 = 300e-12;
  parameter real pb10 = 300e-12;
  parameter real pb11 = 300e-12;
  parameter real pb12 = 300e-12;
  parameter real pb13 = 300e-12;
  parameter real pb14 = 300e-12;
  parameter real pb15 = 300e-12;
  parameter real pb16 = 300e-12;
  parameter real pb17 = 300e-12;
  parameter real pb18 = 300e-12;
  parameter real pb19 = 300e-12;
  parameter real pb20 = 300e-12;
  parameter real pb21 = 300e-12;
  parameter real pb22 = 300e-12;
  parameter real pb23 = 300e-12;
  parameter real pb24 = 300e-12;
  parameter real pb25 = 300e-12;
  parameter real pb26 = 300e-12;
  parameter real pb27 = 300e-12;
  parameter real pb28 = 300e-12;
  parameter real pb29 = 300e-12;
  parameter real pb30 = 300e-12;
  parameter real pb31 = 300e-12;
  parameter real a0 = 0;        // slice depths (s of period), centres 0.3 + 0.05 k V
  parameter real a1 = 0;
  parameter real a2 = 0;
  parameter real a3 = 0;
  parameter real a4 = 0;
  parameter real a5 = 0;
  parameter real a6 = 0;
  parameter real a7 = 0;
  parameter real a8 = 0;
  parameter real a9 = 0;
  parameter real a10 = 0;
  parameter real a11 = 0;
  parameter real a12 = 0;
  parameter real a13 = 0;
  parameter real a14 = 0;
  parameter real a15 = 0;
  parameter real a16 = 0;
  parameter real a17 = 0;
  parameter real a18 = 0;
  parameter real a19 = 0;
  parameter real a20 = 0;
  parameter real a21 = 0;
  parameter real a22 = 0;
  parameter real a23 = 0;
  parameter real a24 = 0;
  parameter real vw = 0.05;       // slice width (V)

  real pb, pv, f;
  integer code;

  analog begin
    code = (V(bh) > 0.5) + 2*(V(b0) > 0.5) + 4*(V(b1) > 0.5) + 8*(V(b2) > 0.5) + 16*(V(b3) > 0.5);
    case (code)
      0: pb = pb0;    1: pb = pb1;    2: pb = pb2;    3: pb = pb3;
      4: pb = pb4;    5: pb = pb5;    6: pb = pb6;    7: pb = pb7;
      8: pb = pb8;    9: pb = pb9;    10: pb = pb10;  11: pb = pb11;
      12: pb = pb12;  13: pb = pb13;  14: pb = pb14;  15: pb = pb15;
      16: pb = pb16;  17: pb = pb17;  18: pb = pb18;  19: pb = pb19;
      20: pb = pb20;  21: pb = pb21;  22: pb = pb22;  23: pb = pb23;
      24: pb = pb24;  25: pb = pb25;  26: pb = pb26;  27: pb = pb27;
      28: pb = pb28;  29: pb = pb29;  30: pb = pb30;  default: pb = pb31;
    endcase
    pv = - 0.5*(a0 + a1 + a2 + a3 + a4 + a5 + a6 + a7 + a8 + a9 + a10 + a11 + a12 + a13 + a14
               + a15 + a16 + a17 + a18 + a19 + a20 + a21 + a22 + a23 + a24)
         - 0.5*(a0*tanh((V(vctrl) - 0.30)/vw) + a1*tanh((V(vctrl) - 0.35)/vw) + a2*tanh((V(vctrl) - 0.40)/vw)
              + a3*tanh((V(vctrl) - 0.45)/vw) + a4*tanh((V(vctrl) - 0.50)/vw) + a5*tanh((V(vctrl) - 0.55)/vw)
              + a6*tanh((V(vctrl) - 0.60)/vw) + a7*tanh((V(vctrl) - 0.65)/vw) + a8*tanh((V(vctrl) - 0.70)/vw)
              + a9*tanh((V(vctrl) - 0.75)/vw) + a10*tanh((V(vctrl) - 0.80)/vw) + a11*tanh((V(vctrl) - 0.85)/vw)
              + a12*tanh((V(vctrl) - 0.90)/vw) + a13*tanh((V(vctrl) - 0.95)/vw) + a14*tanh((V(vctrl) - 1.00)/vw)
              + a15*tanh((V(vctrl) - 1.05)/vw) + a16*tanh((V(vctrl) - 1.10)/vw) + a17*tanh((V(vctrl) - 1.15)/vw)
              + a18*tanh((V(vctrl) - 1.20)/vw) + a19*tanh((V(vctrl) - 1.25)/vw) + a20*tanh((V(vctrl) - 1.30)/vw)
              + a21*tanh((V(vctrl) - 1.35)/vw) + a22*tanh((V(vctrl) - 1.40)/vw) + a23*tanh((V(vctrl) - 1.45)/vw)
              + a24*tanh((V(vctrl) - 1.50)/vw));
    f = V(fs)/(pb + pv);
    I(th) <+ -(f - fnom);
    I(th) <+ ddt(V(th));
    I(thd) <+ -(f/V(ndiv) - fref);
    I(thd) <+ ddt(V(thd));
    V(fo) <+ f*1e-9;
  end
endmodule
