#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py  Divider chain and reference buffer bench
# ---------------------------------------------------------------------------
"""Divider bench: cml_div2 -> cml_div2 -> lvl_shift -> tspc_div678, and ref_buf.

The ring's top is read first at the corner (bench/divider_ring.sp: ring_vco at band code 0 with
vctrl at vdd, biased and loaded as in the IP). The chain is then counted at exactly 1.1 times
that frequency, driven at the levels that the ring showed on node pair 1 and biased with the
currents that bias_cgm gave the two cml_div2 in the same run.
"""
import os
import re
import sys

import numpy as np

import spicerun
import waves

# ---- Ring run ----
MARGIN = 1.1             # the chain is counted at this multiple of the ring's top
F_STEP_GHZ = 6.5         # bound on the ring's top at every corner: the ring run's time step only
PTS_RING = 50            # time points a cycle at F_STEP_GHZ
RING_TSTOP = 20e-9       # the kick settles in about 4 ns at typ
RING_CYCLES = 10         # cycles measured at the end, and as many before them to judge settling
RING_SETTLE = 0.005      # period change allowed between those two windows

# ---- Counting runs ----
F_BOTTOM_GHZ = 1.5                                             # the ring's bottom (slow_hot)
F_DELAY_GHZ = 3.2                                              # path delay measured here
NSEL = {24: "00", 28: "01", 32: "10"}                          # nsel1 nsel0
NSEL_FROM = {24: 32, 28: 24, 32: 28}                           # switched copy: start ratio
SETTLE_EXTRA = 16                                              # input cycles beyond N
# Counting at f_in takes 25 points an input cycle: against 50, no output edge of the N = 24
# run at typ moved by more than 0.7 ps. The bottom keeps 50, as the chain's edges are as
# fast there as at f_in.
PTS_COUNT = 25
PTS_BOTTOM = 50
PTS_DELAY = 100


def fail(msg):
    spicerun.fail("divider", msg)


def env(name):
    return spicerun.env("divider", name)


crossings = waves.crossings


