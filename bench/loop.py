"""Bench `loop`: the whole transistor loop at one corner, N = 32, from a preset band and preset vctrl.

Run by signoff as a command bench (cells: every leaf block). It
  1. picks the preset band: the band whose ring frequency at the preset vctrl lies nearest
     N * fref at this corner, by a bisection of short runs of the whole deck with preset held
     (this stands in for the band search of the logic, which is not built yet);
  2. runs the whole deck: preset held for PRESET_NS, then released with the sampler and the
     helper enabled; ref is an ideal 100 MHz 1.2 V clock;
  3. measures from the output's rising differential crossings:
       lock_us       the last moment the output phase error exceeds 10 ps, the error being each
                     edge's time less its place on an ideal N * fref grid, less its mean over the
                     last SETTLE_US of the run;
       helper_pulses up and dn pulses leaving the pfd after lock;
       power_mw      vdd and dvdd power, averaged over the last SETTLE_US (locked);
       dz_margin_ps  least of (DZ - |eps|) and (T/2 at 3.2 GHz - DZ - |eps|), with eps the mean
                     time from clk_d to divclk at the pfd in lock, and DZ the pfd's dead zone at
                     this corner from a run of the pfd alone (bench/pfd.py's measurement);
     and prints run_min, the wall time of the main run. lock_us, helper_pulses, power_mw and
     dz_margin_ps are printed only when the loop locks inside the run (else their rows read
     'not measured'); the same quantities then follow as unlocked_*.

With --start E (the review's runs that start the helper at a given phase error), step 2 holds
vctrl, and the loop filter's inner node, at the value that puts the ring at N * fref in the
picked band (found by secant steps of short runs of the whole deck with vctrl held), and places
the reference so that at the first comparison after the release divclk trails clk_d by E:
E = dz or -dz (the pfd's dead zone at this corner, measured as above), t or -t (one ring period
at 3.2 GHz), 0.7t or -0.7t, or a number in ps. The release is then 2 ns before that comparison.
It prints start_err_ps, the error met at that first comparison (divclk less clk_d), and the
main run lasts T_START_US.
Writes lock.csv (edge time, phase error) and vctrl.csv into $SIGNOFF_DIR for bench/plot_lock.py.
Exits non-zero, with the reason, when a simulation fails or a figure can't be measured.
"""
import argparse
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pfd as pfd_bench  # noqa: E402  (the dead-zone measurement of the pfd alone)
import spicerun  # noqa: E402

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")

FREF = 100e6
N = 32
NSEL = {24: (0, 0), 28: (0, 1), 32: (1, 0)}[N]   # nsel1, nsel0: /6, /7, /8 after the two /2
GM_CODE = 3                                       # pulser trim: 3/4 of nominal gm, for the ring's measured K_vco (tuning bench, ~700 MHz/V at typ)
PRESET_NS = 20.0                                  # preset held, then released
T_END_US = 1.2                                    # main run: lock at 0.60 / 0.72 / 0.35 us typ / slow_hot / fast_cold (loop bench, 2026-12-22)
SETTLE_US = 0.25                                  # the locked window at the end of the run
STEPS_PER_CYCLE = 25                              # 12.5 ps max step at 3.2 GHz: 1.85x faster than 50 points;
                                                  # the free ring then reads 0.4 % slow (3.136 against 3.149 GHz,
                                                  # preset held, typ, 0.1 us runs of this deck, 2026-12-22), an
                                                  # offset the loop takes up in vctrl
PICK_NS = 9.0                                     # band pick: one static run a band
PICK_SETTLE_NS = 3.0                              # band pick: start-up left out
LOCK_PS = 10.0
T_START_US = 0.8                                  # main run with --start (the ring starts at N * fref)
REF_RISE = 100e-12                                # the ideal reference's edges
HOLD_NS = 15.0                                    # vctrl search: one static run a value
HALF_PERIOD_PS = 0.5e12 / 3.2e9                   # 156.25 ps, the plan's rule at 3.2 GHz


def fail(reason):
    spicerun.fail("loop", reason)


