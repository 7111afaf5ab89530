#!/usr/bin/env python3
"""pfd bench: dead zone of the frequency helper's PFD, and its sticky act flag.

ref and div are ideal 1.2 V, 100 MHz clocks (100 ps edges). Each 10 ns cycle carries its own
phase offset d (ref leads div by d: an up pulse is due; d < 0: div leads, a dn pulse). A pulse
"leaves" the pfd when up (dn) crosses 0.6 V within the cycle.
  Run 1 (coarse): d = 0, 10 .. 200 ps, both signs.
  Run 2 (fine):   1 ps steps over the 10 ps below each side's first passing coarse offset.
Both runs are bounded (at most 62 cycles in all). act_clr pulses high late in every cycle, so
each cycle checks act: set after a passed pulse, clear after act_clr, and clear when no pulse
passed. The last two cycles of run 1 hold en low at d = +-200 ps: up and dn must stay low.
Time step bound 20 ps (the decision is resolved by the simulator's own step control; a 5 ps
bound gave the same dead zone at typ). up and dn carry 10 fF (fll_cp's input and wire).
Prints dz_up_ps, dz_dn_ps, dz_ps (the larger), act_ok; also wrong_pulses (pulses on the
wrong output), en_hold_ok, power_uw (dvdd power over run 1, ref and div at 100 MHz).
bench/loop.py imports this file and calls dead_zone(workdir): the same runs, dz_ps returned.
"""
import os
import sys

import numpy as np

import spicerun

TCYC = 10e-9        # 100 MHz reference
TEDGE = 100e-12     # 100 ps edges
T0 = 3e-9           # first reference edge (after the power-up cycle)
CLR_ON, CLR_OFF = 6e-9, 8e-9    # act_clr high inside each cycle (after any pulse)
T_ACT_SET, T_ACT_CLR = 5.5e-9, 9.6e-9   # act sampled here in each cycle
CLOAD = "10f"       # fll_cp's shifter input plus wire on up and dn

HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR", ".")


def die(msg):
    spicerun.fail("pfd", msg)


