"""Bench `loop`: the whole transistor loop at one corner, N = 32, from a preset band and preset vctrl.

The deck is bench/loop.sp, a plain ngspice deck with .param defaults; for each run this script
writes a short deck that .includes the corner's header and netlist ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), then loop.sp, then .param lines for the run (band, times, the hold), and
reads the loop.dat that loop.sp writes. Run by signoff as a command bench (cells: every leaf
block). It
  1. picks the preset band: the band whose ring frequency at the preset vctrl lies nearest
     N * fref at this corner, by a bisection of short runs of the whole deck with preset held
     (this stands in for the band search of the logic, which is not built yet);
  2. runs the whole deck for T_END_US (by corner): preset held for PRESET_NS, then released with the
     sampler and the helper enabled; ref is an ideal 100 MHz 1.2 V clock;
  3. measures from the output's rising differential crossings, by bench/lockmeas.py (its
     docstring has the rule), over the final window, the last SETTLE_US of the run:
       locked        1 only if in the final window the fitted frequency error is at most
                     MAX_PPM, no ring period slipped, and every edge's phase error lies within
                     LOCK_PS of the window's mean (the phase error being each edge's time less
                     its place on an ideal N * fref grid, the places counted from the real edges)
       lock_us       the last moment the phase error lies more than LOCK_PS from that mean
       helper_pulses up and dn pulses leaving the pfd in the final window (a fixed window, not
                     the time after the lock moment: the review of the first cut, F2)
       power_mw      vdd and dvdd power, averaged over the final window
       dz_margin_ps  the least of (DZ_small - |eps|) and (T/2 at 3.2 GHz - DZ_large - |eps|),
                     with eps the mean time from clk_d to divclk at the pfd in the final window,
                     and DZ_small, DZ_large the smaller and the larger of the pfd's two dead
                     zones (up and dn) at this corner from runs of the pfd alone (bench/pfd.py's
                     measurement, in this bench's folder); a pfd whose pulses are not monotonic
                     in the phase error has no dead zone, and the margin is then not printed
     and prints run_min, the wall time of the main run. lock_us, helper_pulses, power_mw and
     dz_margin_ps are printed only when the loop is locked (else their rows read 'not
     measured'); the same quantities then follow as unlocked_*, with the reason on stdout.

With --start E (the review's runs that start the helper at a given phase error), step 2 holds
vctrl, and the loop filter's inner node, at the value that puts the ring at N * fref in the
picked band (found by secant steps of short runs of the whole deck with vctrl held), and places
the reference so that at the first comparison after the release divclk trails clk_d by E:
E = dz or -dz (the pfd's dead zone at this corner, the larger side, measured as above), t or -t
(one ring period at 3.2 GHz), 0.7t or -0.7t, or a number in ps. The release is then 2 ns before
that comparison. It prints start_err_ps, the error met at that first comparison (divclk less
clk_d), and the main run lasts T_START_US (its final window is still the last SETTLE_US).
Writes lock.csv (edge time, phase error less the final window's mean) and vctrl.csv into
$SIGNOFF_DIR for bench/plot_lock.py. Exits non-zero, with the reason, when a simulation fails
or a figure can't be measured. Importing this file runs nothing (tests/gen_cases.py reads its
constants).
"""
import argparse
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lockmeas  # noqa: E402
import pfd as pfd_bench  # noqa: E402  (the dead-zone measurement of the pfd alone)
import spicerun  # noqa: E402
import waves  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")
FREF = 100e6
N = 32                                            # the ratio (loop.sp's ratio; nsel follows it)
PRESET_NS = 20.0                                  # preset held, then released
# main run, by corner: long enough that the final window shows the settled loop. The phase
# settles with a tail of about 0.2 us after it is within 10 ps (the design note "Loop: a slow
# settling tail reads as a frequency error at slow_hot"); slow_hot has the largest tail (15.7 ppm
# in the final window of a 1.2 us run, 2026-12-22) and simulates fastest (23.6 minutes for
# 1.2 us), so it runs 1.6 us (about 32 minutes); fast_cold took 32.9 minutes for 1.2 us.
T_END_US = {"typ": 1.2, "slow_hot": 1.6, "fast_cold": 1.2}
SETTLE_US = 0.4                                   # the final window: lock, helper pulses and power are judged here; 0.4 us
                                                  # holds a helper and sampler limit cycle of up to 0.4 us (F2) and the review's
                                                  # slip at 0.9 us (F1)
