#!/usr/bin/env python3
"""Tuning bench: every band of the ring oscillator at both ends and the middle of vctrl (tusring).

Transients of spice/ring_vco.sp (cells ring_stage and cap_bank from $SIGNOFF_NETLIST, models,
temperature and vdd of the corner from $SIGNOFF_HEADER), a 10 fF tap on every ring node,
300 uA into ib, band bits at vdd. Each run starts from an initial condition on node pair 1
(the start-up kick) and the frequency is measured over the last 8 cycles of pair 1's
differential voltage (rising zero crossings). The time step of band b is bounded to
1/(50 f_top(b)), f_top(b) = 5.3 GHz/(1 + 0.067 b) lying above the band's top at every
corner (fast_cold), so every cycle has at least 50 points. The period over the 8 cycles
before must agree within 0.5%.

Run 1: bands 0..15 at vctrl 0.3, 0.7, 0.9, 1.1 and 1.5 V (80 transients, one ngspice call).
Run 2: vctrl 0.85 and 0.95 V for the bands nearest 2.4, 2.8 and 3.2 GHz at 0.9 V, for the
oscillator gain K_vco = df/dvctrl at 0.9 V.

Prints:
  fmin_ghz          band 15 at vctrl 0.3 V (slowest)
  fmax_ghz          band 0 at vctrl 1.5 V (fastest)
  overlap_pct       least over the 15 adjacent pairs (k, k+1) of the overlap
                    f(k+1, 1.5 V) - f(k, 0.3 V) as a share of the larger of the two spans
                    f(1.5 V) - f(0.3 V); a pair whose centres (0.9 V) are out of order (band
                    k+1 not slower than band k) counts as minus its reversal, as a share
                    of the larger span, so a bank bit of the wrong weight shows as a gap or
                    a reversal
  kvco_mhz_per_v    K_vco at 0.9 V in the band nearest 3.2 GHz (at 0.9 V)
and also band_n24/band_n28/band_n32 (band nearest 2.4/2.8/3.2 GHz at 0.9 V that holds it
between its ends), kvco_n24_mhz_per_v, kvco_n28_mhz_per_v, f_n32_ghz (that band at 0.9 V),
overlap_min_pair (k of the least pair), amp_min_v (least differential amplitude).
A target frequency that no band holds (a gap in the bank) leaves out that N's band and K_vco,
with the reason on stderr; the rows' figures above are still printed.
Writes tuning.csv (band, vctrl_v, f_ghz, amp_v) into $SIGNOFF_DIR. Exits non-zero with the
reason when a simulation fails, a run does not oscillate or settle, or a figure is missing.
"""
import os
import sys

import numpy as np

import spicerun

VCTRL = (0.3, 0.7, 0.9, 1.1, 1.5)
DV = 0.05           # half step for K_vco around 0.9 V
TAP_F = 10e-15      # tap input per node
TSTOP = 14e-9       # kick settles in a few ns; >= 19 cycles even at 1.4 GHz
NCYC = 8
TARGETS = ((24, 2.4e9), (28, 2.8e9), (32, 3.2e9))


def fail(msg):
    spicerun.fail("tuning", msg)


def env(name):
    return spicerun.env("tuning", name)


