#!/usr/bin/env python3
"""pfd bench: dead zone of the frequency helper's PFD, its monotonic response, and its sticky act flag.

ref and div are ideal 1.2 V, 100 MHz clocks (100 ps edges). Each 10 ns cycle carries its own
phase offset d (ref leads div by d: an up pulse is due; d < 0: div leads, a dn pulse). A pulse
"passes" when up (dn) crosses 0.6 V within the cycle.
  Run 1 (coarse): d = 0 to 200 ps in 5 ps steps, then 220 to 500 ps in 20 ps steps (past one
                  ring period at 3.2 GHz, 312 ps), both signs.
  Run 2 (fine):   1 ps steps over the 4 ps below each side's first passing coarse offset.
Both runs are bounded (at most 122 cycles in all). What the sweep resolves: on each side, a
pass, or a gap with no pulse, at least 5 ps wide between 0 and 200 ps, or at least 20 ps wide
from 200 to 500 ps, shows in it; the dead zone's edge is read to 1 ps.
Monotonic response: on each side, once a pulse passes at an
offset, it must pass at every larger offset swept. A side that passes, then passes none, then
passes again has no dead zone: the bench then prints dz_monotonic = 0 and neither that side's
dz nor dz_ps (so the row dead_zone reads not measured and fails), with the offsets on stderr.
A monotonic pfd prints dz_monotonic = 1 and dz_ps.
act_clr pulses high late in every cycle, so each cycle checks act: set after a passed pulse,
clear after act_clr, and clear when no pulse passed. The last two cycles of run 1 hold en low
at d = +-200 ps: up and dn must stay low.
Time step bound 20 ps (the decision is resolved by the simulator's own step control; a 5 ps
bound gave the same dead zone at typ). up and dn carry 10 fF (fll_cp's input and wire).
Prints dz_monotonic, dz_up_ps, dz_dn_ps, dz_ps (the larger), act_ok; also wrong_pulses
(pulses on the wrong output), en_hold_ok, power_uw (dvdd power over run 1, ref and div at
100 MHz).
bench/loop.py imports this file and calls measure(workdir): the same runs, both sides' dead
zones returned (the loop's margin takes the smaller for DZ - |eps| and the larger for
T/2 - DZ - |eps|). bench/model.py calls measure(workdir, coarse) with its own run-1 offsets
(30 to 160 ps in 5 ps steps), the dead zone's edge alone. judge() is the monotonic rule alone
(tests/run.py tests it).
"""
import os
import sys

import numpy as np

import spicerun
import waves

TCYC = 10e-9        # 100 MHz reference
TEDGE = 100e-12     # 100 ps edges
T0 = 3e-9           # first reference edge (after the power-up cycle)
CLR_ON, CLR_OFF = 6e-9, 8e-9    # act_clr high inside each cycle (after any pulse)
T_ACT_SET, T_ACT_CLR = 5.5e-9, 9.6e-9   # act sampled here in each cycle
CLOAD = "10f"       # fll_cp's shifter input plus wire on up and dn
# run 1's offsets: 5 ps steps to 200 ps, then 20 ps steps to 500 ps (each side)
COARSE = [i * 5e-12 for i in range(41)] + [200e-12 + i * 20e-12 for i in range(1, 16)]
FINE_STEPS = 4      # run 2: 1 ps steps over the 4 ps below each side's first passing offset

HEADER = os.environ.get("SIGNOFF_HEADER")       # read here so that bench/loop.py can import this file;
NETLIST = os.environ.get("SIGNOFF_NETLIST")     # measure() fails when either is unset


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
    try:
        t, v, _ = waves.read_wrdata(data, nvec=3, min_rows=10)
    except ValueError as e:
        die("%s run: %s" % (tag, e))
    os.remove(data)                      # waveforms are not kept
    up, dn, act = v[:, 0], v[:, 1], v[:, 2]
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


