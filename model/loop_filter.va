// ==========================================================================================
// loop_filter.va: the tusring loop filter and its preset path
// ==========================================================================================
// R1 from vctrl to n1, C1 from n1 to ground, C2 from vctrl to ground. With preset high
// (0/1 V from the logic's bridge), n1 has a switch (rsc) to pm, and pm is the preset level ps
// behind rpm; vctrl follows n1 through R1. ps is brought out as a port so that a run can set where it
// starts, as n1 is.
// The preset level comes up with the bias and the replica ladder after power-up: ps follows
// vpre with the time constant tsu while preset is high, and holds while it is low (the ladder
// stays biased with the ring).
`include "disciplines.vams"

module loop_filter(vctrl, n1, preset, ps);
  inout vctrl, n1, preset, ps;
  electrical vctrl, n1, preset, ps, pm;

  parameter real r1   = 5.4e3;
  parameter real c1   = 40e-12;
  parameter real c2   = 2e-12;
  parameter real vpre = 0.48;
  parameter real rpm  = 1.3e3;
  parameter real rsc  = 0.4e3;
  parameter real tsu  = 50e-9;

  real sw;

  analog begin
    sw = 0.5*(1 + tanh((V(preset) - 0.5)/0.05));     // closed above 0.6 V

    // filter
    I(vctrl, n1) <+ V(vctrl, n1)/r1;
    I(n1) <+ c1*ddt(V(n1));
    I(vctrl) <+ c2*ddt(V(vctrl));

    // preset level's start-up
    I(ps) <+ 1e-12*ddt(V(ps));
    I(ps) <+ sw*1e-12*(V(ps) - vpre)/tsu;
    I(ps) <+ 1e-15*(V(ps) - vpre);

    // pm behind its source, and C1's switch
    I(pm) <+ (V(pm) - V(ps))/rpm;
    I(n1, pm) <+ sw*V(n1, pm)/rsc;
  end
endmodule
