#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# tuning.py: ring bands, band overlap and K_vco at a corner
# ----------------------------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import waves

VCTRL = tuple(round(0.3 + 0.05 * i, 2) for i in range(25))   # 0.3 .. 1.5 V, 25 points a band
DV_GRID = 0.05
DVDD = 0.02         # half step on vdd for the supply pushing
PROCS = 1           # ngspice processes side by side (the bench's share of the cores)
F_TOP_GHZ = {"typ": 4.3, "slow_hot": 3.6, "fast_cold": 5.3}   # band 0's top at the corner, with margin
PTS = 50            # time points a cycle at the band's top
START = 4e-9        # the grid's staircase: the kick settles in a few ns before the first level
SKIP = 0.5e-9       # each level measured after its first 0.5 ns ...
CYCLES = 9          # ... over this many cycles at the band's top (5 at 0.56 of it)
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
        "Iib vdd ibr dc 300u",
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


def deck(runs, vdd, tag):
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    lines = [
        "* %s bench (%s): ring_vco transients per band and vctrl" % (BENCH, tag),
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "Vdd vdd 0 dc {vdd}",
        "Ibr vdd ib dc 300u",
        "Vc vctrl 0 dc 0.9",
    ] + ["Vb%d b%d 0 dc 0" % (k, k) for k in range(4)] + ["Vbh bh 0 dc 0"] + [
        "XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco",
    ] + ["Ct_%s %s 0 %g" % (n, n, TAP_F) for n in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")] + [
        ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
        ".control",
        "set wr_singlescale",
    ]
    for i, run in enumerate(runs):
        band, vc = run[0], run[1]
        dv = run[2] if len(run) > 2 else 0.0
        lines.append("alter vc dc=%.6f" % vc)
        lines.append("alter vdd dc=%.6f" % (vdd + dv))
        for k in range(4):
            lines.append("alter vb%d dc=%g" % (k, vdd * ((band >> k) & 1)))
        tstep = 1.0 / (PTS * f_top(band))
        lines.append("tran %.4g %g 0 %.4g" % (tstep, TSTOP, tstep))
        lines.append("wrdata %s_%02d.txt v(o1p)-v(o1n)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def f_top(band):
    """Upper bound of band's frequency at the corner (F_TOP_GHZ, band 0 at 1.5 V plus about
    5 %); the bank adds about 6.7% of the least node capacitance per LSB."""
    corner = env("SIGNOFF_CORNER")
    if corner not in F_TOP_GHZ:
        fail("no ring top frequency for corner %r" % corner)
    return F_TOP_GHZ[corner] * 1e9 / (1 + 0.067 * band)


def hold(band):
    """How long the staircase holds each level of band: SKIP, then CYCLES at its top."""
    return SKIP + CYCLES / f_top(band)


def rising_crossings(path):
    """The one vector that a run wrote to path, as (time, values, rising zero crossings), all
    in s or V; fail on a missing or garbled file."""
    try:
        t, v, _ = waves.read_wrdata(path, nvec=1, min_rows=10)
    except ValueError as e:
        fail(str(e))
    return t, v[:, 0], waves.crossings(t, v[:, 0])


def simulate(runs, vdd, out, tag):
    """Frequency and amplitude of each run in runs: {run: (f, amp)}. A run is (band, vctrl) at
    the corner's vdd, or (band, vctrl, dvdd) with vdd + dvdd on the ring. Runs are split over
    PROCS ngspice processes (tags TAG, TAGb, ...); a failed one fails the bench."""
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
            band, vc = run[0], run[1]
            tt, v, cr = rising_crossings(os.path.join(out, "%s_%02d.txt" % (t, i)))
            if len(cr) < 2 * NCYC + 1:
                fail("band %d at vctrl %.3f V: %d rising crossings, no steady oscillation"
                     % (band, vc, len(cr)))
            period = (cr[-1] - cr[-NCYC - 1]) / NCYC
            prev = (cr[-NCYC - 1] - cr[-2 * NCYC - 1]) / NCYC
            if abs(prev - period) / period > 0.005:
                fail("band %d at vctrl %.3f V not settled: period %.4g s then %.4g s"
                     % (band, vc, prev, period))
            sel = tt >= cr[-NCYC - 1]
            res[run] = (1.0 / period, (v[sel].max() - v[sel].min()) / 2)
    return res


def staircase(levels, band, tail=()):
    """[(t0, t1, tm)] of each level of band's staircase, levels then tail: reached at t0 (in
    EDGE after the one before), held to t1 and measured from tm. The first level is held START
    longer, for the start-up kick; each level of tail is held TAIL_HOLD and measured after
    TAIL_SKIP."""
    out, t = [], 0.0
    for i in range(len(levels) + len(tail)):
        t0 = t + (EDGE if i else 0.0)
        if i < len(levels):
            t = t0 + hold(band) + (START if i == 0 else 0.0)
            out.append((t0, t, t - hold(band) + SKIP))
        else:
            t = t0 + TAIL_HOLD
            out.append((t0, t, t0 + TAIL_SKIP))
    return out


def sweep_deck(band, levels, vdd, tag, tail=()):
    """One transient of band: vctrl a staircase through levels, then tail (staircase())."""
    ring_vco = os.path.abspath("spice/ring_vco.sp")
    steps = staircase(levels, band, tail)
    pwl = []
    for (t0, t1, _), vc in zip(steps, tuple(levels) + tuple(tail)):
        pwl += ["%.6g %.6f" % (t0, vc), "%.6g %.6f" % (t1, vc)]
    tstep = 1.0 / (PTS * f_top(band))
    return "\n".join([
        "* %s bench (%s): ring_vco, band %d, vctrl a staircase of %d levels"
        % (BENCH, tag, band, len(steps)),
        '.include "%s"' % env("SIGNOFF_HEADER"),
        '.include "%s"' % env("SIGNOFF_NETLIST"),
        '.include "%s"' % ring_vco,
        "Vdd vdd 0 dc {vdd}",
        "Ibr vdd ib dc 300u",
        "Vc vctrl 0 pwl(%s)" % " ".join(pwl),
    ] + ["Vb%d b%d 0 dc %g" % (k, k, vdd * ((band >> k) & 1)) for k in range(4)] + ["Vbh bh 0 dc 0"] + [
        "XR vdd 0 vctrl b0 b1 b2 b3 bh ib o1p o1n o2p o2n o3p o3n ring_vco",
    ] + ["Ct_%s %s 0 %g" % (n, n, TAP_F) for n in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")] + [
        ".ic v(o1p)={vdd-0.05} v(o1n)={vdd-0.45}",
        ".control",
        "set wr_singlescale",
        "tran %.4g %.6g 0 %.4g" % (tstep, steps[-1][1], tstep),
        "wrdata %s.txt v(o1p)-v(o1n)" % tag,
        ".endc",
        ".end",
    ]) + "\n"


def sweep(bands, levels, vdd, out, tag, tail=()):
    """{(band, vctrl): (f, amp)} for every band and level of levels and tail, from one
    staircase transient a band (TAG_BB, PROCS ngspice processes at once; staircase()). Each
    level needs at least 5 rising crossings where it is measured, and the period over the
    first and the second half of them must agree within 0.5%."""
    names = {band: "%s_%02d" % (tag, band) for band in bands}
    for name in names.values():
        p = os.path.join(out, name + ".txt")
        if os.path.exists(p):
            os.remove(p)
    with ThreadPoolExecutor(max_workers=PROCS) as ex:
        futs = [ex.submit(spicerun.ngspice, BENCH, out, names[b],
                          sweep_deck(b, levels, vdd, names[b], tail)) for b in bands]
        for fu in futs:
            fu.result()   # re-raises a failure (spicerun.fail's SystemExit) here
    res = {}
    for band in bands:
        tt, v, cr_all = rising_crossings(os.path.join(out, names[band] + ".txt"))
        for (t0, tend, tm), vc in zip(staircase(levels, band, tail), tuple(levels) + tuple(tail)):
            cr = cr_all[(cr_all >= tm) & (cr_all <= tend)]
            if len(cr) < 5:
                fail("band %d at vctrl %.3f V: %d rising crossings in its level, no steady "
                     "oscillation" % (band, vc, len(cr)))
            h = len(cr) // 2
            period = (cr[-1] - cr[0]) / (len(cr) - 1)
            p1 = (cr[h] - cr[0]) / h
            p2 = (cr[-1] - cr[-1 - h]) / h
            if abs(p2 - p1) / period > 0.005:
                fail("band %d at vctrl %.3f V not settled: period %.4g s then %.4g s"
                     % (band, vc, p1, p2))
            sel = (tt >= cr[0]) & (tt <= cr[-1])
            res[(band, vc)] = (1.0 / period, (v[sel].max() - v[sel].min()) / 2)
    return res


# ---------------------------------------------------------------- measurements on the curves
# f maps (band, vctrl) to Hz, every band 0..15 at every point of VCTRL. These functions run no
# simulation, and a point that is missing, not a number or not above zero raises ValueError.

def check_curves(f):
    """Raise ValueError unless f holds a finite positive frequency for every band at every
    point of VCTRL."""
    if not isinstance(f, dict):
        raise ValueError("tuning curves: expected a dict of (band, vctrl): Hz, got %s" % type(f).__name__)
    for b in range(16):
        for v in VCTRL:
            if (b, v) not in f:
                raise ValueError("tuning curves: band %d at %.2f V is missing" % (b, v))
            x = f[(b, v)]
            if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
                raise ValueError("tuning curves: band %d at %.2f V is not a number: %r" % (b, v, x))
            if not np.isfinite(x) or x <= 0:
                raise ValueError("tuning curves: band %d at %.2f V reads %r Hz" % (b, v, x))


def spans(f):
    """{band: f(1.5 V) - f(0.3 V)}; a band that does not rise with vctrl raises ValueError."""
    check_curves(f)
    out = {}
    for b in range(16):
        out[b] = f[(b, VCTRL[-1])] - f[(b, VCTRL[0])]
        if out[b] <= 0:
            raise ValueError("band %d does not rise with vctrl (%.4g to %.4g Hz)"
                             % (b, f[(b, VCTRL[0])], f[(b, VCTRL[-1])]))
    return out


def windows(f):
    """({band: (f_lo, f_hi)}, {band: fc}): each band's lock window, its centre fc (the middle of
    f(0.3 V) .. f(1.5 V)) plus and minus half a band step (the mean distance from fc to the
    neighbouring bands' centres, the one neighbour at bands 0 and 15)."""
    check_curves(f)
    fc = {b: (f[(b, VCTRL[0])] + f[(b, VCTRL[-1])]) / 2 for b in range(16)}
    win = {}
    for b in range(16):
        d = [abs(fc[b] - fc[k]) for k in (b - 1, b + 1) if 0 <= k < 16]
        step = sum(d) / len(d)
        win[b] = (fc[b] - step / 2, fc[b] + step / 2)
    return win, fc


def overlaps(f):
    """[%] for the 15 adjacent pairs (k, k+1): the overlap f(k+1, 1.5 V) - f(k, 0.3 V) as a share
    of the larger of the two spans. A pair whose centres are out of order (band k+1 not slower
    than band k) counts as minus its reversal fc(k+1) - fc(k), as a share of the larger span, so
    a bank bit of the wrong weight shows as a gap or a reversal."""
    span = spans(f)
    _, fc = windows(f)
    out = []
    for b in range(15):
        big = max(span[b], span[b + 1])
        step = fc[b] - fc[b + 1]
        if step > 0:
            out.append((f[(b + 1, VCTRL[-1])] - f[(b, VCTRL[0])]) / big * 100)
        else:
            out.append(step / big * 100)
    return out


def least_overlap(f):
    """(overlap in %, k) of the pair (k, k+1) with the least overlap."""
    ovl = overlaps(f)
    k = int(np.argmin(ovl))
    return ovl[k], k


def span_steps_min(f):
    """The least band span over its band step (the window's width). Below 1, that band's lock
    window runs past its own span."""
    span = spans(f)
    win, _ = windows(f)
    return min(span[b] / (win[b][1] - win[b][0]) for b in range(16))


def kvco_at(f, b, v0, dv):
    """K_vco of band b at v0 in Hz/V: (f(v0 + dv) - f(v0 - dv)) / (2 dv), from points of f."""
    if dv <= 0:
        raise ValueError("K_vco: half step %r V is not above zero" % dv)
    pts = []
    for v in (round(v0 - dv, 6), round(v0 + dv, 6)):
        if (b, v) not in f:
            raise ValueError("K_vco: band %d at %.4f V is missing" % (b, v))
        x = f[(b, v)]
        if not np.isfinite(x) or x <= 0:
            raise ValueError("K_vco: band %d at %.4f V reads %r Hz" % (b, v, x))
        pts.append(x)
    return (pts[1] - pts[0]) / (2 * dv)


def window_slopes(f, b, lo, hi):
    """[(vctrl_mid, K in Hz/V)] of band b: the slopes between adjacent 0.05 V grid points whose
    mean frequency lies in [lo, hi]."""
    check_curves(f)
    if not lo < hi:
        raise ValueError("band %d: window %r .. %r Hz is empty" % (b, lo, hi))
    out = []
    for v0, v1 in zip(VCTRL[:-1], VCTRL[1:]):
        f0, f1 = f[(b, v0)], f[(b, v1)]
        if lo <= (f0 + f1) / 2 <= hi:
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
    """The grid's vctrl at which band b reaches ft (linear between grid points), or None."""
    for v0, v1 in zip(VCTRL[:-1], VCTRL[1:]):
        f0, f1 = f[(b, v0)], f[(b, v1)]
        if f0 <= ft <= f1 and f1 > f0:
            return v0 + (ft - f0) / (f1 - f0) * (v1 - v0)
    return None


def choose_bands(f, vpre):
    """{N: band} from f = {(band, vctrl): Hz} holding every band at 0.3, 1.5 V and vpre: among
    the bands that hold N * fref between their ends, the one nearest it at the preset. A
    target no band holds is left out, with the reason on stderr."""
    chosen = {}
    for n in RATIOS:
        ft = n * FREF
        hold = [b for b in range(16) if f[(b, 0.3)] <= ft <= f[(b, 1.5)]]
        if hold:
            chosen[n] = min(hold, key=lambda b: abs(f[(b, vpre)] - ft))
        else:
            print("%s bench: no band holds %.2f GHz (N = %d): its band, lock point and K_vco "
                  "are not measured" % (BENCH, ft / 1e9, n), file=sys.stderr)
    return chosen


def lock_points(chosen, f, vdd, out, tag):
    """{N: vctrl} at which band chosen[N] holds N * fref, by regula falsi (Illinois) from the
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
            "N = %d band %d between %.4f V and %.4f V" % (n, chosen[n], s["a"], s["b"])
            for n, s in brk.items())))
    return done


def main():
    """Prints the rows' figures first: fmin_ghz (band 15 at 0.3 V), fmax_ghz (band 0 at 1.5 V),
    overlap_pct (least_overlap) with overlap_min_pair, vctrl_preset_v and span_steps_min.
    Then for each N that a band holds: band_nN, f_nN_preset_ghz, vctrl_lock_nN_v,
    kvco_nN_preset_mhz_per_v and kvco_nN_lock_mhz_per_v (+-20 mV about each), push_mhz_per_v_nN
    (vdd +-20 mV at the lock point, ib an ideal 300 uA), and over the band's lock window
    kvco_spread_pct_nN, kvco_nN_win_mean_mhz_per_v, kvco_win_slopes_nN, vctrl_win_nN_lo_v and
    vctrl_win_nN_hi_v; last amp_min_v. A target that no band holds, or a lock window that runs
    past its band's span (span_steps_min below 1), leaves out those figures with the reason on
    stderr. Writes tuning.csv and tuning_window.csv for bench/plot_tuning.py."""
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(out, exist_ok=True)

    # preset level, then every band on the grid and at the preset
    vpre = round(preset_vctrl(BENCH, out), 6)
    res = sweep(list(range(16)), VCTRL, vdd, out, "tune", tail=(vpre,))
    f = {k: v[0] for k, v in res.items()}

    # rows first
    try:
        ovl, pair = least_overlap(f)
        steps_min = span_steps_min(f)
        win, _ = windows(f)
    except ValueError as e:
        fail(str(e))
    print("fmin_ghz = %.4f" % (f[(15, 0.3)] / 1e9))
    print("fmax_ghz = %.4f" % (f[(0, 1.5)] / 1e9))
    print("overlap_pct = %.2f" % ovl)
    print("overlap_min_pair = %d" % pair)
    print("vctrl_preset_v = %.4f" % vpre)
    print("span_steps_min = %.3f" % steps_min)
    sys.stdout.flush()

    # lock points, K_vco and pushing
    chosen = choose_bands(f, vpre)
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
        fh.write("band,vctrl_v,f_ghz,amp_v\n")
        for (b, vc) in sorted(res):
            fh.write("%d,%.4f,%.5f,%.4f\n" % (b, vc, res[(b, vc)][0] / 1e9, res[(b, vc)][1]))

    with open(os.path.join(out, "tuning_window.csv"), "w") as fh:
        fh.write("n,band,f_lo_ghz,f_hi_ghz,vctrl_lock_v\n")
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

        # A window past the band's own span is a property of the ring (a bank step larger than
        # the band's span), printed above as span_steps_min below 1. Leave its window figures
        # out with the reason rather than stop, so that the rows above still stand.
        vlo, vhi = vctrl_at(f, b, lo), vctrl_at(f, b, hi)
        if vlo is None or vhi is None:
            print("%s bench: N = %d band %d: its lock window %.4f .. %.4f GHz runs past the band's "
                  "span %.4f .. %.4f GHz (0.3 to 1.5 V): kvco_spread_pct_n%d and the window's "
                  "figures are not measured" % (BENCH, n, b, lo / 1e9, hi / 1e9, f[(b, 0.3)] / 1e9,
                                                f[(b, 1.5)] / 1e9, n), file=sys.stderr)
            continue
        ks = [k for _, k in window_slopes(f, b, lo, hi)]
        try:
            kmean, spread = kvco_spread(ks)
        except ValueError as e:
            fail("N = %d band %d, lock window %.4f .. %.4f GHz: %s" % (n, b, lo / 1e9, hi / 1e9, e))
        print("kvco_spread_pct_n%d = %.2f" % (n, spread))
        print("kvco_n%d_win_mean_mhz_per_v = %.1f" % (n, kmean / 1e6))
        print("kvco_win_slopes_n%d = %d" % (n, len(ks)))
        print("vctrl_win_n%d_lo_v = %.4f" % (n, vlo))
        print("vctrl_win_n%d_hi_v = %.4f" % (n, vhi))
    print("amp_min_v = %.4f" % min(v[1] for v in res.values()))


if __name__ == "__main__":
    main()