LOCK_PS = 10.0                                    # the plan's lock: output phase error within 10 ps
MAX_PPM = 10.0                                    # frequency error allowed in the final window (F1)
PICK_NS = 9.0                                     # band pick: one static run a band
PICK_SETTLE_NS = 3.0                              # band pick: start-up left out
T_START_US = 0.8                                  # main run with --start (the ring starts at N * fref)
REF_RISE = 100e-12                                # the ideal reference's edges (loop.sp)
HOLD_NS = 15.0                                    # vctrl search: one static run a value
HALF_PERIOD_PS = 0.5e12 / 3.2e9                   # 156.25 ps, the plan's rule at 3.2 GHz


def fail(reason):
    spicerun.fail("loop", reason)


class Corner:
    """The signoff environment of this run."""
    def __init__(self):
        self.dir = spicerun.env("loop", "SIGNOFF_DIR")
        self.header = spicerun.env("loop", "SIGNOFF_HEADER")
        self.netlist = spicerun.env("loop", "SIGNOFF_NETLIST")
        self.name = spicerun.env("loop", "SIGNOFF_CORNER")
        self.vdd = float(spicerun.env("loop", "SIGNOFF_VDD"))
        self.dvdd = float(spicerun.env("loop", "SIGNOFF_DVDD"))


def simulate(c, name, **params):
    """One run of loop.sp with its .param defaults overridden by params (numbers in SI units);
    returns its waveforms (loop.sp's wrdata vectors by lower-case name, and "time")."""
    lines = [f"* loop bench: {name}, corner {c.name}",
             f'.include "{c.header}"',
             f'.include "{c.netlist}"',
             f'.include "{DECK}"']
    lines += [f".param {k} = {v:.9g}" for k, v in dict(ratio=N, **params).items()]
    lines.append(".end")
    dat = os.path.join(c.dir, "loop.dat")
    if os.path.exists(dat):
        os.remove(dat)
    spicerun.ngspice("loop", c.dir, name, "\n".join(lines) + "\n")
    mine = os.path.join(c.dir, f"{name}.dat")
    if not os.path.exists(dat):
        fail(f"{name}: ngspice wrote no loop.dat")
    os.replace(dat, mine)
    try:
        w = waves.read_named(mine, min_rows=10)
    except ValueError as e:
        fail(str(e))
    return w


def ring_frequency(c, band, hold_v=None, t_ns=PICK_NS):
    """The ring's frequency with this band at the preset vctrl, or with vctrl held at hold_v:
    the whole deck, preset held for the whole run."""
    name = f"band{band}" if hold_v is None else f"band{band}_hold{hold_v * 1e3:.1f}mV"
    p = dict(band=band, tstop=t_ns * 1e-9, tpre=(t_ns + 10) * 1e-9)
    if hold_v is not None:
        p.update(hold=1, vhold=hold_v)
    w = simulate(c, name, **p)
    edges = waves.crossings(w["time"], w["v(xdut.o1p)"] - w["v(xdut.o1n)"])
    edges = edges[edges > PICK_SETTLE_NS * 1e-9]
    if len(edges) < 6:
        fail(f"the ring did not oscillate with band {band} at vctrl {hold_v or 'preset'}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pick_band(c):
    """Bisection over the band code (code = added capacitance, so frequency falls with it),
    then the nearer to N * fref of the two bands that bracket it."""
    target, lo, hi, seen = N * FREF, 0, 15, {}
    while hi - lo > 1:
        mid = (lo + hi) // 2
        seen[mid] = ring_frequency(c, mid)
        lo, hi = (mid, hi) if seen[mid] > target else (lo, mid)
    for band in (lo, hi):
        if band not in seen:
            seen[band] = ring_frequency(c, band)
    return min((lo, hi), key=lambda b: abs(seen[b] - target)), seen


def find_hold(c, band):
    """The vctrl that puts the ring at N * fref in this band (held, preset high): secant steps
    from 0.80 and 0.88 V until the frequency lies within 0.5 MHz of it (at most 6 runs)."""
    target = N * FREF
    pts = [(v, ring_frequency(c, band, v, HOLD_NS)) for v in (0.80, 0.88)]
    while abs(pts[-1][1] - target) > 0.5e6:
        if len(pts) >= 6:
            fail(f"vctrl search for {target / 1e9:.2f} GHz in band {band} did not converge: "
                 + ", ".join(f"{v:.4f} V {f / 1e9:.5f} GHz" for v, f in pts))
        (v1, f1), (v2, f2) = pts[-2], pts[-1]
        if f2 == f1:
            fail(f"vctrl search: the ring's frequency does not move with vctrl in band {band}")
        v = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), 0.3), 1.5)
        pts.append((v, ring_frequency(c, band, v, HOLD_NS)))
    print("vctrl search (V, GHz): " + ", ".join(f"{v:.4f} {f / 1e9:.5f}" for v, f in pts))
    return pts[-1][0]


