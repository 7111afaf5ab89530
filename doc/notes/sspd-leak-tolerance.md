# sspd: leakage read 0.13 uA at default tolerances

**Seen** (t_dbg, typ): with ngspice's default reltol (1e-3) an idle NMOS segment showed a steady
0.13 uA into iout after the pulse; in a DC check at the same voltages it carried under 1 pA.

**Cause.** Integration error of the charge-based model at the default tolerances, set against
branch currents of ~25 uA.

**Fix.** The sspd bench's decks set reltol=1e-4 abstol=1e-14; at those the same segment shows
under 5 nA, decaying. A bench that reads leakage or sub-fC charge needs them.
