#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py  Divider chain and reference buffer bench
# ---------------------------------------------------------------------------
"""Divider bench: cml_div2 -> cml_div2 -> lvl_shift -> tspc_div678, and ref_buf's replica.

Run by signoff from the project root (python3 bench/divider.py) with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set.

Counting (row divider_range, figure `miscounts`): an ideal differential sine at the ring's
levels (common mode vdd-0.2 V, 0.15 V amplitude per side) drives the chain at
f_in = 1.1 x the ring's top frequency at the corner. The top frequencies are the plan's
(architecture, R2/R3): 4.1 GHz typ, 5.1 GHz fast_cold, 3.3 GHz slow_hot, taken by
SIGNOFF_CORNER. For each N = 24, 28, 32 one deck holds eight copies of the chain, each
started from a set state (.ic on both latches of each cml_div2 and on the TSPC's four flop
outputs): each of the four states of each divide-by-2 twice, each of the eight
prescaler/toggle states of the TSPC once. One deck holds three copies (one per N) started at
another ratio, with nsel switched mid-count to N. One deck runs three copies (N = 24, 28, 32)
at the ring's bottom, 1.5 GHz. After a settling allowance (N + 16 input cycles; for the
switched copies two new output periods plus 8 cycles after the switch), every output period
in a window of 3N input cycles is counted in input cycles (period x f_in, rounded); each
differs from N by |counted - N| edges. A window holding fewer periods than it must counts N
for each missing one, and an output excursion that crosses 20% or 80% of dvdd but not 50%
(a glitch) counts one. miscounts is the sum over all runs; runs the number of copies counted.
The counting runs at f_in take 25 time points an input cycle: against 50, no output edge of
the N = 24 run at typ moved by more than 0.7 ps. The run at the bottom keeps 50 (13 ps), since
the chain's edges are as fast there as at f_in.
(The couplers of the second divider get .ic levels matching their settled charge for the
set state, as a running divider has them, rather than the charge of a static state.)

Path delay (`path_delay_ps`): one chain at 3.2 GHz in, N = 32, 100 points a cycle: from the
rising crossing of ckp over ckn to tspc out rising through dvdd/2, taken stage by stage
(ckp/ckn -> q1 crossing -> q2 crossing -> lvl_shift out rising -> tspc out rising), so no
input period is skipped or added.

ref_buf (when the netlist holds it): ref is a 100 MHz, 1.2 V square with 100 ps edges;
loads 90 fF on clk_s (estimate: ss_sampler's two 12 um switches and inverter, ss_pulser's and
ss_cmp's inverters), 8 fF on clk_d and on tspc out (a pfd input each), 20 fF on clk_l.
clks_delay_ps: ref rising through dvdd/2 to clk_s falling through 2/3 vdd, where ss_sampler's
switches open (1.2 V at typ, by its own note); clkd_delay_ps: ref rising to clk_d rising
through dvdd/2; clkl_delay_ps: ref rising to clk_l rising through dvdd/2.
This bench prints no residual (clk_d against the divided clock at the pfd): one built here
would add the sampler's lock delay and iso_buf's delay from other runs, which do not move when
those blocks change (the review of the first cut, F3). The loop bench measures the residual in
place (residual_ps, and the row dead_zone_margin).
"""
import os
import sys

import numpy as np

import spicerun
import waves

F_TOP_GHZ = {"typ": 4.1, "fast_cold": 5.1, "slow_hot": 3.3}   # the plan's ring top by corner
F_BOTTOM_GHZ = 1.5                                             # the ring's bottom (slow_hot)
F_DELAY_GHZ = 3.2                                              # path delay measured here
NSEL = {24: "00", 28: "01", 32: "10"}                          # nsel1 nsel0
NSEL_FROM = {24: 32, 28: 24, 32: 28}                           # switched copy: start ratio
SETTLE_EXTRA = 16                                              # input cycles beyond N
PTS_COUNT = 25                                                 # time points an input cycle: counting
PTS_BOTTOM = 50                                                # at the bottom (edges as fast as at the top)
PTS_DELAY = 100                                                # and path delay