def pwl_clock(edges, vhi):
    """PWL of a clock with a rising edge at each time in edges (start of the ramp), high 5 ns."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + TEDGE, vhi), (t + TCYC / 2, vhi), (t + TCYC / 2 + TEDGE, 0.0)]
    return " ".join("%.6e %s" % (t, v) for t, v in pts)


def pwl_pulses(windows, vhi, tend):
    pts = [] if windows and windows[0][0] == 0.0 else [(0.0, 0.0)]
    for (a, b) in windows:
        pts += [(a, vhi), (b, vhi), (b + TEDGE, 0.0)] if a == 0.0 else \
            [(a, 0.0), (a + TEDGE, vhi), (b, vhi), (b + TEDGE, 0.0)]
    pts.append((tend, 0.0))
    return " ".join("%.6e %s" % (t, v) for t, v in pts)


def run(work, tag, offsets, en_low_from=None):
    """One transient over len(offsets) cycles; returns per-cycle peaks of up, dn and act samples."""
    n = len(offsets)
    ref_edges = [T0 + k * TCYC for k in range(n)]
    div_edges = [T0 + k * TCYC + d for k, d in enumerate(offsets)]
    tend = T0 + n * TCYC
    clr = [(0.0, 1.5e-9)] + [(T0 + k * TCYC + CLR_ON, T0 + k * TCYC + CLR_OFF) for k in range(n)]
    en_win = [(1.5e-9, tend)] if en_low_from is None else \
        [(1.5e-9, T0 + en_low_from * TCYC - 2e-9)]      # en low at power-up resets the flops
    data = os.path.join(work, "pfd_%s.dat" % tag)
    deck = "".join([
        "* pfd bench, %s run\n" % tag,
        '.include "%s"\n' % HEADER,
        '.include "%s"\n' % NETLIST,
        "Vdd dvdd 0 {dvdd}\n",
        "Vref ref 0 PWL(%s)\n" % pwl_clock(ref_edges, "{dvdd}"),
        "Vdiv div 0 PWL(%s)\n" % pwl_clock(div_edges, "{dvdd}"),
        "Ven en 0 PWL(%s)\n" % pwl_pulses(en_win, "{dvdd}", tend),
        "Vclr act_clr 0 PWL(%s)\n" % pwl_pulses(clr, "{dvdd}", tend),
        "Xdut dvdd 0 ref div en act_clr up dn act pfd\n",
        "Cup up 0 %s\nCdn dn 0 %s\nCact act 0 5f\n" % (CLOAD, CLOAD),
        ".tran 1p %.6e 0 20p\n" % tend,
        ".control\nrun\n",
        "let pdd = -v(dvdd)*i(Vdd)\n",
        "meas tran pavg avg pdd from=%.6e to=%.6e\n" % (T0, tend),
        "wrdata %s v(up) v(dn) v(act)\n" % data,
        "quit\n.endc\n.end\n"])
    log = spicerun.ngspice("pfd", work, "pfd_" + tag, deck)
    if not os.path.exists(data):
        die("ngspice wrote no data in the %s run (see %s)"
            % (tag, os.path.join(work, "pfd_%s.log" % tag)))
    pavg = None
    for line in log.splitlines():
        if line.strip().startswith("pavg"):
            try:
                pavg = float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                pass
    if pavg is None:
        die("%s run: the supply power measurement is missing" % tag)
    d = np.loadtxt(data)
    os.remove(data)                      # waveforms are not kept
    t, up, dn, act = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    if t[-1] < tend * 0.999:
        die("%s run stopped early at %.3g s" % (tag, t[-1]))
    res = []
    for k in range(n):
        tk = T0 + k * TCYC
        w = (t > tk - 1.5e-9) & (t < tk + 4e-9)
        a_set = np.interp(tk + T_ACT_SET, t, act)
        a_clr = np.interp(tk + T_ACT_CLR, t, act)
        res.append((up[w].max(), dn[w].max(), a_set, a_clr))
    return res, pavg


def signed(c):
    return c[1] if c[0] == "up" else -c[1]


def measure(work):
    """Both runs in folder work; returns the bench's figures as a dict."""
    if not HEADER or not NETLIST:
        die("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    os.makedirs(work, exist_ok=True)
    vth = 0.6
    # cycles as (side, |offset|): side "up" = ref leads by |offset|, "dn" = div leads
    coarse = [i * 10e-12 for i in range(21)]
    cyc1 = [("up", d) for d in coarse] + [("dn", d) for d in coarse]
    tail = [("up", 200e-12), ("dn", 200e-12)]          # en held low here
    r1, p1 = run(work, "coarse", [signed(c) for c in cyc1 + tail], en_low_from=len(cyc1))
    first = {}
    for side, idx in (("up", 0), ("dn", 1)):
        hit = [c[1] for c, r in zip(cyc1, r1) if c[0] == side and r[idx] > vth]
        if not hit:
            die("no %s pulse passed up to 200 ps" % side)
        first[side] = min(hit)
    cyc2 = [(side, first[side] - i * 1e-12) for side in ("up", "dn") for i in range(9, 0, -1)
            if first[side] - i * 1e-12 > 0]
    r2 = run(work, "fine", [signed(c) for c in cyc2])[0] if cyc2 else []
    allc = cyc1 + cyc2
    allr = r1[:len(cyc1)] + r2
    dz = {}
    for side, idx in (("up", 0), ("dn", 1)):
        passed = sorted(c[1] for c, r in zip(allc, allr) if c[0] == side and r[idx] > vth)
        dz[side] = round(passed[0] * 1e12, 1)
        # monotonic: every offset beyond the threshold must pass
        failed_beyond = [c[1] for c, r in zip(allc, allr)
                         if c[0] == side and c[1] > passed[0] and r[idx] <= vth]
        if failed_beyond:
            print("note: %s not monotonic; failed at %s ps" % (
                side, ", ".join("%.0f" % (x * 1e12) for x in failed_beyond)), file=sys.stderr)
    # wrong-side pulses (dn when ref leads, up when div leads)
    wrong = sum(1 for c, r in zip(allc, allr) if r[1 if c[0] == "up" else 0] > vth)
    # act: per cycle, set iff a pulse passed (runts 0.2..1.0 V left out), clear after act_clr
    act_good, act_cyc, npass = True, 0, 0
    for c, r in zip(allc, allr):
        pk = max(r[0], r[1])
        if 0.2 < pk < 1.0:
            continue
        passed = pk >= 1.0
        npass += passed
        act_cyc += 1
        if (r[2] > vth) != passed or r[3] > vth:
            act_good = False
            print("note: act wrong in cycle %s %.0f ps: peak %.2f V, act %.2f V before act_clr, "
                  "%.2f V after" % (c[0], c[1] * 1e12, pk, r[2], r[3]), file=sys.stderr)
    en_hold = all(max(r[0], r[1]) < 0.2 for r in r1[len(cyc1):])
    act_ok = 1 if (act_good and npass > 0 and act_cyc > npass) else 0
    return {"dz_up_ps": dz["up"], "dz_dn_ps": dz["dn"], "dz_ps": max(dz["up"], dz["dn"]),
            "act_ok": act_ok, "wrong_pulses": wrong, "en_hold_ok": 1 if en_hold else 0,
            "power_uw": 1e6 * p1}


def dead_zone(work):
    """The pfd's dead zone in ps (the larger of up and dn), measured in folder work."""
    return measure(work)["dz_ps"]


def main():
    f = measure(WORK)
    for name in ("dz_up_ps", "dz_dn_ps", "dz_ps"):
        print("%s = %.1f" % (name, f[name]))
    for name in ("act_ok", "wrong_pulses", "en_hold_ok"):
        print("%s = %d" % (name, f[name]))
    print("power_uw = %.2f" % f["power_uw"])


if __name__ == "__main__":
    main()