# ==========================================================================================
# The ring's top and levels
# ==========================================================================================
def window_mean(t, x, t0, t1):
    """The time average of x over [t0, t1], trapezoidal, the ends interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape or len(t) < 2:
        raise ValueError("time %s and values %s are not two vectors of one length"
                         % (t.shape, x.shape))
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window %.4g to %.4g s not within %.4g to %.4g s" % (t0, t1, t[0], t[-1]))
    grid = np.r_[t0, t[(t > t0) & (t < t1)], t1]
    y = np.interp(grid, t, x)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)) / (t1 - t0))


def ring_top(t, vp, vn, cycles=RING_CYCLES, settle=RING_SETTLE):
    """(f, cm, amp, (t0, t1)) of a running ring's node pair: the frequency over the last
    `cycles` periods of vp - vn, the pair's mean common mode and its amplitude per side (half
    the peak-to-peak, both sides averaged) over that window. The `cycles` periods before must
    agree within `settle`. Raises ValueError on a garbled waveform or a ring that has not
    settled."""
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if t.ndim != 1 or vp.shape != t.shape or vn.shape != t.shape or len(t) < 2:
        raise ValueError("time %s and the pair %s, %s are not vectors of one length"
                         % (t.shape, vp.shape, vn.shape))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vp)) and np.all(np.isfinite(vn))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles %r is not a positive whole number" % (cycles,))

    x = waves.crossings(t, vp - vn)
    if len(x) < 2 * cycles + 1:
        raise ValueError("%d rising crossings, fewer than the %d of two windows: no steady "
                         "oscillation" % (len(x), 2 * cycles + 1))
    t0, t1 = x[-cycles - 1], x[-1]
    period = (t1 - t0) / cycles
    before = (t0 - x[-2 * cycles - 1]) / cycles
    if abs(before - period) > settle * period:
        raise ValueError("not settled: period %.5g s, then %.5g s" % (before, period))

    sel = (t >= t0) & (t <= t1)
    amp = 0.25 * (np.ptp(vp[sel]) + np.ptp(vn[sel]))
    cm = 0.5 * (window_mean(t, vp, t0, t1) + window_mean(t, vn, t0, t1))
    return 1.0 / period, cm, float(amp), (t0, t1)


def read_ring(path, tstop):
    """(f, cm, amp, ia, ib) from the ring run's file (bench/divider_ring.sp): ring_top() of
    node pair 1 and the two cml_div2 bias currents averaged over its window. Raises ValueError
    when the file is missing or garbled, a vector is missing, the run stopped before tstop, or
    the amplitude or a current is not positive."""
    wave = waves.read_named(path, min_rows=100)
    missing = [k for k in ("time", "v(o1p)", "v(o1n)", "i(vma)", "i(vmb)") if k not in wave]
    if missing:
        raise ValueError("%s holds no %s" % (path, ", ".join(missing)))
    t = wave["time"]
    if t[-1] < 0.999 * tstop:
        raise ValueError("%s stops at %.4g s, before %.4g s" % (path, t[-1], tstop))
    f, cm, amp, (t0, t1) = ring_top(t, wave["v(o1p)"], wave["v(o1n)"])
    ia, ib = (window_mean(t, wave[k], t0, t1) for k in ("i(vma)", "i(vmb)"))
    if not (amp > 0 and ia > 0 and ib > 0):
        raise ValueError("amplitude %.4g V and divider bias %.4g, %.4g A, not all positive"
                         % (amp, ia, ib))
    return f, cm, amp, ia, ib


def ring_load(netlist):
    """The device between vdd and outp in ring_stage's subcircuit of the netlist (its load):
    its kind ("x" or "r") and the words that follow its two nodes, vss given as 0, as in
    ("x", ["0", "rppd", "w=2u", "l=3.73u"]). The drive copies it as its source resistance.
    Raises ValueError when the subcircuit or exactly one such device is missing, or the device
    reaches another of the stage's nodes."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    body, ports, closed = [], None, False
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == "ring_stage":
            ports = [w.lower() for w in words[2:]]
        elif ports is not None and key.startswith(".ends"):
            closed = True
            break
        elif ports is not None:
            body.append([w.lower() for w in words])
    if ports is None:
        raise ValueError("no subcircuit ring_stage in the netlist")
    if not closed or not body:
        raise ValueError("ring_stage's subcircuit is empty or not closed")
    for name in ("vdd", "vss", "outp"):
        if name not in ports:
            raise ValueError("ring_stage has no port %s" % name)

    found = [w for w in body if w[0][0] in "xr" and len(w) > 3 and set(w[1:3]) == {"vdd", "outp"}]
    if len(found) != 1:
        raise ValueError("%d devices between vdd and outp in ring_stage, not one" % len(found))
    rest = found[0][3:]
    nodes = [w for w in rest if "=" not in w][:-1] if found[0][0][0] == "x" else []
    out = []
    for w in rest:
        if w in nodes:
            if w != "vss":
                raise ValueError("ring_stage's load reaches node %s" % w)
            w = "0"
        out.append(w)
    return found[0][0][0], out


def drive(f, cm, amp, load):
    """The chain's clock on ckp/ckn: a sine of amplitude amp per side about cm, each side
    through a copy of the ring's load (ring_load's answer)."""
    kind, words = load
    return ("vsp srcp 0 sin(%.6g %.6g %.6g 0 0 0)\n"
            "vsn srcn 0 sin(%.6g %.6g %.6g 0 0 180)\n"
            "%sloadp srcp ckp %s\n%sloadn srcn ckn %s\n"
            % (cm, amp, f, cm, amp, f, kind, " ".join(words), kind, " ".join(words)))


# ==========================================================================================
# Counting
# ==========================================================================================
def chain(k, nsel_nets, ia, ib):
    """One divider chain, copy k, clock ckp/ckn, nsel nets (s0, s1), cml_div2 bias currents
    ia and ib, 8 fF on out (a pfd input)."""
    s0, s1 = nsel_nets
    return ("iba{k} vdd iba{k} {ia:.6g}\nibb{k} vdd ibb{k} {ib:.6g}\n"
            "X1_{k} vdd 0 ckp ckn q1p{k} q1n{k} iba{k} cml_div2\n"
            "X2_{k} vdd 0 q1p{k} q1n{k} q2p{k} q2n{k} ibb{k} cml_div2\n"
            "XL_{k} vdd dvdd 0 q2p{k} q2n{k} ck{k} lvl_shift\n"
            "XT_{k} dvdd 0 ck{k} {s0} {s1} out{k} tspc_div678\n"
            "Cl{k} out{k} 0 8f\n").format(k=k, s0=s0, s1=s1, ia=ia, ib=ib)