def judge(results):
    """The monotonic rule on one side: results is a list of (offset in ps, passed). Returns
    (dz_ps, reason): dz_ps the least passing offset when every larger offset also passes
    (reason ''), else None with the reason (no pulse passed, or the offsets where it passed,
    failed and passed again)."""
    res = sorted(results)
    passed = [d for d, ok in res if ok]
    if not passed:
        return None, "no pulse passed up to %.0f ps" % (res[-1][0] if res else 0.0)
    first = passed[0]
    failed = [d for d, ok in res if not ok and d > first]
    if failed:
        again = [d for d in passed if d > failed[0]]
        return None, ("passed at %.0f ps, failed at %s ps%s" % (
            first, ", ".join("%.0f" % d for d in failed),
            ", passed again at %.0f ps" % again[0] if again else ""))
    return first, ""


def measure(work, coarse=None):
    """Both runs in folder work; returns the bench's figures as a dict: dz_up_ps, dz_dn_ps
    (None on a side that is not monotonic), dz_monotonic (1 when both sides are), dz_reason,
    act_ok, wrong_pulses, en_hold_ok, power_uw. coarse: run 1's offsets (s, each side), COARSE
    unless given; the fine run and the monotonic rule then cover those offsets alone."""
    if not HEADER or not NETLIST:
        die("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    os.makedirs(work, exist_ok=True)
    vth = 0.6
    # cycles as (side, |offset|): side "up" = ref leads by |offset|, "dn" = div leads
    coarse = COARSE if coarse is None else list(coarse)
    cyc1 = [("up", d) for d in coarse] + [("dn", d) for d in coarse]
    tail = [("up", 200e-12), ("dn", 200e-12)]          # en held low here
    r1, p1 = run(work, "coarse", [signed(c) for c in cyc1 + tail], en_low_from=len(cyc1))
    first = {}
    for side, idx in (("up", 0), ("dn", 1)):
        hit = [c[1] for c, r in zip(cyc1, r1) if c[0] == side and r[idx] > vth]
        if not hit:
            die("no %s pulse passed up to %.0f ps" % (side, coarse[-1] * 1e12))
        first[side] = min(hit)
    cyc2 = [(side, first[side] - i * 1e-12) for side in ("up", "dn") for i in range(FINE_STEPS, 0, -1)
            if first[side] - i * 1e-12 > 0]
    r2 = run(work, "fine", [signed(c) for c in cyc2])[0] if cyc2 else []
    allc = cyc1 + cyc2
    allr = r1[:len(cyc1)] + r2
    dz, why = {}, []
    for side, idx in (("up", 0), ("dn", 1)):
        d, reason = judge([(round(c[1] * 1e12, 1), r[idx] > vth)
                           for c, r in zip(allc, allr) if c[0] == side])
        dz[side] = d
        if reason:
            why.append("%s: %s" % (side, reason))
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
    return {"dz_up_ps": dz["up"], "dz_dn_ps": dz["dn"],
            "dz_monotonic": int(dz["up"] is not None and dz["dn"] is not None),
            "dz_reason": "; ".join(why), "act_ok": act_ok, "wrong_pulses": wrong,
            "en_hold_ok": 1 if en_hold else 0, "power_uw": 1e6 * p1}


def main():
    f = measure(spicerun.env("pfd", "SIGNOFF_DIR"))
    print("dz_monotonic = %d" % f["dz_monotonic"])
    if not f["dz_monotonic"]:
        print("pfd bench: the pulses are not monotonic in the phase error (%s): no dead zone, "
              "dz_ps not measured" % f["dz_reason"], file=sys.stderr)
    for name in ("dz_up_ps", "dz_dn_ps"):
        if f[name] is not None:
            print("%s = %.1f" % (name, f[name]))
    if f["dz_monotonic"]:
        print("dz_ps = %.1f" % max(f["dz_up_ps"], f["dz_dn_ps"]))
    for name in ("act_ok", "wrong_pulses", "en_hold_ok"):
        print("%s = %d" % (name, f[name]))
    print("power_uw = %.2f" % f["power_uw"])


if __name__ == "__main__":
    main()