def deck(name, band, t_end_ns, preset_ns, saves, ref_ns=2.0, hold_v=None):
    """A whole-loop deck: the IP with ideal supplies, reference and static controls. With
    hold_v, vctrl and the loop filter's inner node are held at hold_v while preset is high."""
    b = [(band >> k) & 1 for k in range(4)]
    g = [(GM_CODE >> k) & 1 for k in range(3)]
    tstep = 1.0 / (N * FREF) / STEPS_PER_CYCLE
    lines = [
        f"* loop bench: {name}, corner {CORNER}, N = {N}, band {band}",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        f'.include "{ROOT}/spice/ring_vco.sp"',
        f'.include "{ROOT}/spice/tusring.sp"',
        # 1 Gohm from every node to ground: the operating point of the whole deck failed in some
        # bands without it (an npn13G2 at 0 V takes a NaN in its thermal node while ngspice
        # steps the sources; doc/notes/loop-op-rshunt.md); 1 nA at 1 V changes nothing measured
        ".option rshunt=1e9",
        "Vvdd vdd 0 {vdd}",
        "Vdvdd dvdd 0 {dvdd}",
        # ideal 100 MHz reference, 1.2 V, 100 ps edges; first rising edge at ref_ns
        f"Vref ref 0 PULSE(0 {{dvdd}} {ref_ns:.6f}n {REF_RISE:.4e} {REF_RISE:.4e} {0.5 / FREF - REF_RISE:.4e} {1 / FREF:.4e})",
        *(f"Vb{k} bd{k} 0 {{dvdd*{b[k]}}}" for k in range(4)),
        *(f"Vg{k} gmc{k} 0 {{dvdd*{g[k]}}}" for k in range(3)),
        f"Vn1 ns1 0 {{dvdd*{NSEL[0]}}}",
        f"Vn0 ns0 0 {{dvdd*{NSEL[1]}}}",
        "Ver enr 0 {dvdd}",
        # preset high, then low at preset_ns; sampler and helper enabled at the release
        f"Vpr pre 0 PWL(0 {{dvdd}} {preset_ns}n {{dvdd}} {preset_ns + 0.1}n 0)",
        f"Ves ens 0 PWL(0 0 {preset_ns}n 0 {preset_ns + 0.1}n {{dvdd}})",
        f"Vef enf 0 PWL(0 0 {preset_ns}n 0 {preset_ns + 0.1}n {{dvdd}})",
        "Vac aclr 0 0",
        "xdut vdd dvdd 0 ref ckoutp ckoutn bd3 bd2 bd1 bd0 ns1 ns0 gmc2 gmc1 gmc0",
        "+ enr ens enf pre aclr divclk clkl cmp act tusring",
        *([f"Vhold vhold 0 {hold_v:.6f}",
           # the bench's own hold of vctrl and of C1's node, closed while preset is high
           ".model swhold sw vt={dvdd/2} vh=0.01 ron=10 roff=1e12",
           "Shv xdut.vctrl vhold pre 0 swhold",
           "Shn xdut.xlf.n1 vhold pre 0 swhold"] if hold_v is not None else []),
        "Clp ckoutp 0 200f",   # the link's clock driver, 200 fF a side
        "Cln ckoutn 0 200f",
        # the ring starts from its operating point and a 40 fC kick into one node
        "Ikick 0 xdut.o1p PULSE(0 200u 0.1n 10p 10p 0.2n 1)",
        f".tran {tstep:.4e} {t_end_ns}n 0 {tstep:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {name}.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    path = os.path.join(DIR, f"{name}.sp")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def simulate(path):
    name = os.path.basename(path)[:-3]
    return spicerun.ngspice("loop", DIR, name, open(path).read())


def read(name):
    path = os.path.join(DIR, f"{name}.dat")
    if not os.path.exists(path):
        fail(f"{name}.dat was not written")
    with open(path) as src:
        heads = src.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 10:
        fail(f"{name}.dat holds no waveform")
    return {h.lower(): data[:, i] for i, h in enumerate(heads)}


def crossings(t, v, level=0.0):
    """Rising crossings of v through level, interpolated."""
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def ring_frequency(band, hold_v=None, t_ns=PICK_NS):
    """The ring's frequency with this band at the preset vctrl, or with vctrl held at hold_v:
    the whole deck, preset held for the whole run."""
    name = f"band{band}" if hold_v is None else f"band{band}_hold{hold_v * 1e3:.1f}mV"
    simulate(deck(name, band, t_ns, t_ns + 10, ["v(xdut.o1p)", "v(xdut.o1n)"], hold_v=hold_v))
    w = read(name)
    edges = crossings(w["time"], w["v(xdut.o1p)"] - w["v(xdut.o1n)"])
    edges = edges[edges > PICK_SETTLE_NS * 1e-9]
    if len(edges) < 6:
        fail(f"the ring did not oscillate with band {band} at vctrl {hold_v or 'preset'}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pick_band():
    """Bisection over the band code (code = added capacitance, so frequency falls with it),
    then the nearer to N * fref of the two bands that bracket it."""
    target, lo, hi, seen = N * FREF, 0, 15, {}
    while hi - lo > 1:
        mid = (lo + hi) // 2
        seen[mid] = ring_frequency(mid)
        lo, hi = (mid, hi) if seen[mid] > target else (lo, mid)
    for band in (lo, hi):
        if band not in seen:
            seen[band] = ring_frequency(band)
    return min((lo, hi), key=lambda b: abs(seen[b] - target)), seen


def find_hold(band):
    """The vctrl that puts the ring at N * fref in this band (held, preset high): secant steps
    from 0.80 and 0.88 V until the frequency lies within 0.5 MHz of it (at most 6 runs)."""
    target = N * FREF
    pts = [(v, ring_frequency(band, v, HOLD_NS)) for v in (0.80, 0.88)]
    while abs(pts[-1][1] - target) > 0.5e6:
        if len(pts) >= 6:
            fail(f"vctrl search for {target / 1e9:.2f} GHz in band {band} did not converge: "
                 + ", ".join(f"{v:.4f} V {f / 1e9:.5f} GHz" for v, f in pts))
        (v1, f1), (v2, f2) = pts[-2], pts[-1]
        if f2 == f1:
            fail(f"vctrl search: the ring's frequency does not move with vctrl in band {band}")
        v = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), 0.3), 1.5)
        pts.append((v, ring_frequency(band, v, HOLD_NS)))
    print("vctrl search (V, GHz): " + ", ".join(f"{v:.4f} {f / 1e9:.5f}" for v, f in pts))
    return pts[-1][0]


