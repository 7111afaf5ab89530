#!/usr/bin/env python3
"""cp bench: the frequency helper's charge pump (fll_cp) alone, at the corner.

Runs bench/cp.sp (three pumps into vctrl held at 0.5, 0.9 and 1.3 V; two idle cycles, then
up pulses of 0.1, 0.2, 0.5, 1 and 2 ns and dn pulses of the same widths, one a 10 ns cycle)
with the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and integrates the
current into each vctrl source over every cycle. A pump's charge for a pulse of width w is
Q = I (w + E): I and E from a line through the 0.5, 1 and 2 ns pulses at each vctrl.
Prints, for the loop's design:
  cp_up_ua, cp_dn_ua    I at vctrl 0.9 V (up into vctrl, dn out of it, both positive)
  cp_up_ua_lo/_hi, cp_dn_ua_lo/_hi   the least and largest over the three vctrl levels
  cp_match_pct          the largest |I_up - I_dn| / mean of the two, over the vctrl levels
  cp_stretch_ns         the largest E (up or dn, any vctrl)
  cp_min_fc             the largest |Q| of a 0.1 ns pulse (up or dn, any vctrl): the pfd's
                        shortest output pulse is 0.06 to 0.1 ns at the dead zone's edge
  cp_leak_fc            the largest |Q| of an idle cycle (both inputs low), any vctrl
  p_cp_mw               the pumps' own supplies (vdd and dvdd) in the idle cycles, one pump
                        (ib's 100 uA comes from bias_cgm and is counted there)
A failed run, a short or missing waveform, or a pump whose charge does not grow with the
width fails the bench (exit 1, with the reason).
"""
import os

import numpy as np

import spicerun
import waves

BENCH = "cp"
BENCH_DIR = os.path.dirname(os.path.abspath(__file__))
TCYC = 10e-9
WIDTHS = (0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9, 2.0e-9)   # cycles 2..6 up, 7..11 dn (bench/cp.sp)
VCS = (0.5, 0.9, 1.3)
N_IDLE = 2


def main():
    folder = spicerun.env(BENCH, "SIGNOFF_DIR")
    header = spicerun.env(BENCH, "SIGNOFF_HEADER")
    netlist = spicerun.env(BENCH, "SIGNOFF_NETLIST")
    vdd = float(spicerun.env(BENCH, "SIGNOFF_VDD"))
    dvdd = float(spicerun.env(BENCH, "SIGNOFF_DVDD"))
    deck = "\n".join(["* cp bench (bench/cp.sp) at the corner", '.include "%s"' % header,
                      '.include "%s"' % netlist, '.include "%s"' % os.path.join(BENCH_DIR, "cp.sp")])
    dat = os.path.join(folder, "cp.dat")
    if os.path.exists(dat):
        os.remove(dat)
    spicerun.ngspice(BENCH, folder, "cp", deck + "\n")
    try:
        t, v, _ = waves.read_wrdata(dat, min_rows=100)
    except ValueError as e:
        spicerun.fail(BENCH, str(e))
    os.remove(dat)                      # waveforms are not kept
    if v.shape[1] != 5:
        spicerun.fail(BENCH, "cp.dat holds %d vectors, not 5" % v.shape[1])
    ncyc = N_IDLE + 2 * len(WIDTHS)
    if t[-1] < ncyc * TCYC * 0.999:
        spicerun.fail(BENCH, "the run stopped early at %.4g s" % t[-1])

    def q(col, k):
        m = (t >= k * TCYC) & (t <= (k + 1) * TCYC)
        return float(np.trapezoid(v[m, col], t[m]))

    w = np.array(WIDTHS)
    res = {}
    for j, vc in enumerate(VCS):
        qu = np.array([q(j, N_IDLE + i) for i in range(len(WIDTHS))])
        qd = -np.array([q(j, N_IDLE + len(WIDTHS) + i) for i in range(len(WIDTHS))])
        fit = w >= 0.5e-9
        iu, bu = np.polyfit(w[fit], qu[fit], 1)
        idn, bd = np.polyfit(w[fit], qd[fit], 1)
        if not (iu > 0 and idn > 0) or np.any(np.diff(qu) <= 0) or np.any(np.diff(qd) <= 0):
            spicerun.fail(BENCH, "at vctrl %.1f V the charge does not grow with the width: up %s fC, "
                          "dn %s fC" % (vc, np.round(qu * 1e15, 2), np.round(qd * 1e15, 2)))
        res[vc] = dict(iu=iu, idn=idn, eu=bu / iu, ed=bd / idn, qmin=max(abs(qu[0]), abs(qd[0])),
                       leak=max(abs(q(j, k)) for k in range(N_IDLE)))
        print("cp bench: vctrl %.1f V: up %.2f uA E %.3f ns, dn %.2f uA E %.3f ns, 0.1 ns pulse "
              "%.2f / %.2f fC, idle %.4f fC"
              % (vc, iu * 1e6, bu / iu * 1e9, idn * 1e6, bd / idn * 1e9, qu[0] * 1e15,
                 qd[0] * 1e15, res[vc]["leak"] * 1e15))
    # supplies in the idle cycles (three pumps)
    m = (t >= 0.5 * TCYC) & (t <= N_IDLE * TCYC)
    p = -(np.trapezoid(v[m, 3], t[m]) * vdd + np.trapezoid(v[m, 4], t[m]) * dvdd) \
        / (t[m][-1] - t[m][0]) / len(VCS)
    ius = [res[c]["iu"] for c in VCS]
    ids = [res[c]["idn"] for c in VCS]
    print("cp_up_ua = %.2f" % (res[0.9]["iu"] * 1e6))
    print("cp_dn_ua = %.2f" % (res[0.9]["idn"] * 1e6))
    print("cp_up_ua_lo = %.2f" % (min(ius) * 1e6))
    print("cp_up_ua_hi = %.2f" % (max(ius) * 1e6))
    print("cp_dn_ua_lo = %.2f" % (min(ids) * 1e6))
    print("cp_dn_ua_hi = %.2f" % (max(ids) * 1e6))
    print("cp_match_pct = %.2f" % max(abs(r["iu"] - r["idn"]) / (0.5 * (r["iu"] + r["idn"])) * 100
                                      for r in res.values()))
    print("cp_stretch_ns = %.4f" % (max(max(r["eu"], r["ed"]) for r in res.values()) * 1e9))
    print("cp_min_fc = %.2f" % (max(r["qmin"] for r in res.values()) * 1e15))
    print("cp_leak_fc = %.4f" % (max(r["leak"] for r in res.values()) * 1e15))
    print("p_cp_mw = %.4f" % (p * 1e3))


if __name__ == "__main__":
    main()