def start_timing(c, band, hold_v, start_ps):
    """Reference delay and release time that put divclk start_ps after clk_d at the first
    comparison after the release. From one run of the whole deck with preset (and vctrl) held:
    divclk's rising edges and the delay from ref to clk_d (the divider runs from the ring
    alone, so its edges are the same in the main run up to the release)."""
    t_ns = PRESET_NS + 16
    w = simulate(c, "start_timing", band=band, tstop=t_ns * 1e-9, tpre=(t_ns + 10) * 1e-9,
                 hold=1, vhold=hold_v)
    t = w["time"]
    ref = waves.crossings(t, w["v(ref)"], c.dvdd / 2)
    cd = waves.crossings(t, w["v(xdut.clk_d)"], c.dvdd / 2)
    dv = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)
    ref, cd = ref[ref > 5e-9], cd[cd > 5e-9]
    if len(ref) < 2 or len(cd) < 2 or not np.any(dv > (PRESET_NS + 3) * 1e-9):
        fail("start timing: ref, clk_d or divclk did not toggle in the run with preset held")
    d_ref = float(np.mean([x - ref[ref < x][-1] for x in cd if np.any(ref < x)]))
    t_div = dv[dv > (PRESET_NS + 3) * 1e-9][0]
    t_cd = t_div - start_ps * 1e-12
    # ref's PULSE delay is the start of its 100 ps rise; d_ref is taken from its midpoint
    ref_s = (t_cd - d_ref - REF_RISE / 2 - 0.5e-9) % (1 / FREF) + 0.5e-9
    release_ns = (min(t_div, t_cd) - 2e-9) * 1e9
    print(f"start timing: clk_d delay {d_ref * 1e12:.1f} ps, divclk edge {t_div * 1e9:.4f} ns, "
          f"ref delay {ref_s * 1e9:.4f} ns, release {release_ns:.3f} ns")
    return ref_s * 1e9, release_ns


def start_value(arg, corner_dz):
    """The start error in ps from --start's argument."""
    t_ps = 1e12 / (N * FREF)
    table = {"dz": corner_dz, "-dz": -corner_dz, "t": t_ps, "-t": -t_ps,
             "0.7t": 0.7 * t_ps, "-0.7t": -0.7 * t_ps}
    if arg in table:
        return table[arg]
    try:
        return float(arg)
    except ValueError:
        fail(f"--start {arg}: expected dz, -dz, t, -t, 0.7t, -0.7t or a number in ps")


