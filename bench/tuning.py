#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# tuning.py: ring codes, linear spans, band step and K_vco at a corner
# ----------------------------------------------------------------------------------------------
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import waves

# ---- Codes and grids ----
CODES = 32          # band code in half steps: 2 * b<3:0> + bh, a higher code is slower
VCTRL = tuple(round(0.3 + 0.05 * i, 2) for i in range(15))       # even codes: 0.3 .. 1.0 V
VCTRL_ODD = VCTRL                                                # odd codes: the same
GRID_TOP = 1.0      # every code's grid stops here
GRID_FIRST = 0.8    # first pass: each code to here
SPAN_MARGIN = 2     # slopes a code's grid must hold above its linear span, or it runs to GRID_TOP
corner_top = 1.0    # GRID_TOP, set by main()
code_top = {}       # a code's own top where the first pass sufficed, set by main()
LINEAR_TOL = 0.15   # a linear span holds every 0.05 V slope within +-15 % of their mean
DV_GRID = 0.05

# ---- Runs ----
DVDD = 0.02         # half step on vdd for the supply pushing
PROCS = 1           # ngspice processes side by side (the bench's share of the cores)
TOP_BOUND_HZ = 6.5e9    # time step of the one run that measures the ring's top, above every corner
TOP_VCTRL = 1.5         # code 0 at this vctrl is the fastest the ring runs
TOP_MARGIN = 1.05
ring_top_hz = None      # code 0 at TOP_VCTRL times TOP_MARGIN, set by measure_top()
PTS = 50            # time points a cycle at the code's top
START = 4e-9        # the grid's staircase: the kick settles in a few ns before the first level
SKIP = 0.5e-9       # each level measured after its first 0.5 ns ...
CYCLES = 8          # ... over this many cycles at the code's top (5 at 0.63 of it)
EDGE = 50e-12       # vctrl moves from level to level in 50 ps
TAIL_HOLD = 5e-9    # the preset, after the grid: held 5 ns and measured after 1 ns, as the
TAIL_SKIP = 1e-9    # varactor gates' bias (68 kohm) recovers from the 1 V fall for a few ns
DV = 0.02           # half step for K_vco about the preset and the lock point
TAP_F = 10e-15      # tap input per node
TSTOP = 14e-9       # kick settles in a few ns; >= 19 cycles even at 1.4 GHz
NCYC = 8
FREF = 100e6
RATIOS = (24, 28, 32)
LOCK_TOL = 0.5e6    # lock point: within 0.5 MHz of N * fref
LOCK_STEPS = 8      # at most this many regula falsi steps
BENCH = "tuning"    # the name in messages; bench/ring.py sets its own when it uses these functions
RING_BIAS = "bias_cgm"   # ib from bias_cgm as in spice/tusring.sp; bench/ring.py sets "ideal"


def fail(msg):
    spicerun.fail(BENCH, msg)


def env(name):
    return spicerun.env(BENCH, name)


def loop_filter_include(bench):
    """Nothing to include when the corner's netlist holds loop_filter (the bench lists it among
    its cells, so signoff simulates the same view as in the loop); fail otherwise."""
    with open(spicerun.env(bench, "SIGNOFF_NETLIST")) as fh:
        if re.search(r"^\s*\.subckt\s+loop_filter\b", fh.read(), re.I | re.M):
            return []
    spicerun.fail(bench, "loop_filter is not in the corner's netlist: list it among this "
                  "bench's cells in signoff/tusring.toml (the preset level is measured on it)")


def ring_bias(bench, node):
    """Lines that feed node, the ring's ib pin (300 uA), as RING_BIAS says: bias_cgm's ib0 with
    en high as in spice/tusring.sp (its other outputs idle at vdd), or an ideal 300 uA. Fail
    when bias_cgm is not in the corner's netlist."""
    if RING_BIAS == "ideal":
        return ["Ibr vdd %s dc 300u" % node]
    with open(spicerun.env(bench, "SIGNOFF_NETLIST")) as fh:
        if not re.search(r"^\s*\.subckt\s+bias_cgm\b", fh.read(), re.I | re.M):
            spicerun.fail(bench, "bias_cgm is not in the corner's netlist: list it among this "
                          "bench's cells in signoff/tusring.toml (the ring is biased from it)")
    return ["Xbias vdd 0 vdd %s vdd vdd vdd vdd vdd vdd bias_cgm" % node]


