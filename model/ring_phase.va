// ring_phase: the tusring ring oscillator in the phase domain (OpenVAF, continuous time only).
//
// The ring's period is its node capacitance times a fixed resistance (the three-stage
// analysis: f = sqrt(3)/(2 pi R C)), and the bank and the varactor add capacitance, so the
// period is a band term plus a varactor term that does not depend on the band:
//     T(band, vctrl) = pb[band] + pv(vctrl)
//     pv(vctrl) = - sum over k = 1..3 of ak/2 (1 + tanh((vctrl - vk)/wk))
// (three steps: the varactor's NMOS and PMOS halves and its tail; pv(vctrl) -> 0 below the
// steps, so pb is the period at the slow end of vctrl). bench/model.py fits pb and the steps
// to the ring_vco transients of the corner (bench/model_ring.sp, bench/model_bands.sp).
//     f = fs / T                  fs: the process factor and any forced error (1 nominal)
// The carrier stays out of the time step: the outputs are phases, not waveforms.
//     th:  d th/dt  = f - fnom         the ring's phase in cycles against the ideal N fref grid
//     thd: d thd/dt = f/ndiv - fref    the divided clock's phase in cycles against the reference
//     fo = f in GHz (a record)
// ndiv is N as a voltage (the run's N). Band bits b0..b3 are read at
// half their level (0/1 V from the bridges). A run starts with uic: it must set ndiv and fs by
// .ic (the first evaluation would otherwise see ndiv at 0 V).
`include "disciplines.vams"

module ring_phase(vctrl, b0, b1, b2, b3, ndiv, fs, th, thd, fo);
  inout vctrl, b0, b1, b2, b3, ndiv, fs, th, thd, fo;
  electrical vctrl, b0, b1, b2, b3, ndiv, fs, th, thd, fo;

  parameter real fnom = 3.2e9;     // N fref of the run (Hz)
  parameter real fref = 100e6;     // the reference (Hz)
  parameter real pb0 = 300e-12;    // band periods at the slow end of vctrl (s)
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
  parameter real a1 = 4e-12;       // varactor steps: depth (s), centre (V), width (V)
  parameter real v1 = 0.48;
  parameter real w1 = 0.18;
  parameter real a2 = 44e-12;
  parameter real v2 = 0.77;
  parameter real w2 = 0.13;
  parameter real a3 = 2.5e-12;
  parameter real v3 = 0.99;
  parameter real w3 = 0.09;

  real pb, pv, f;
  integer band;

  analog begin
    band = (V(b0) > 0.5) + 2*(V(b1) > 0.5) + 4*(V(b2) > 0.5) + 8*(V(b3) > 0.5);
    case (band)
      0: pb = pb0;    1: pb = pb1;    2: pb = pb2;    3: pb = pb3;
      4: pb = pb4;    5: pb = pb5;    6: pb = pb6;    7: pb = pb7;
      8: pb = pb8;    9: pb = pb9;    10: pb = pb10;  11: pb = pb11;
      12: pb = pb12;  13: pb = pb13;  14: pb = pb14;  default: pb = pb15;
    endcase
    pv = - a1/2*(1 + tanh((V(vctrl) - v1)/w1))
         - a2/2*(1 + tanh((V(vctrl) - v2)/w2))
         - a3/2*(1 + tanh((V(vctrl) - v3)/w3));
    f = V(fs)/(pb + pv);
    I(th) <+ -(f - fnom);
    I(th) <+ ddt(V(th));
    I(thd) <+ -(f/V(ndiv) - fref);
    I(thd) <+ ddt(V(thd));
    V(fo) <+ f*1e-9;
  end
endmodule