def main():
    ap = argparse.ArgumentParser(description="The whole transistor loop at one corner.")
    ap.add_argument("--start", help="start the helper at this phase error (see the docstring)")
    args = ap.parse_args()
    c = Corner()

    band, seen = pick_band(c)
    print("band frequencies at the preset vctrl (GHz): " + " ".join(f"{b}:{seen[b] / 1e9:.3f}" for b in sorted(seen)))
    print(f"preset_band = {band}")

    pfd = pfd_bench.measure(os.path.join(c.dir, "pfd"))
    dz = None
    if pfd["dz_monotonic"]:
        dz = (min(pfd["dz_up_ps"], pfd["dz_dn_ps"]), max(pfd["dz_up_ps"], pfd["dz_dn_ps"]))
    else:
        print("loop bench: the pfd's pulses are not monotonic in the phase error (%s): it has no "
              "dead zone, and dz_margin_ps is not measured" % pfd["dz_reason"], file=sys.stderr)
    if c.name not in T_END_US:
        fail(f"no run length for corner {c.name} (T_END_US names {', '.join(T_END_US)})")
    release_ns, ref_ns, t_end_us, params = PRESET_NS, 2.0, T_END_US[c.name], {}
    if args.start is not None:
        if dz is None and args.start in ("dz", "-dz"):
            fail("--start %s: the pfd has no dead zone (its pulses are not monotonic)" % args.start)
        start_ps = start_value(args.start, dz[1] if dz else None)
        hold_v = find_hold(c, band)
        ref_ns, release_ns = start_timing(c, band, hold_v, start_ps)
        t_end_us = T_START_US
        params = dict(hold=1, vhold=hold_v)
        print(f"start_target_ps = {start_ps:.1f}")
        print(f"hold_vctrl_v = {hold_v:.4f}")

    start = time.time()
    w = simulate(c, "loop", band=band, tstop=t_end_us * 1e-6, tpre=release_ns * 1e-9,
                 tref=ref_ns * 1e-9, **params)
    run_min = (time.time() - start) / 60
    t = w["time"]
    if t[-1] < 0.999 * t_end_us * 1e-6:
        fail(f"the main run stopped at {t[-1] * 1e6:.4f} us of {t_end_us} us")
    t_end, window, release = t_end_us * 1e-6, SETTLE_US * 1e-6, release_ns * 1e-9
    w0 = t_end - window
    cd_all = waves.crossings(t, w["v(xdut.clk_d)"], c.dvdd / 2)
    dv_all = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)

    if args.start is not None:
        cd0 = cd_all[cd_all > release]
        dv0 = dv_all[dv_all > release]
        if not len(cd0) or not len(dv0):
            fail("clk_d or divclk did not toggle after the release")
        print(f"start_err_ps = {(dv0[0] - cd0[0]) * 1e12:.1f}")

    # lock, from the output's rising differential crossings after the release
    edges = waves.crossings(t, w["v(ckoutp)"] - w["v(ckoutn)"])
    edges = edges[edges > release]
    period = 1.0 / (N * FREF)
    try:
        lk = lockmeas.lock(edges, period, release, t_end, window, LOCK_PS, MAX_PPM)
    except ValueError as e:
        fail(f"lock measurement: {e}")
    err = lockmeas.phase_error(edges, period)
    tail = edges > w0
    err_ps = (err - (err[tail].mean() if tail.any() else 0.0)) * 1e12
    np.savetxt(os.path.join(c.dir, "lock.csv"), np.column_stack([edges * 1e6, err_ps]),
               delimiter=",", header="t_us,phase_error_ps", comments="")
    stride = max(1, len(t) // 4000)
    np.savetxt(os.path.join(c.dir, "vctrl.csv"), np.column_stack([t[::stride] * 1e6, w["v(xdut.vctrl)"][::stride]]),
               delimiter=",", header="t_us,vctrl_v", comments="")

    # helper pulses: up and dn crossing dvdd/2, in the final window and from the release
    up = waves.crossings(t, w["v(xdut.up)"], c.dvdd / 2)
    dn = waves.crossings(t, w["v(xdut.dn)"], c.dvdd / 2)
    helper = lockmeas.in_window(up, t_end, window) + lockmeas.in_window(dn, t_end, window)
    helper_all = int(np.sum(up > release) + np.sum(dn > release))

    # power in the final window
    win = t > w0
    p_vdd = -np.trapezoid(w["i(vvdd)"][win], t[win]) / np.ptp(t[win]) * c.vdd
    p_dvdd = -np.trapezoid(w["i(vdvdd)"][win], t[win]) / np.ptp(t[win]) * c.dvdd

    # residual: clk_d to divclk at the pfd, in the final window
    cd = cd_all[cd_all > w0]
    if len(cd) < 5 or len(dv_all) < 5:
        fail("clk_d or divclk did not toggle in the final window")
    near = np.array([dv_all[np.argmin(np.abs(dv_all - x))] - x for x in cd])
    eps_ps = float(np.mean(near) * 1e12)
    margin = None if dz is None else min(dz[0] - abs(eps_ps), HALF_PERIOD_PS - dz[1] - abs(eps_ps))

    print(f"locked = {int(lk['locked'])}")
    if lk["locked"]:
        print(f"lock_us = {lk['lock_s'] * 1e6:.4f}")
        print(f"helper_pulses = {helper}")
        print(f"power_mw = {(p_vdd + p_dvdd) * 1e3:.3f}")
        if margin is not None:
            print(f"dz_margin_ps = {margin:.2f}")
    else:
        # Not locked: the figures that hold 'in lock' are not printed, so their rows read
        # 'not measured' and fail; the same quantities follow under other names.
        print(f"loop bench: not locked at {t_end_us} us: {lk['reason']}")
        print(f"unlocked_helper_pulses = {helper}")
        print(f"unlocked_power_mw = {(p_vdd + p_dvdd) * 1e3:.3f}")
        if margin is not None:
            print(f"unlocked_dz_margin_ps = {margin:.2f}")
    if lk["ppm"] is not None:
        print(f"freq_err_ppm = {lk['ppm']:.2f}")
        print(f"slips = {lk['slips']}")
        print(f"locked_spread_ps = {lk['spread_ps']:.2f}")
    print(f"helper_pulses_from_release = {helper_all}")
    print(f"power_vdd_mw = {p_vdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {p_dvdd * 1e3:.3f}")
    print(f"residual_ps = {eps_ps:.2f}")
    if dz is not None:
        print(f"loop_dz_small_ps = {dz[0]:.2f}")
        print(f"loop_dz_large_ps = {dz[1]:.2f}")
    print(f"vctrl_lock_v = {w['v(xdut.vctrl)'][win].mean():.4f}")
    print(f"run_min = {run_min:.1f}")


if __name__ == "__main__":
    main()