def preset_vctrl(bench, out):
    """The corner's preset vctrl: loop_filter's vctrl at its operating point with preset high
    (1.8 V logic, as lvl_up drives it), its replica on the ring's bias node as this bench biases
    the ring, and nothing else on vctrl."""
    deck = "\n".join([
        "* %s bench: the preset level of vctrl (loop_filter, preset high)" % bench,
        '.include "%s"' % spicerun.env(bench, "SIGNOFF_HEADER"),
        '.include "%s"' % spicerun.env(bench, "SIGNOFF_NETLIST"),
    ] + loop_filter_include(bench) + [
        "Vdd vdd 0 dc {vdd}",
        "Vpr pre 0 dc {vdd}",
        "* the preset's replica reads the ring's bias node: 300 uA (as this bench's ring takes) into",
        "* three diodes as the ring's stages have (npn13G2 and 980 ohm of rppd each)",
    ] + ring_bias(bench, "ibr") + [
        "XQB ibr ibr eb 0 npn13G2 Nx=3",
        "XRB eb 0 0 rppd w=3u l=3.5u",
        "Xlf vdd vpre 0 pre ibr loop_filter",
        ".control",
        "op",
        'echo "PRESET_V $&v(vpre)"',
        ".endc",
        ".end",
    ]) + "\n"
    log = spicerun.ngspice(bench, out, "preset", deck)
    for line in log.splitlines():
        if line.startswith("PRESET_V"):
            try:
                return float(line.split()[1])
            except (IndexError, ValueError):
                break
    spicerun.fail(bench, "the preset level is missing from preset.log")


def code_bits(code):
    """(b0, b1, b2, b3, bh) of a band code in half steps, each 0 or 1."""
    if not 0 <= code < CODES:
        raise ValueError("band code %r is outside 0 .. %d" % (code, CODES - 1))
    return tuple(((code >> 1) >> k) & 1 for k in range(4)) + (code & 1,)


def grid(code, top=None):
    """The vctrl grid of a code: every 0.05 V from 0.3 to 1.0 V for an even code, to 0.85 V for
    an odd one, and to top, the code's own top (code_top) or else the corner's GRID_TOP, for
    both. linear_span() fails when a span reaches the top of its grid."""
    if top is None:
        top = code_top.get(code, corner_top)
    return tuple(v for v in (VCTRL if code % 2 == 0 else VCTRL_ODD) if v <= top + 1e-9)


def short_enough(f, c):
    """True when code c's linear span on its grid ends SPAN_MARGIN slopes or more below the
    grid's top, so that the points above it change neither end of the span."""
    g = grid(c)
    try:
        span = linear_span(f, c)
    except ValueError:
        return False
    return g.index(span[1]) + SPAN_MARGIN <= len(g) - 1


def ring_lines(vdd_bits, code):
    """The ring with its bias, taps and the code's bit sources (at vdd_bits when high)."""
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    return [
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "Vdd vdd 0 dc {vdd}",
    ] + ring_bias(BENCH, "ib") + [
        "Vb%d b%d 0 dc %g" % (k, k, vdd_bits * bit) for k, bit in enumerate(code_bits(code)[:4])
    ] + [
        "Vbh bh 0 dc %g" % (vdd_bits * code_bits(code)[4]),
        "XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco",
    ] + ["Ct_%s %s 0 %g" % (n, n, TAP_F) for n in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")] + [
        ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
        "* 1 Gohm from every node: the slices' gates reach DC only through rhigh, and one code's",
        "* operating point met a singular matrix without it (design note \"Tuning bench: a",
        "* singular matrix at the slices' gates\")",
        ".option rshunt=1e9",
    ]