def deck(runs, vdd, tag):
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    lines = [
        "* tuning bench (%s): ring_vco transients per band and vctrl" % tag,
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "Vdd vdd 0 dc {vdd}",
        "Ibr vdd ib dc 300u",
        "Vc vctrl 0 dc 0.9",
    ] + ["Vb%d b%d 0 dc 0" % (k, k) for k in range(4)] + [
        "XR vdd 0 vctrl b0 b1 b2 b3 ib o1p o1n o2p o2n o3p o3n ring_vco",
    ] + ["Ct_%s %s 0 %g" % (n, n, TAP_F) for n in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")] + [
        ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
        ".control",
        "set wr_singlescale",
    ]
    for i, (band, vc) in enumerate(runs):
        lines.append("alter vc dc=%g" % vc)
        for k in range(4):
            lines.append("alter vb%d dc=%g" % (k, vdd * ((band >> k) & 1)))
        tstep = 1.0 / (50 * f_top(band))
        lines.append("tran %.4g %g 0 %.4g" % (tstep, TSTOP, tstep))
        lines.append("wrdata %s_%02d.txt v(o1p)-v(o1n)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def f_top(band):
    """Upper bound of band's frequency at any corner (typ top 4.1 GHz x 1.25 fast_cold,
    plus margin); the bank adds about 6.7% of the least node capacitance per LSB."""
    return 5.3e9 / (1 + 0.067 * band)


def rising(t, v):
    s = np.signbit(v)
    i = np.where(s[:-1] & ~s[1:])[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def simulate(runs, vdd, out, tag):
    for i in range(len(runs)):
        p = os.path.join(out, "%s_%02d.txt" % (tag, i))
        if os.path.exists(p):
            os.remove(p)
    spicerun.ngspice("tuning", out, tag, deck(runs, vdd, tag))
    res = {}
    for i, (band, vc) in enumerate(runs):
        p = os.path.join(out, "%s_%02d.txt" % (tag, i))
        if not os.path.exists(p):
            fail("ngspice wrote no %s" % p)
        d = np.loadtxt(p, skiprows=1)
        t, v = d[:, 0], d[:, 1]
        c = rising(t, v)
        if len(c) < 2 * NCYC + 1:
            fail("band %d at vctrl %.2f V: %d rising crossings, no steady oscillation"
                 % (band, vc, len(c)))
        period = (c[-1] - c[-NCYC - 1]) / NCYC
        prev = (c[-NCYC - 1] - c[-2 * NCYC - 1]) / NCYC
        if abs(prev - period) / period > 0.005:
            fail("band %d at vctrl %.2f V not settled: period %.4g s then %.4g s"
                 % (band, vc, prev, period))
        sel = t >= c[-NCYC - 1]
        res[(band, vc)] = (1.0 / period, (v[sel].max() - v[sel].min()) / 2)
    return res


def main():
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(out, exist_ok=True)

    runs = [(b, vc) for b in range(16) for vc in VCTRL]
    res = simulate(runs, vdd, out, "tune")
    f = {k: v[0] for k, v in res.items()}

    fmin = f[(15, 0.3)]
    fmax = f[(0, 1.5)]
    span = {b: f[(b, 1.5)] - f[(b, 0.3)] for b in range(16)}
    for b in range(16):
        if span[b] <= 0:
            fail("band %d does not rise with vctrl (%.4g to %.4g Hz)" % (b, f[(b, 0.3)], f[(b, 1.5)]))
    ovl = []
    for b in range(15):
        big = max(span[b], span[b + 1])
        step = f[(b, 0.9)] - f[(b + 1, 0.9)]
        if step > 0:
            ovl.append((f[(b + 1, 1.5)] - f[(b, 0.3)]) / big * 100)
        else:
            ovl.append(step / big * 100)

    # the rows' figures first: they stand whatever the per-N bands below show
    print("fmin_ghz = %.4f" % (fmin / 1e9))
    print("fmax_ghz = %.4f" % (fmax / 1e9))
    print("overlap_pct = %.2f" % min(ovl))
    print("overlap_min_pair = %d" % int(np.argmin(ovl)))

    # bands for N = 24, 28, 32: nearest at 0.9 V among those holding the target. A target that
    # no band holds is a gap in the bank, which overlap_pct above already reads as negative;
    # its band and K_vco are then not printed (no row reads them), and the bench says why on
    # stderr; a figure that is not printed reads 'not measured', never a zero.
    chosen = {}
    for n, ft in TARGETS:
        hold = [b for b in range(16) if f[(b, 0.3)] <= ft <= f[(b, 1.5)]]
        if hold:
            chosen[n] = min(hold, key=lambda b: abs(f[(b, 0.9)] - ft))
        else:
            print("tuning bench: no band holds %.2f GHz (N = %d): its band and K_vco are not measured"
                  % (ft / 1e9, n), file=sys.stderr)
    runs2 = []
    for n in sorted(chosen):
        for vc in (0.9 - DV, 0.9 + DV):
            if (chosen[n], vc) not in runs2:
                runs2.append((chosen[n], vc))
    if runs2:
        res.update(simulate(runs2, vdd, out, "kvco"))
    kv = {n: (res[(chosen[n], 0.9 + DV)][0] - res[(chosen[n], 0.9 - DV)][0]) / (2 * DV) / 1e6
          for n in chosen}

    with open(os.path.join(out, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz,amp_v\n")
        for (b, vc) in sorted(res):
            fh.write("%d,%.3f,%.5f,%.4f\n" % (b, vc, res[(b, vc)][0] / 1e9, res[(b, vc)][1]))

    if 32 in chosen:
        print("kvco_mhz_per_v = %.1f" % kv[32])
        print("f_n32_ghz = %.4f" % (f[(chosen[32], 0.9)] / 1e9))
    for n in sorted(chosen):
        print("band_n%d = %d" % (n, chosen[n]))
    for n in (24, 28):
        if n in chosen:
            print("kvco_n%d_mhz_per_v = %.1f" % (n, kv[n]))
    print("amp_min_v = %.4f" % min(v[1] for v in res.values()))


if __name__ == "__main__":
    main()