def nsel_src(name, code):
    return ("v%s0 %s0 0 {%s*dvdd}\nv%s1 %s1 0 {%s*dvdd}\n"
            % (name, name, code[1], name, name, code[0]))


def states(n):
    """n set states: TSPC state k (u1 u2 u3 = bits of k, u4 = b0 xor b2), divider states vary."""
    out = []
    for k in range(n):
        c1 = k % 4
        c2 = (k // 2 + k) % 4
        b = [(k >> i) & 1 for i in range(3)]
        out.append((c1 >> 1, c1 & 1, c2 >> 1, c2 & 1, b[0], b[1], b[2], b[0] ^ b[2]))
    return out


def glitches(t, v, dvdd, t0, t1):
    """Output excursions that cross 20 % of dvdd from below, or 80 % from above, and turn back
    without crossing 50 %; the times of those whose middle lies in [t0, t1]. The crossings are
    taken over the whole waveform, so an edge cut by the window's ends is no glitch."""
    events = []
    for frac in (0.2, 0.5, 0.8):
        for rising in (True, False):
            events += [(x, frac, rising) for x in crossings(t, v, dvdd * frac, rising)]
    events.sort()
    found, armed = [], {0.2: None, 0.8: None}
    for x, frac, rising in events:
        if frac == 0.5:
            armed = {0.2: None, 0.8: None}
        elif frac == 0.2:
            if rising:
                armed[0.2] = x
            elif armed[0.2] is not None:
                found.append(0.5 * (armed[0.2] + x))
                armed[0.2] = None
        else:
            if not rising:
                armed[0.8] = x
            elif armed[0.8] is not None:
                found.append(0.5 * (armed[0.8] + x))
                armed[0.8] = None
    return [x for x in found if t0 <= x <= t1]


def miscounts(t, v, t0, t1, f, n, dvdd):
    """Miscounted input edges of one copy over [t0, t1], plus output glitches; returns the
    count and the output periods in input cycles. Raises ValueError on a garbled waveform.

    A glitch is an output excursion that crosses 20% or 80% of dvdd without crossing
    50% (rising or falling): each counts one, since the pfd would take it as an edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise ValueError("time %s and output %s are not two vectors of one length"
                         % (t.shape, v.shape))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time does not rise")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window %.4g to %.4g s not within the waveform's %.4g to %.4g s"
                         % (t0, t1, t[0], t[-1]))
    if not (f > 0 and np.isfinite(f) and dvdd > 0 and np.isfinite(dvdd)):
        raise ValueError("input frequency %r or dvdd %r not positive" % (f, dvdd))
    if int(n) != n or n < 1:
        raise ValueError("ratio %r is not a positive whole number" % (n,))

    e = crossings(t, v, dvdd / 2)
    e = e[(e >= t0) & (e <= t1)]
    need = int(np.floor((t1 - t0) * f / n + 1e-6)) - 1
    per = np.rint(np.diff(e) * f).astype(int) if len(e) > 1 else np.array([], int)
    miss = int(np.sum(np.abs(per - n))) + n * max(0, need - len(per))
    miss += len(glitches(t, v, dvdd, t0, t1))
    return miss, per


def main():
    SDIR = env("SIGNOFF_DIR")
    HEADER = env("SIGNOFF_HEADER")
    NETLIST = env("SIGNOFF_NETLIST")
    with open(NETLIST) as fh:
        netlist = fh.read()
    HAS_REF_BUF = ".subckt ref_buf" in netlist.lower()
    for cell in ("ring_stage", "ring_tap", "cap_bank", "bias_cgm", "iso_buf", "out_buf"):
        if not re.search(r"^\s*\.subckt\s+%s\b" % cell, netlist, re.I | re.M):
            fail("%s is not in the corner's netlist: list it among this bench's cells in "
                 "signoff/tusring.toml (the ring's top is measured in the IP's setting)" % cell)
    try:
        LOAD = ring_load(netlist)
    except ValueError as e:
        fail("the ring's load for the drive: %s" % e)

    def run(name, deck):
        """Write deck NAME.sp in SIGNOFF_DIR, run ngspice, return its output; exit on failure."""
        return spicerun.ngspice("divider", SDIR, name, deck)

    def load(name, ncols, tend):
        """Read wrdata output NAME.txt (a time column before each of ncols vectors) and delete it;
        returns time and the vectors (rows x ncols)."""
        path = os.path.join(SDIR, name + ".txt")
        try:
            t, v, _ = waves.read_wrdata(path, nvec=ncols, min_rows=100)
        except ValueError as e:
            fail("data from %s: %s" % (name, e))
        os.remove(path)                       # waveforms are not kept
        if t[-1] < 0.999 * tend:
            fail("%s stopped early at %.4g s" % (name, t[-1]))
        return t, v

    HEAD = '.include "%s"\n.include "%s"\n.option method=trap\n' % (HEADER, NETLIST)

    # ---------------------------------------------------------------- the ring's top
    deck = ("* divider bench: the ring's top (bench/divider_ring.sp) at the corner\n" + HEAD
            + '.include "%s"\n' % os.path.abspath("bench/divider_ring.sp")
            + ".param tstep = %.4g\n.param tstop = %.4g\n"
            % (1 / (PTS_RING * F_STEP_GHZ * 1e9), RING_TSTOP))
    run("ring", deck)
    path = os.path.join(SDIR, "divider_ring.dat")
    try:
        F_TOP, RING_CM, RING_AMP, IA, IB = read_ring(path, RING_TSTOP)
    except ValueError as e:
        fail("the ring's top: %s" % e)
    os.remove(path)                           # waveforms are not kept
    if F_TOP > F_STEP_GHZ * 1e9:
        fail("the ring's top, %.4g GHz, is above F_STEP_GHZ (%.4g): raise it"
             % (F_TOP / 1e9, F_STEP_GHZ))
    F_IN = MARGIN * F_TOP

    def ring(f):
        """Supplies and the clock at frequency f with the ring's levels."""
        return "vdd vdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\n" + drive(f, RING_CM, RING_AMP, LOAD)

    # ---------------------------------------------------------------- operating point
    # one cml_div2 with its clock at rest: the bias level for the couplers' .ic
    op_deck = HEAD + ring(F_IN) + "iba0 vdd iba0 %.6g\nX1_0 vdd 0 ckp ckn q1p0 q1n0 iba0 cml_div2\n" % IA
    op_deck += (".control\nop\nlet o1 = v(vdd)\nlet o2 = v(dvdd)\nlet o3 = v(iba0)\n"
                "echo \"OPV $&o1 $&o2 $&o3\"\n")
    op_deck += ".endc\n.end\n"
    out = run("op", "* divider bench: operating point of the bias levels\n" + op_deck)
    try:
        VDD, DVDD, VIB = [float(x) for x in
                          [l for l in out.splitlines() if l.startswith("OPV")][0].split()[1:4]]
    except (IndexError, ValueError):
        fail("operating point values missing (see op.log)")

    # Set states: .ic on both latches of each cml_div2 and on the TSPC's four flop outputs.
    # The second divider's couplers start at the offset that a running divider holds for the
    # state, not at the charge of a static one.
    HI, LO = VDD, VDD - 0.32          # CML levels for set states
    CPL_DIV = 0.16                     # settled coupler offset of the second divider's clock

    def state_ic(k, state):
        """.ic for copy k: state = (m1, s1, m2, s2, u1, u2, u3, u4) bits."""
        m1, s1, m2, s2, u1, u2, u3, u4 = state
        lv = lambda b: HI if b else LO
        ic = []
        ic += ["v(x1_%d.mp)=%.4f" % (k, lv(m1)), "v(x1_%d.mn)=%.4f" % (k, lv(1 - m1))]
        ic += ["v(q1p%d)=%.4f" % (k, lv(s1)), "v(q1n%d)=%.4f" % (k, lv(1 - s1))]
        ic += ["v(x2_%d.mp)=%.4f" % (k, lv(m2)), "v(x2_%d.mn)=%.4f" % (k, lv(1 - m2))]
        ic += ["v(q2p%d)=%.4f" % (k, lv(s2)), "v(q2n%d)=%.4f" % (k, lv(1 - s2))]
        sgn = 1 if s1 else -1
        ic += ["v(x2_%d.cbp)=%.4f" % (k, VIB + sgn * CPL_DIV), "v(x2_%d.cbn)=%.4f" % (k, VIB - sgn * CPL_DIV)]
        for name, b in zip(("u1", "u2", "u3", "u4"), (u1, u2, u3, u4)):
            ic.append("v(xt_%d.%s)=%.4f" % (k, name, DVDD if b else 0.0))
        return ".ic " + " ".join(ic) + "\n"

    def count(t, v, t0, t1, f, n):
        try:
            return miscounts(t, v, t0, t1, f, n, DVDD)
        except ValueError as e:
            fail("count: %s" % e)

    # ---------------------------------------------------------------- counting at f_in
    # Eight copies a run, each from its own set state. After N + 16 input cycles every output
    # period over 3N input cycles is counted in input cycles (miscounts).
    total_miss = 0
    runs = 0
    report = []
    for n in (24, 28, 32):
        sts = states(8)
        t_settle = (n + SETTLE_EXTRA) / F_IN
        t_end = t_settle + 3 * n / F_IN
        deck = "* divider bench: N = %d at %.3f GHz, eight set states\n" % (n, F_IN / 1e9) + HEAD + ring(F_IN)
        deck += nsel_src("sn", NSEL[n])
        for k in range(8):
            deck += chain(k, ("sn0", "sn1"), IA, IB) + state_ic(k, sts[k])
        deck += ".control\ntran %.4g %.6g\nwrdata N%d.txt %s\n.endc\n.end\n" % (
            1 / F_IN / PTS_COUNT, t_end + 0.3e-9, n, " ".join("v(out%d)" % k for k in range(8)))
        run("N%d" % n, deck)
        t, v = load("N%d" % n, 8, t_end + 0.3e-9)
        for k in range(8):
            miss, per = count(t, v[:, k], t_settle, t_end, F_IN, n)
            total_miss += miss
            runs += 1
            if miss:
                report.append("N=%d state copy %d: periods %s" % (n, k, list(per)))

    # nsel switched mid-count: one copy per N, started at another ratio and counted from two
    # new output periods plus 8 input cycles after the switch
    deck = "* divider bench: nsel switched mid-count at %.3f GHz\n" % (F_IN / 1e9) + HEAD + ring(F_IN)
    win = {}
    tstop = 0.0
    sts = states(8)
    for j, n in enumerate((24, 28, 32)):
        n0 = NSEL_FROM[n]
        t_sw = (1.3 * n0 + 0.37 + 0.21 * j) / F_IN
        t0 = t_sw + (2 * n + 8) / F_IN
        win[n] = (t0, t0 + 3 * n / F_IN)
        tstop = max(tstop, win[n][1])
        c_old, c_new = NSEL[n0], NSEL[n]
        for bit, idx in ((0, 1), (1, 0)):
            deck += ("vw%d%d w%d%d 0 pwl(0 {%s*dvdd} %.6g {%s*dvdd} %.6g {%s*dvdd})\n"
                     % (j, bit, j, bit, c_old[idx], t_sw, c_old[idx], t_sw + 50e-12, c_new[idx]))
        deck += chain(j, ("w%d0" % j, "w%d1" % j), IA, IB) + state_ic(j, sts[3 + 2 * j])
    deck += ".control\ntran %.4g %.6g\nwrdata nsel.txt v(out0) v(out1) v(out2)\n.endc\n.end\n" % (
        1 / F_IN / PTS_COUNT, tstop + 0.3e-9)
    run("nsel", deck)
    t, v = load("nsel", 3, tstop + 0.3e-9)
    for j, n in enumerate((24, 28, 32)):
        miss, per = count(t, v[:, j], win[n][0], win[n][1], F_IN, n)
        total_miss += miss
        runs += 1
        if miss:
            report.append("nsel switched to N=%d: periods %s" % (n, list(per)))

    # ring's bottom: one copy per N
    fb = F_BOTTOM_GHZ * 1e9
    deck = "* divider bench: ring bottom %.3f GHz\n" % F_BOTTOM_GHZ + HEAD + ring(fb)
    sts = states(8)
    t_settle = (32 + SETTLE_EXTRA) / fb
    t_end = t_settle + 3 * 32 / fb
    for j, n in enumerate((24, 28, 32)):
        deck += nsel_src("b%d" % j, NSEL[n]) + chain(j, ("b%d0" % j, "b%d1" % j), IA, IB) + state_ic(j, sts[2 * j + 1])
    deck += ".control\ntran %.4g %.6g\nwrdata bottom.txt v(out0) v(out1) v(out2)\n.endc\n.end\n" % (
        1 / fb / PTS_BOTTOM, t_end + 0.3e-9)
    run("bottom", deck)
    t, v = load("bottom", 3, t_end + 0.3e-9)
    for j, n in enumerate((24, 28, 32)):
        miss, per = count(t, v[:, j], t_settle, t_end, fb, n)
        total_miss += miss
        runs += 1
        if miss:
            report.append("bottom N=%d: periods %s" % (n, list(per)))

    # ---------------------------------------------------------------- path delay
    # From the rising crossing of ckp over ckn to tspc out rising through dvdd/2, taken stage
    # by stage back from each output edge, so no input period is skipped or added.
    fd = F_DELAY_GHZ * 1e9
    t_settle = 20e-9
    tstop = t_settle + 2 * 32 / fd + 0.5e-9
    deck = "* divider bench: path delay at %.2f GHz, N = 32\n" % F_DELAY_GHZ + HEAD
    deck += ("vdd vdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\nvddd vddd 0 {vdd}\nvddl vddl 0 {vdd}\n"
             "vdvl dvl 0 {dvdd}\nvdvt dvt 0 {dvdd}\n")
    deck += drive(fd, RING_CM, RING_AMP, LOAD) + nsel_src("sd", NSEL[32])
    deck += ("iba0 vddd iba0 %.6g\nibb0 vddd ibb0 %.6g\n" % (IA, IB) +
             "X1_0 vddd 0 ckp ckn q1p0 q1n0 iba0 cml_div2\n"
             "X2_0 vddd 0 q1p0 q1n0 q2p0 q2n0 ibb0 cml_div2\n"
             "XL_0 vddl dvl 0 q2p0 q2n0 ck0 lvl_shift\n"
             "XT_0 dvt 0 ck0 sd0 sd1 out0 tspc_div678\nCl0 out0 0 8f\n")
    deck += state_ic(0, states(1)[0])
    deck += (".control\ntran %.4g %.6g\n"
             "meas tran idiv avg i(vddd) from=%.6g to=%.6g\n"
             "meas tran ilsa avg i(vddl) from=%.6g to=%.6g\n"
             "meas tran ilsd avg i(vdvl) from=%.6g to=%.6g\n"
             "meas tran itspc avg i(vdvt) from=%.6g to=%.6g\n"
             "echo \"PWR $&idiv $&ilsa $&ilsd $&itspc\"\n"
             "wrdata delay.txt v(ckp)-v(ckn) v(q1p0)-v(q1n0) v(q2p0)-v(q2n0) v(ck0) v(out0)\n"
             ".endc\n.end\n") % ((1 / fd / PTS_DELAY, tstop) + (t_settle, tstop) * 4)
    out = run("delay", deck)
    t, v = load("delay", 5, tstop)
    ring_x = crossings(t, v[:, 0], 0.0)
    q1_x = np.sort(np.r_[crossings(t, v[:, 1], 0.0), crossings(t, v[:, 1], 0.0, False)])
    q2_x = np.sort(np.r_[crossings(t, v[:, 2], 0.0), crossings(t, v[:, 2], 0.0, False)])
    ck_x = crossings(t, v[:, 3], DVDD / 2)
    out_x = crossings(t, v[:, 4], DVDD / 2)
    out_x = out_x[out_x > t_settle]
    if len(out_x) < 2:
        fail("path delay: fewer than two output edges after settling")

    def before(a, x):
        j = np.searchsorted(a, x) - 1
        if j < 0:
            fail("path delay: no earlier edge")
        return a[j]

    stages = []
    for e in out_x:
        ck = before(ck_x, e)
        q2 = before(q2_x, ck)
        q1 = before(q1_x, q2)
        r = before(ring_x, q1)
        stages.append((q1 - r, q2 - q1, ck - q2, e - ck, e - r))
    stages = np.array(stages) * 1e12
    if np.ptp(stages[:, 4]) > 3.0:
        fail("path delay not settled: %s ps" % np.round(stages[:, 4], 1))
    sd = stages.mean(axis=0)
    try:
        idiv, ilsa, ilsd, itspc = [-float(x) for x in
                                   [l for l in out.splitlines() if l.startswith("PWR")][0].split()[1:5]]
    except (IndexError, ValueError):
        fail("path delay: supply currents missing")

    # ---------------------------------------------------------------- ref_buf
    # Loads: 90 fF on clk_s (the sampler's switches and inverter, the pulser's and comparator's
    # inverters), 8 fF on clk_d (a pfd input), 20 fF on clk_l. clk_s is timed where it falls
    # through 2/3 vdd, where the sampler's switches open.
    if HAS_REF_BUF:
        tstop = 42e-9
        deck = "* divider bench: ref_buf at 100 MHz\n" + HEAD
        deck += ("vdd vdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\n"
                 "vref ref 0 pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)\n"
                 "XR vdd dvdd 0 ref clk_s clk_d clk_l ref_buf\n"
                 "Cs clk_s 0 90f\nCd clk_d 0 8f\nCl clk_l 0 20f\n")
        deck += (".control\ntran 2p %.6g\nmeas tran irv avg i(vdd) from=20n to=40n\n"
                 "meas tran ird avg i(vdvdd) from=20n to=40n\necho \"PWR $&irv $&ird\"\n"
                 "wrdata refbuf.txt v(ref) v(clk_s) v(clk_d) v(clk_l)\n.endc\n.end\n" % tstop)
        out = run("refbuf", deck)
        t, v = load("refbuf", 4, tstop)
        ref_x = crossings(t, v[:, 0], DVDD / 2)
        cs_x = crossings(t, v[:, 1], VDD * 2 / 3, False)
        cd_x = crossings(t, v[:, 2], DVDD / 2)
        cl_x = crossings(t, v[:, 3], DVDD / 2)
        ref_x = ref_x[(ref_x > 20e-9) & (ref_x < 38e-9)]
        if len(ref_x) < 2:
            fail("ref_buf: reference edges missing")

        def after(a, x):
            j = np.searchsorted(a, x)
            if j >= len(a):
                fail("ref_buf: an output edge is missing")
            return a[j]

        dl = np.array([[after(cs_x, r) - r, after(cd_x, r) - r, after(cl_x, r) - r] for r in ref_x]) * 1e12
        if np.ptp(dl[:, 1]) > 3.0:
            fail("ref_buf: clk_d delay not settled: %s ps" % np.round(dl[:, 1], 1))
        clks, clkd, clkl = dl.mean(axis=0)
        try:
            irv, ird = [-float(x) for x in
                        [l for l in out.splitlines() if l.startswith("PWR")][0].split()[1:3]]
        except (IndexError, ValueError):
            fail("ref_buf: supply currents missing")

    # ---------------------------------------------------------------- figures
    for line in report:
        sys.stderr.write("divider bench: miscount: " + line + "\n")
    print("ring_top_ghz = %.4f" % (F_TOP / 1e9))
    print("ring_cm_v = %.4f" % RING_CM)
    print("ring_amp_v = %.4f" % RING_AMP)
    print("div1_bias_ua = %.2f" % (IA * 1e6))
    print("div2_bias_ua = %.2f" % (IB * 1e6))
    print("f_in_ghz = %.4f" % (F_IN / 1e9))
    print("miscounts = %d" % total_miss)
    print("runs = %d" % runs)
    print("f_bottom_ghz = %.4g" % F_BOTTOM_GHZ)
    print("path_delay_ps = %.1f" % sd[4])
    print("path_div1_ps = %.1f" % sd[0])
    print("path_div2_ps = %.1f" % sd[1])
    print("path_lvl_shift_ps = %.1f" % sd[2])
    print("path_tspc_ps = %.1f" % sd[3])
    print("div_power_mw = %.3f" % (idiv * VDD * 1e3))
    print("lvl_shift_power_mw = %.3f" % ((ilsa * VDD + ilsd * DVDD) * 1e3))
    print("tspc_power_mw = %.3f" % (itspc * DVDD * 1e3))
    if HAS_REF_BUF:
        print("clks_delay_ps = %.1f" % clks)
        print("clkd_delay_ps = %.1f" % clkd)
        print("clkl_delay_ps = %.1f" % clkl)
        print("ref_buf_power_mw = %.3f" % ((irv * VDD + ird * DVDD) * 1e3))
    else:
        sys.stderr.write("divider bench: ref_buf is not among this bench's cells: "
                         "clks_delay_ps, clkd_delay_ps and clkl_delay_ps not measured\n")


if __name__ == "__main__":
    main()