def deck(runs, vdd, tag):
    lines = ["* %s bench (%s): ring_vco transients per code and vctrl" % (BENCH, tag),
             "Vc vctrl 0 dc 0.9"] + ring_lines(vdd, 0) + [
        ".control",
        "set wr_singlescale",
    ]
    for i, run in enumerate(runs):
        code, vc = run[0], run[1]
        dv = run[2] if len(run) > 2 else 0.0
        lines.append("alter vc dc=%.6f" % vc)
        lines.append("alter vdd dc=%.6f" % (vdd + dv))
        bits = code_bits(code)
        for k in range(4):
            lines.append("alter vb%d dc=%g" % (k, vdd * bits[k]))
        lines.append("alter vbh dc=%g" % (vdd * bits[4]))
        tstep = 1.0 / (PTS * f_top(code))
        lines.append("tran %.4g %g 0 %.4g" % (tstep, TSTOP, tstep))
        lines.append("wrdata %s_%02d.txt v(o1p)-v(o1n)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def f_top(code):
    """Upper bound of a code's frequency at the corner (ring_top_hz, code 0 at TOP_VCTRL plus
    5 %); the bank adds about 6.7% of the least node capacitance per LSB, 3.35% a code."""
    if ring_top_hz is None:
        fail("the ring's top is not measured yet (measure_top)")
    return ring_top_hz / (1 + 0.0335 * code)


def measure_top(vdd, out):
    """Sets ring_top_hz from one run of code 0 at TOP_VCTRL, its time step from TOP_BOUND_HZ,
    and returns code 0's frequency there in Hz. Fails when the run reads above the bound."""
    global ring_top_hz
    ring_top_hz = TOP_BOUND_HZ
    f0 = simulate([(0, TOP_VCTRL)], vdd, out, "top")[(0, TOP_VCTRL)][0]
    if f0 > TOP_BOUND_HZ / TOP_MARGIN:
        fail("code 0 at %.2f V runs at %.3f GHz, above the first run's bound %.3f GHz"
             % (TOP_VCTRL, f0 / 1e9, TOP_BOUND_HZ / TOP_MARGIN / 1e9))
    ring_top_hz = TOP_MARGIN * f0
    return f0


def hold(code):
    """How long the staircase holds each level of a code: SKIP, then CYCLES at its top."""
    return SKIP + CYCLES / f_top(code)


def rising_crossings(path):
    """The one vector that a run wrote to path, as (time, values, rising zero crossings), all
    in s or V; fail on a missing or garbled file."""
    try:
        t, v, _ = waves.read_wrdata(path, nvec=1, min_rows=10)
    except ValueError as e:
        fail(str(e))
    return t, v[:, 0], waves.crossings(t, v[:, 0])


def simulate(runs, vdd, out, tag):
    """Frequency and amplitude of each run in runs: {run: (f, amp)}. A run is (code, vctrl) at
    the corner's vdd, or (code, vctrl, dvdd) with vdd + dvdd on the ring and its bias. Runs are
    split over PROCS ngspice processes (tags TAG, TAGb, ...); a failed one fails the bench."""
    chunks = [runs[k::PROCS] for k in range(PROCS)]
    tags = [tag if k == 0 else "%s%s" % (tag, chr(ord("a") + k)) for k in range(PROCS)]
    jobs = [(c, t) for c, t in zip(chunks, tags) if c]
    for c, t in jobs:
        for i in range(len(c)):
            p = os.path.join(out, "%s_%02d.txt" % (t, i))
            if os.path.exists(p):
                os.remove(p)
    with ThreadPoolExecutor(max_workers=PROCS) as ex:
        futs = [ex.submit(spicerun.ngspice, BENCH, out, t, deck(c, vdd, t)) for c, t in jobs]
        for fu in futs:
            fu.result()   # re-raises a failure (spicerun.fail's SystemExit) here
    res = {}
    for c, t in jobs:
        for i, run in enumerate(c):
            code, vc = run[0], run[1]
            tt, v, cr = rising_crossings(os.path.join(out, "%s_%02d.txt" % (t, i)))
            if len(cr) < 2 * NCYC + 1:
                fail("code %d at vctrl %.3f V: %d rising crossings, no steady oscillation"
                     % (code, vc, len(cr)))
            period = (cr[-1] - cr[-NCYC - 1]) / NCYC
            prev = (cr[-NCYC - 1] - cr[-2 * NCYC - 1]) / NCYC
            if abs(prev - period) / period > 0.005:
                fail("code %d at vctrl %.3f V not settled: period %.4g s then %.4g s"
                     % (code, vc, prev, period))
            sel = tt >= cr[-NCYC - 1]
            res[run] = (1.0 / period, (v[sel].max() - v[sel].min()) / 2)
    return res


def staircase(levels, code, tail=()):
    """[(t0, t1, tm)] of each level of a code's staircase, levels then tail: reached at t0 (in
    EDGE after the one before), held to t1 and measured from tm. The first level is held START
    longer, for the start-up kick; each level of tail is held TAIL_HOLD and measured after
    TAIL_SKIP."""
    out, t = [], 0.0
    for i in range(len(levels) + len(tail)):
        t0 = t + (EDGE if i else 0.0)
        if i < len(levels):
            t = t0 + hold(code) + (START if i == 0 else 0.0)
            out.append((t0, t, t - hold(code) + SKIP))
        else:
            t = t0 + TAIL_HOLD
            out.append((t0, t, t0 + TAIL_SKIP))
    return out


def sweep_deck(code, levels, vdd, tag, tail=()):
    """One transient of a code: vctrl a staircase through levels, then tail (staircase())."""
    steps = staircase(levels, code, tail)
    pwl = []
    for (t0, t1, _), vc in zip(steps, tuple(levels) + tuple(tail)):
        pwl += ["%.6g %.6f" % (t0, vc), "%.6g %.6f" % (t1, vc)]
    tstep = 1.0 / (PTS * f_top(code))
    return "\n".join([
        "* %s bench (%s): ring_vco, code %d, vctrl a staircase of %d levels"
        % (BENCH, tag, code, len(steps)),
        "Vc vctrl 0 pwl(%s)" % " ".join(pwl),
    ] + ring_lines(vdd, code) + [
        ".control",
        "set wr_singlescale",
        "tran %.4g %.6g 0 %.4g" % (tstep, steps[-1][1], tstep),
        "wrdata %s.txt v(o1p)-v(o1n)" % tag,
        ".endc",
        ".end",
    ]) + "\n"


def sweep(codes, levels, vdd, out, tag, tail=()):
    """{(code, vctrl): (f, amp)} for every code and level of levels (a tuple, or a function of
    the code giving one) and tail, from one staircase transient a code (TAG_CC, PROCS ngspice
    processes at once; staircase()). Each level needs at least 5 rising crossings where it is
    measured, and the period over the first and the second half of them must agree within
    0.5%."""
    levels_of = levels if callable(levels) else (lambda code: levels)
    names = {code: "%s_%02d" % (tag, code) for code in codes}
    for name in names.values():
        p = os.path.join(out, name + ".txt")
        if os.path.exists(p):
            os.remove(p)
    with ThreadPoolExecutor(max_workers=PROCS) as ex:
        futs = [ex.submit(spicerun.ngspice, BENCH, out, names[c],
                          sweep_deck(c, levels_of(c), vdd, names[c], tail)) for c in codes]
        for fu in futs:
            fu.result()   # re-raises a failure (spicerun.fail's SystemExit) here
    res = {}
    for code in codes:
        lv = tuple(levels_of(code))
        tt, v, cr_all = rising_crossings(os.path.join(out, names[code] + ".txt"))
        for (t0, tend, tm), vc in zip(staircase(lv, code, tail), lv + tuple(tail)):
            cr = cr_all[(cr_all >= tm) & (cr_all <= tend)]
            if len(cr) < 5:
                fail("code %d at vctrl %.3f V: %d rising crossings in its level, no steady "
                     "oscillation" % (code, vc, len(cr)))
            h = len(cr) // 2
            period = (cr[-1] - cr[0]) / (len(cr) - 1)
            p1 = (cr[h] - cr[0]) / h
            p2 = (cr[-1] - cr[-1 - h]) / h
            if abs(p2 - p1) / period > 0.005:
                fail("code %d at vctrl %.3f V not settled: period %.4g s then %.4g s"
                     % (code, vc, p1, p2))
            sel = (tt >= cr[0]) & (tt <= cr[-1])
            res[(code, vc)] = (1.0 / period, (v[sel].max() - v[sel].min()) / 2)
    return res


# ---------------------------------------------------------------- measurements on the curves
# f maps (code, vctrl) to Hz, every code 0..31 at every point of its grid(). These functions
# run no simulation, and a point that is missing, not a number or not above zero raises
# ValueError.

def check_curves(f):
    """Raise ValueError unless f holds a finite positive frequency for every code at every
    point of its grid."""
    if not isinstance(f, dict):
        raise ValueError("tuning curves: expected a dict of (code, vctrl): Hz, got %s" % type(f).__name__)
    for c in range(CODES):
        for v in grid(c):
            if (c, v) not in f:
                raise ValueError("tuning curves: code %d at %.2f V is missing" % (c, v))
            x = f[(c, v)]
            if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
                raise ValueError("tuning curves: code %d at %.2f V is not a number: %r" % (c, v, x))
            if not np.isfinite(x) or x <= 0:
                raise ValueError("tuning curves: code %d at %.2f V reads %r Hz" % (c, v, x))


def linear_span(f, c):
    """(v_lo, v_hi, f_lo, f_hi) of code c's linear span: of the runs of adjacent 0.05 V slopes
    on its grid whose every slope lies within LINEAR_TOL of the run's mean (the mean above
    zero, two slopes or more), the one that covers the most frequency. ValueError when there is
    none, or when the span reaches the top of the code's grid (it may run on)."""
    g = grid(c)
    ks = [(f[(c, v1)] - f[(c, v0)]) / (v1 - v0) for v0, v1 in zip(g[:-1], g[1:])]
    best = None
    for i in range(len(ks)):
        for j in range(i + 2, len(ks) + 1):
            run = ks[i:j]
            mean = sum(run) / len(run)
            if mean <= 0 or max(abs(k - mean) for k in run) > LINEAR_TOL * mean:
                continue
            cover = f[(c, g[j])] - f[(c, g[i])]
            if best is None or cover > best[3] - best[2]:
                best = (g[i], g[j], f[(c, g[i])], f[(c, g[j])])
    if best is None:
        raise ValueError("code %d: no two adjacent slopes within %.0f %% of their mean"
                         % (c, LINEAR_TOL * 100))
    if best[1] >= g[-1]:
        raise ValueError("code %d: its linear span reaches %.2f V, the top of its grid, and "
                         "may run on past it" % (c, g[-1]))
    return best


def linear_spans(f):
    """{code: (v_lo, v_hi, f_lo, f_hi)} for every code (linear_span)."""
    check_curves(f)
    return {c: linear_span(f, c) for c in range(CODES)}


def spans(f):
    """{code: f_hi - f_lo} of each code's linear span."""
    return {c: s[3] - s[2] for c, s in linear_spans(f).items()}


def windows(f):
    """({code: (f_lo, f_hi)}, {code: fc}): each code's lock window, its centre fc (the middle of
    its linear span) plus and minus half a code step (the mean distance from fc to the
    neighbouring codes' centres, the one neighbour at codes 0 and 31)."""
    lin = linear_spans(f)
    fc = {c: (s[2] + s[3]) / 2 for c, s in lin.items()}
    win = {}
    for c in range(CODES):
        d = [abs(fc[c] - fc[k]) for k in (c - 1, c + 1) if 0 <= k < CODES]
        step = sum(d) / len(d)
        win[c] = (fc[c] - step / 2, fc[c] + step / 2)
    return win, fc


def overlaps(f, stride=1):
    """[%] of the pairs (c, c + stride), c = 0, 1, .. (stride 1: adjacent codes; stride 2: the
    coarse bands, codes 2k and 2k + 2, of which only even c are listed): the overlap of their
    linear spans f_hi(c + stride) - f_lo(c) as a share of the larger of the two spans. A pair
    whose centres are out of order (the higher code not slower) counts as minus its reversal,
    as a share of the larger span, so a bank bit of the wrong weight shows as a gap or a
    reversal."""
    lin = linear_spans(f)
    out = []
    for c in range(0, CODES - stride, stride):
        a, b = lin[c], lin[c + stride]
        big = max(a[3] - a[2], b[3] - b[2])
        step = (a[2] + a[3]) / 2 - (b[2] + b[3]) / 2
        if step > 0:
            out.append((b[3] - a[2]) / big * 100)
        else:
            out.append(step / big * 100)
    return out


def least_overlap(f, stride=1):
    """(overlap in %, c) of the pair (c, c + stride) with the least overlap."""
    ovl = overlaps(f, stride)
    k = int(np.argmin(ovl))
    return ovl[k], k * stride


def code_steps(f):
    """[(step in Hz, share of span)] of the pairs (c, c + 1): the step is the largest
    f(c, v) - f(c + 1, v) over the grid points v of code c's linear span that code c + 1 holds
    too, its share is of the smaller of the two linear spans."""
    lin = linear_spans(f)
    out = []
    for c in range(CODES - 1):
        vs = [v for v in grid(c) if lin[c][0] <= v <= lin[c][1] and v in grid(c + 1)]
        if not vs:
            raise ValueError("codes %d and %d: no common point in code %d's linear span"
                             % (c, c + 1, c))
        step = max(f[(c, v)] - f[(c + 1, v)] for v in vs)
        small = min(lin[c][3] - lin[c][2], lin[c + 1][3] - lin[c + 1][2])
        out.append((step, step / small))
    return out


def step_of_span(f):
    """(largest step's share of a span, c) over the pairs (c, c + 1) (code_steps)."""
    sh = [s for _, s in code_steps(f)]
    k = int(np.argmax(sh))
    return sh[k], k


def span_steps_min(f):
    """The least code span over its code step (the window's width). Below 1, that code's lock
    window runs past its own linear span."""
    span = spans(f)
    win, _ = windows(f)
    return min(span[c] / (win[c][1] - win[c][0]) for c in range(CODES))


def kvco_at(f, b, v0, dv):
    """K_vco of code b at v0 in Hz/V: (f(v0 + dv) - f(v0 - dv)) / (2 dv), from points of f."""
    if dv <= 0:
        raise ValueError("K_vco: half step %r V is not above zero" % dv)
    pts = []
    for v in (round(v0 - dv, 6), round(v0 + dv, 6)):
        if (b, v) not in f:
            raise ValueError("K_vco: code %d at %.4f V is missing" % (b, v))
        x = f[(b, v)]
        if not np.isfinite(x) or x <= 0:
            raise ValueError("K_vco: code %d at %.4f V reads %r Hz" % (b, v, x))
        pts.append(x)
    return (pts[1] - pts[0]) / (2 * dv)


def window_slopes(f, b, lo, hi):
    """[(vctrl_mid, K in Hz/V)] of code b: the slopes between adjacent 0.05 V grid points whose
    frequency interval reaches into (lo, hi)."""
    check_curves(f)
    if not lo < hi:
        raise ValueError("code %d: window %r .. %r Hz is empty" % (b, lo, hi))
    out = []
    g = grid(b)
    for v0, v1 in zip(g[:-1], g[1:]):
        f0, f1 = f[(b, v0)], f[(b, v1)]
        if max(f0, f1) > lo and min(f0, f1) < hi:
            out.append(((v0 + v1) / 2, (f1 - f0) / (v1 - v0)))
    return out


def kvco_spread(slopes):
    """(mean K, spread in %) of the slopes in Hz/V: the spread is the largest deviation from
    their mean, either way, in % of the mean. Two or more slopes are needed."""
    ks = list(slopes)
    if len(ks) < 2:
        raise ValueError("K_vco spread: %d slopes (two or more needed)" % len(ks))
    for k in ks:
        if not np.isfinite(k):
            raise ValueError("K_vco spread: a slope reads %r" % k)
    kmean = sum(ks) / len(ks)
    if kmean <= 0:
        raise ValueError("K_vco spread: the mean slope %.4g Hz/V is not above zero" % kmean)
    return kmean, max(abs(k - kmean) for k in ks) / kmean * 100


def vctrl_at(f, b, ft):
    """The grid's vctrl at which code b reaches ft (linear between grid points), or None."""
    g = grid(b)
    for v0, v1 in zip(g[:-1], g[1:]):
        f0, f1 = f[(b, v0)], f[(b, v1)]
        if f0 <= ft <= f1 and f1 > f0:
            return v0 + (ft - f0) / (f1 - f0) * (v1 - v0)
    return None


def choose_bands(f, vpre, lin=None):
    """{N: code} from f = {(code, vctrl): Hz}: of the codes that f holds at vpre (and, when lin
    gives the linear spans, that hold N * fref in their linear span), the one nearest N * fref
    at the preset. A target no code holds is left out, with the reason on stderr."""
    codes = sorted({c for (c, v) in f if v == vpre})
    chosen = {}
    for n in RATIOS:
        ft = n * FREF
        hold = [c for c in codes if lin is None or lin[c][2] <= ft <= lin[c][3]]
        if hold:
            chosen[n] = min(hold, key=lambda c: abs(f[(c, vpre)] - ft))
        else:
            print("%s bench: no code holds %.2f GHz (N = %d) in its linear span: its code, lock "
                  "point and K_vco are not measured" % (BENCH, ft / 1e9, n), file=sys.stderr)
    return chosen


def lock_points(chosen, f, vdd, out, tag):
    """{N: vctrl} at which code chosen[N] holds N * fref, by regula falsi (Illinois) from the
    points of f that bracket it; f gains every run made. Fails when a search does not
    converge in LOCK_STEPS steps."""
    brk, done = {}, {}
    for n, b in chosen.items():
        ft = n * FREF
        pts = sorted((vc, fr - ft) for (bb, vc), fr in f.items() if bb == b)
        near = [p for p in pts if abs(p[1]) <= LOCK_TOL]
        if near:
            done[n] = near[0][0]
            continue
        a = max((p for p in pts if p[1] < 0), key=lambda p: p[0])
        c = min((p for p in pts if p[1] > 0 and p[0] > a[0]), key=lambda p: p[0])
        brk[n] = {"a": a[0], "fa": a[1], "b": c[0], "fb": c[1], "last": None}
    # the grid's points come from the staircase; the search's trials are single transients,
    # which may read a few MHz apart: re-measure the bracket's ends as the trials are measured
    # (widening by a grid step where an end changes side), so that both ends come from one method
    for widen in range(4):
        ends = sorted({(chosen[n], s[e]) for n, s in brk.items() for e in ("a", "b")})
        if not ends:
            break
        res = simulate(ends, vdd, out, "%sx%d" % (tag, widen))
        moved = False
        for n, s in brk.items():
            fa = res[(chosen[n], s["a"])][0] - n * FREF
            fb = res[(chosen[n], s["b"])][0] - n * FREF
            if fa >= 0:
                s["a"] = round(max(VCTRL[0], s["a"] - DV_GRID), 6)
                moved = True
            if fb <= 0:
                s["b"] = round(min(VCTRL[-1], s["b"] + DV_GRID), 6)
                moved = True
            s["fa"], s["fb"] = fa, fb
        if not moved:
            break
    else:
        fail("lock point search: no bracket of single transients about N * fref")
    for step in range(LOCK_STEPS):
        if not brk:
            break
        trial = {n: s["a"] - s["fa"] * (s["b"] - s["a"]) / (s["fb"] - s["fa"]) for n, s in brk.items()}
        res = simulate([(chosen[n], v) for n, v in trial.items()], vdd, out, "%s%d" % (tag, step))
        for n, v in trial.items():
            fr = res[(chosen[n], v)][0]
            f[(chosen[n], v)] = fr
            s, fc = brk[n], fr - n * FREF
            if abs(fc) <= LOCK_TOL:
                done[n] = v
                del brk[n]
            elif fc < 0:
                s["a"], s["fa"] = v, fc
                if s["last"] == "a":
                    s["fb"] /= 2
                s["last"] = "a"
            else:
                s["b"], s["fb"] = v, fc
                if s["last"] == "b":
                    s["fa"] /= 2
                s["last"] = "b"
    if brk:
        fail("lock point search did not converge in %d steps: %s" % (LOCK_STEPS, "; ".join(
            "N = %d code %d between %.4f V and %.4f V" % (n, chosen[n], s["a"], s["b"])
            for n, s in brk.items())))
    return done


def main():
    """Prints the rows' figures first: fmin_ghz (code 31 at the bottom of its linear span),
    fmax_ghz (code 0 at the top of its own), overlap_pct (least_overlap of adjacent codes) with
    overlap_min_pair, overlap_coarse_pct (codes 2k and 2k + 2) with overlap_coarse_min_pair,
    step_of_span (the largest code step as a share of a linear span) with step_of_span_pair,
    vctrl_preset_v, span_steps_min, the grid's levels over all codes (grid_levels) and the
    codes run up to GRID_TOP (grid_codes_full). Then for each N that a code holds in its
    linear span: band_nN (a code in half steps), f_nN_preset_ghz, vctrl_lock_nN_v,
    kvco_nN_preset_mhz_per_v and kvco_nN_lock_mhz_per_v (+-20 mV about each), push_mhz_per_v_nN
    (vdd +-20 mV at the lock point, the ring and bias_cgm on that vdd), and over the code's lock
    window kvco_spread_pct_nN, kvco_nN_win_mean_mhz_per_v, kvco_win_slopes_nN, vctrl_win_nN_lo_v and
    vctrl_win_nN_hi_v; last amp_min_v, cpu_min (ngspice's) and run_min (wall). A target
    that no code holds, or a lock window that runs past its code's grid, leaves out those
    figures with the reason on stderr. Writes tuning.csv, tuning_codes.csv and
    tuning_window.csv for bench/plot_tuning.py."""
    t_start = time.time()
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(out, exist_ok=True)
    global corner_top
    corner_top = GRID_TOP

    # preset level, then every code on its grid with the preset in its place: first up to
    # GRID_FIRST, and again up to GRID_TOP for a code whose linear span ends too near that.
    # The staircase rises, so a level reads the same whatever follows it.
    vpre = round(preset_vctrl(BENCH, out), 6)
    code_top.clear()
    f_ring_top = measure_top(vdd, out)
    first = min(GRID_FIRST, corner_top)
    for c in range(CODES):
        code_top[c] = first
    res = sweep(list(range(CODES)), lambda c: tuple(sorted(set(grid(c)) | {vpre})), vdd, out,
                "tune")
    f = {k: v[0] for k, v in res.items()}
    longer = [c for c in range(CODES) if not short_enough(f, c)]
    for c in longer:
        del code_top[c]
    if longer:
        print("%s bench: codes %s run again up to %.2f V (linear span within %d slopes of %.2f V)"
              % (BENCH, " ".join(map(str, longer)), corner_top, SPAN_MARGIN, first),
              file=sys.stderr)
        more = sweep(longer, lambda c: tuple(sorted(set(grid(c)) | {vpre})), vdd, out, "full")
        res = {k: v for k, v in res.items() if k[0] not in longer}
        res.update(more)
        f = {k: v[0] for k, v in res.items()}

    # rows first
    try:
        lin = linear_spans(f)
        ovl, pair = least_overlap(f)
        ovl2, pair2 = least_overlap(f, 2)
        steps = code_steps(f)
        share, worst = step_of_span(f)
        steps_min = span_steps_min(f)
        win, _ = windows(f)
    except ValueError as e:
        fail(str(e))
    print("fmin_ghz = %.4f" % (lin[CODES - 1][2] / 1e9))
    print("fmax_ghz = %.4f" % (lin[0][3] / 1e9))
    print("overlap_pct = %.2f" % ovl)
    print("overlap_min_pair = %d" % pair)
    print("overlap_coarse_pct = %.2f" % ovl2)
    print("overlap_coarse_min_pair = %d" % pair2)
    print("step_of_span = %.3f" % share)
    print("step_of_span_pair = %d" % worst)
    print("vctrl_preset_v = %.4f" % vpre)
    print("span_steps_min = %.3f" % steps_min)
    print("fmin_vctrl_v = %.2f" % lin[CODES - 1][0])
    print("fmax_vctrl_v = %.2f" % lin[0][1])
    print("ring_top_ghz = %.4f" % (f_ring_top / 1e9))
    print("grid_levels = %d" % sum(len(set(grid(c)) | {vpre}) for c in range(CODES)))
    print("grid_codes_full = %d" % len(longer))
    sys.stdout.flush()

    with open(os.path.join(out, "tuning_codes.csv"), "w") as fh:
        fh.write("code,vlin_lo_v,vlin_hi_v,flin_lo_ghz,flin_hi_ghz,step_next_mhz,step_of_span\n")
        for c in range(CODES):
            s = lin[c]
            st = ("%.2f,%.4f" % (steps[c][0] / 1e6, steps[c][1])) if c < CODES - 1 else ","
            fh.write("%d,%.2f,%.2f,%.5f,%.5f,%s\n" % (c, s[0], s[1], s[2] / 1e9, s[3] / 1e9, st))

    # lock points, K_vco and pushing
    chosen = choose_bands(f, vpre, lin)
    vlock = lock_points(chosen, f, vdd, out, "lock")
    runs2 = []
    for n in sorted(chosen):
        for v0 in (vpre, vlock[n]):
            for vc in (round(v0 - DV, 6), round(v0 + DV, 6)):
                if (chosen[n], vc) not in runs2 and (chosen[n], vc) not in f:
                    runs2.append((chosen[n], vc))
    for n in sorted(chosen):
        for dv in (-DVDD, DVDD):
            runs2.append((chosen[n], round(vlock[n], 6), dv))
    res2 = simulate(runs2, vdd, out, "kvco")
    fp = {k: v[0] for k, v in res2.items() if len(k) == 3}
    res2 = {k: v for k, v in res2.items() if len(k) == 2}
    res.update(res2)
    f.update({k: v[0] for k, v in res2.items()})

    with open(os.path.join(out, "tuning.csv"), "w") as fh:
        fh.write("code,vctrl_v,f_ghz,amp_v\n")
        for (c, vc) in sorted(res):
            fh.write("%d,%.4f,%.5f,%.4f\n" % (c, vc, res[(c, vc)][0] / 1e9, res[(c, vc)][1]))

    with open(os.path.join(out, "tuning_window.csv"), "w") as fh:
        fh.write("n,code,f_lo_ghz,f_hi_ghz,vctrl_lock_v\n")
        for n in sorted(chosen):
            lo, hi = win[chosen[n]]
            fh.write("%d,%d,%.5f,%.5f,%.4f\n" % (n, chosen[n], lo / 1e9, hi / 1e9, vlock[n]))

    # figures of each N
    for n in sorted(chosen):
        b = chosen[n]
        lo, hi = win[b]
        vl = round(vlock[n], 6)
        try:
            kpre, klock = kvco_at(f, b, vpre, DV), kvco_at(f, b, vl, DV)
        except ValueError as e:
            fail("N = %d: %s" % (n, e))
        push = (fp[(b, vl, DVDD)] - fp[(b, vl, -DVDD)]) / (2 * DVDD) / 1e6
        print("band_n%d = %d" % (n, b))
        print("f_n%d_preset_ghz = %.4f" % (n, f[(b, vpre)] / 1e9))
        print("vctrl_lock_n%d_v = %.4f" % (n, vlock[n]))
        print("kvco_n%d_preset_mhz_per_v = %.1f" % (n, kpre / 1e6))
        print("kvco_n%d_lock_mhz_per_v = %.1f" % (n, klock / 1e6))
        print("push_mhz_per_v_n%d = %.1f" % (n, push))
        print("push_abs_mhz_per_v = %.1f" % abs(push))

        # A window past the code's grid is a property of the ring (a bank step larger than
        # the code's span), printed above as span_steps_min below 1. Leave its window figures
        # out with the reason rather than stop, so that the rows above still stand.
        vlo, vhi = vctrl_at(f, b, lo), vctrl_at(f, b, hi)
        if vlo is None or vhi is None:
            g = grid(b)
            print("%s bench: N = %d code %d: its lock window %.4f .. %.4f GHz runs past the "
                  "code's grid %.4f .. %.4f GHz (%.2f to %.2f V): kvco_spread_pct_n%d and the "
                  "window's figures are not measured"
                  % (BENCH, n, b, lo / 1e9, hi / 1e9, f[(b, g[0])] / 1e9, f[(b, g[-1])] / 1e9,
                     g[0], g[-1], n), file=sys.stderr)
            continue
        ks = [k for _, k in window_slopes(f, b, lo, hi)]
        try:
            kmean, spread = kvco_spread(ks)
        except ValueError as e:
            fail("N = %d code %d, lock window %.4f .. %.4f GHz: %s" % (n, b, lo / 1e9, hi / 1e9, e))
        print("kvco_spread_pct_n%d = %.2f" % (n, spread))
        print("kvco_n%d_win_mean_mhz_per_v = %.1f" % (n, kmean / 1e6))
        print("kvco_win_slopes_n%d = %d" % (n, len(ks)))
        print("vctrl_win_n%d_lo_v = %.4f" % (n, vlo))
        print("vctrl_win_n%d_hi_v = %.4f" % (n, vhi))
    print("amp_min_v = %.4f" % min(v[1] for v in res.values()))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_min = %.2f" % ((cpu.ru_utime + cpu.ru_stime) / 60))
    print("run_min = %.2f" % ((time.time() - t_start) / 60))


if __name__ == "__main__":
    main()