def fail(msg):
    spicerun.fail("divider", msg)


def env(name):
    return spicerun.env("divider", name)


crossings = waves.crossings


def chain(k, nsel_nets):
    """One divider chain, copy k, ring input ckp/ckn, nsel nets (s0, s1), load on out."""
    s0, s1 = nsel_nets
    return ("iba{k} vdd iba{k} 100u\nibb{k} vdd ibb{k} 100u\n"
            "X1_{k} vdd 0 ckp ckn q1p{k} q1n{k} iba{k} cml_div2\n"
            "X2_{k} vdd 0 q1p{k} q1n{k} q2p{k} q2n{k} ibb{k} cml_div2\n"
            "XL_{k} vdd dvdd 0 q2p{k} q2n{k} ck{k} lvl_shift\n"
            "XT_{k} dvdd 0 ck{k} {s0} {s1} out{k} tspc_div678\n"
            "Cl{k} out{k} 0 8f\n").format(k=k, s0=s0, s1=s1)


def ring(f):
    return ("vdd vdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\n"
            "vckp ckp 0 sin({vdd-0.2} 0.15 %.6g 0 0 0)\n"
            "vckn ckn 0 sin({vdd-0.2} 0.15 %.6g 0 0 180)\n" % (f, f))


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
    CORNER = env("SIGNOFF_CORNER")
    if CORNER not in F_TOP_GHZ:
        fail("no ring top frequency for corner %r" % CORNER)
    F_IN = 1.1 * F_TOP_GHZ[CORNER] * 1e9
    with open(NETLIST) as fh:
        HAS_REF_BUF = ".subckt ref_buf" in fh.read().lower()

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

    # ---------------------------------------------------------------- operating point
    # one cml_div2 with its clock at rest: the bias level for the couplers' .ic
    op_deck = HEAD + ring(F_IN) + "iba0 vdd iba0 100u\nX1_0 vdd 0 ckp ckn q1p0 q1n0 iba0 cml_div2\n"
    op_deck += (".control\nop\nlet o1 = v(vdd)\nlet o2 = v(dvdd)\nlet o3 = v(iba0)\n"
                "echo \"OPV $&o1 $&o2 $&o3\"\n")
    op_deck += ".endc\n.end\n"
    out = run("op", "* divider bench: operating point of the bias levels\n" + op_deck)
    try:
        VDD, DVDD, VIB = [float(x) for x in
                          [l for l in out.splitlines() if l.startswith("OPV")][0].split()[1:4]]
    except (IndexError, ValueError):
        fail("operating point values missing (see op.log)")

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
            deck += chain(k, ("sn0", "sn1")) + state_ic(k, sts[k])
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

    # nsel switched mid-count: one copy per N, started at another ratio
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
        deck += chain(j, ("w%d0" % j, "w%d1" % j)) + state_ic(j, sts[3 + 2 * j])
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
        deck += nsel_src("b%d" % j, NSEL[n]) + chain(j, ("b%d0" % j, "b%d1" % j)) + state_ic(j, sts[2 * j + 1])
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
    fd = F_DELAY_GHZ * 1e9
    t_settle = 20e-9
    tstop = t_settle + 2 * 32 / fd + 0.5e-9
    deck = "* divider bench: path delay at %.2f GHz, N = 32\n" % F_DELAY_GHZ + HEAD
    deck += ("vdd vdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\nvddd vddd 0 {vdd}\nvddl vddl 0 {vdd}\n"
             "vdvl dvl 0 {dvdd}\nvdvt dvt 0 {dvdd}\n"
             "vckp ckp 0 sin({vdd-0.2} 0.15 %.6g 0 0 0)\nvckn ckn 0 sin({vdd-0.2} 0.15 %.6g 0 0 180)\n"
             % (fd, fd))
    deck += nsel_src("sd", NSEL[32])
    deck += ("iba0 vddd iba0 100u\nibb0 vddd ibb0 100u\n"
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
    print("miscounts = %d" % total_miss)
    print("runs = %d" % runs)
    print("f_in_ghz = %.4g" % (F_IN / 1e9))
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