def start_timing(band, hold_v, start_ps):
    """Reference delay and release time that put divclk start_ps after clk_d at the first
    comparison after the release. From one run of the whole deck with preset (and vctrl) held:
    divclk's rising edges and the delay from ref to clk_d (the divider runs from the ring
    alone, so its edges are the same in the main run up to the release)."""
    name = "start_timing"
    t_ns = PRESET_NS + 16
    simulate(deck(name, band, t_ns, t_ns + 10, ["v(ref)", "v(xdut.clk_d)", "v(divclk)"], hold_v=hold_v))
    w = read(name)
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    t = w["time"]
    ref = crossings(t, w["v(ref)"], dvdd / 2)
    cd = crossings(t, w["v(xdut.clk_d)"], dvdd / 2)
    dv = crossings(t, w["v(divclk)"], dvdd / 2)
    ref, cd = ref[ref > 5e-9], cd[cd > 5e-9]
    if len(ref) < 2 or len(cd) < 2 or not np.any(dv > (PRESET_NS + 3) * 1e-9):
        fail("start timing: ref, clk_d or divclk did not toggle in the run with preset held")
    d_ref = float(np.mean([c - ref[ref < c][-1] for c in cd if np.any(ref < c)]))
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

    band, seen = pick_band()
    print("band frequencies at the preset vctrl (GHz): " + " ".join(f"{b}:{seen[b] / 1e9:.3f}" for b in sorted(seen)))
    print(f"preset_band = {band}")

    dz_ps = pfd_bench.dead_zone(os.path.join(DIR, "pfd"))
    release_ns, ref_ns, hold_v, t_end_us = PRESET_NS, 2.0, None, T_END_US
    if args.start is not None:
        start_ps = start_value(args.start, dz_ps)
        hold_v = find_hold(band)
        ref_ns, release_ns = start_timing(band, hold_v, start_ps)
        t_end_us = T_START_US
        print(f"start_target_ps = {start_ps:.1f}")
        print(f"hold_vctrl_v = {hold_v:.4f}")

    saves = ["v(ckoutp)", "v(ckoutn)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)", "v(xdut.clk_d)",
             "v(divclk)", "i(vvdd)", "i(vdvdd)"]
    start = time.time()
    simulate(deck("loop", band, t_end_us * 1e3, release_ns, saves, ref_ns=ref_ns, hold_v=hold_v))
    run_min = (time.time() - start) / 60
    w = read("loop")
    t = w["time"]
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cd_all = crossings(t, w["v(xdut.clk_d)"], dvdd / 2)
    dv_all = crossings(t, w["v(divclk)"], dvdd / 2)

    if args.start is not None:
        cd0 = cd_all[cd_all > release_ns * 1e-9]
        dv0 = dv_all[dv_all > release_ns * 1e-9]
        if not len(cd0) or not len(dv0):
            fail("clk_d or divclk did not toggle after the release")
        print(f"start_err_ps = {(dv0[0] - cd0[0]) * 1e12:.1f}")

    # output phase error against an ideal N * fref grid, less its locked mean
    edges = crossings(t, w["v(ckoutp)"] - w["v(ckoutn)"])
    edges = edges[edges > release_ns * 1e-9]
    if len(edges) < 100:
        fail("the output did not toggle")
    period = 1.0 / (N * FREF)
    k = np.round((edges - edges[0]) / period)
    # an edge index that skips means a cycle slipped: keep the count from the real edges
    k = np.arange(len(edges)) if np.any(np.diff(k) != 1) else k
    err = edges - edges[0] - k * period
    tail = edges > (t_end_us - SETTLE_US) * 1e-6
    if tail.sum() < 100:
        fail("too few edges in the locked window")
    err_ps = (err - err[tail].mean()) * 1e12
    spread = np.ptp(err_ps[tail])
    out = np.nonzero(np.abs(err_ps) > LOCK_PS)[0]
    lock_s = edges[out[-1]] if len(out) else edges[0]
    np.savetxt(os.path.join(DIR, "lock.csv"), np.column_stack([edges * 1e6, err_ps]),
               delimiter=",", header="t_us,phase_error_ps", comments="")
    stride = max(1, len(t) // 4000)
    np.savetxt(os.path.join(DIR, "vctrl.csv"), np.column_stack([t[::stride] * 1e6, w["v(xdut.vctrl)"][::stride]]),
               delimiter=",", header="t_us,vctrl_v", comments="")

    # helper pulses after lock
    def pulses(v, after):
        r = crossings(t, v, 0.6)
        return int(np.sum(r > after))
    helper = pulses(w["v(xdut.up)"], lock_s) + pulses(w["v(xdut.dn)"], lock_s)
    helper_all = pulses(w["v(xdut.up)"], release_ns * 1e-9) + pulses(w["v(xdut.dn)"], release_ns * 1e-9)

    # power in lock
    win = t > (t_end_us - SETTLE_US) * 1e-6
    p_vdd = -np.trapezoid(w["i(vvdd)"][win], t[win]) / np.ptp(t[win]) * vdd
    p_dvdd = -np.trapezoid(w["i(vdvdd)"][win], t[win]) / np.ptp(t[win]) * dvdd

    # residual: clk_d to divclk at the pfd, in lock
    cd = cd_all[cd_all > (t_end_us - SETTLE_US) * 1e-6]
    if len(cd) < 5 or len(dv_all) < 5:
        fail("clk_d or divclk did not toggle in lock")
    near = np.array([dv_all[np.argmin(np.abs(dv_all - c))] - c for c in cd])
    eps_ps = float(np.mean(near) * 1e12)
    margin = min(dz_ps - abs(eps_ps), HALF_PERIOD_PS - dz_ps - abs(eps_ps))

    locked = lock_s <= (t_end_us - SETTLE_US) * 1e-6
    print(f"locked = {int(locked)}")
    if locked:
        print(f"lock_us = {lock_s * 1e6:.4f}")
        print(f"helper_pulses = {helper}")
        print(f"power_mw = {(p_vdd + p_dvdd) * 1e3:.3f}")
        print(f"dz_margin_ps = {margin:.2f}")
    else:
        # No lock inside the run: the figures that hold 'in lock' are not printed, so their
        # rows read 'not measured' and fail; the same quantities follow under other names.
        print(f"loop bench: no lock within {t_end_us} us: the output phase error still spans "
              f"{spread:.0f} ps in the last {SETTLE_US} us (limit {LOCK_PS} ps either side)")
        print(f"unlocked_helper_pulses = {helper}")
        print(f"unlocked_power_mw = {(p_vdd + p_dvdd) * 1e3:.3f}")
        print(f"unlocked_dz_margin_ps = {margin:.2f}")
    print(f"helper_pulses_from_release = {helper_all}")
    print(f"power_vdd_mw = {p_vdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {p_dvdd * 1e3:.3f}")
    print(f"residual_ps = {eps_ps:.2f}")
    print(f"loop_dz_ps = {dz_ps:.2f}")
    print(f"locked_spread_ps = {spread:.2f}")
    print(f"vctrl_lock_v = {w['v(xdut.vctrl)'][win].mean():.4f}")
    print(f"run_min = {run_min:.1f}")


if __name__ == "__main__":
    main()
