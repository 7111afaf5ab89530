// loop_filter: the tusring loop filter (OpenVAF, continuous time only).
//     R1 from vctrl to n1 (a port, so that a run can set its initial level), C1 from n1 to ground (the zero), C2 from vctrl to ground (C2 = C1/20)
//     preset (0/1 V from the logic's bridge): vctrl pulled to vpre through rpre (the switch
//     and the vdd divider as a Thevenin source; C1 follows through R1)
// bench/model.py fits r1, c1, c2 to the transistor filter's impedance and vpre, rpre to its
// preset currents at the corner (bench/model_cp.sp).
`include "disciplines.vams"

module loop_filter(vctrl, n1, preset);
  inout vctrl, n1, preset;
  electrical vctrl, n1, preset;

  parameter real r1 = 5.4e3;
  parameter real c1 = 40e-12;
  parameter real c2 = 2e-12;
  parameter real vpre = 0.78;
  parameter real rpre = 7e3;

  analog begin
    I(vctrl, n1) <+ V(vctrl, n1)/r1;
    I(n1) <+ c1*ddt(V(n1));
    I(vctrl) <+ c2*ddt(V(vctrl));
    I(vctrl) <+ 0.5*(1 + tanh((V(preset) - 0.5)/0.05))*(V(vctrl) - vpre)/rpre;   // the switch, closed above 0.6 V
  end
endmodule
