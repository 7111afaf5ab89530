# ============================================================================================
# model.py: bench `model`, the behavioural loop at the corner
# ============================================================================================
"""Run by signoff as a command bench (cells: every leaf block) in $SIGNOFF_DIR, at one corner,
with at most JOBS ngspice runs at once.

1. Blocks. bench/model_blocks.py runs the decks bench/model_*.sp with the corner's header and
   netlist and fits the ring (a period for each band, the varactor as 25 slices), the held
   difference against the ring's phase for each N, the pulser's charge per held volt, fll_cp,
   loop_filter and the divider path; the pfd's dead zones come from bench/pfd.py's measurement
   over PFD_COARSE. The figures are printed and written to block_figures.csv. Bandwidth and
   peaking (model/loop_lin.py) follow for each N at both ends of the lock window of the band
   nearest N fref, with that band's gm code from rtl/gm_table.sv, and the noise budget
   (bench/noise_ring.py, model/noise.py) gives jitter_ps at 3.2 GHz, with each source's
   share (noise_ps_ring, noise_ps_ladder for the varactor ladders, ...), and phase_noise.csv.
2. Model runs: model/tusring_model.sp with the logic through d_cosim, every parameter from 1.
   lock      each N from the preset band, C1, vctrl and the preset level from 0 V (a cold
             start through the preset band's path): lock_us_nN from the release by
             bench/lockmeas.py over a final window of LOCK_WIN_US (unprinted when not
             locked), end_ppm_nN over the last END_WIN_US, lock_us the worst; C1's and
             vctrl's shortfall at the release (cold_c1_mv_nN, cold_vctrl_mv_nN) and
             cold_lock_us_preset_nN, the lock counted from power-up; model_lock_nN.csv for
             bench/plot_model.py
   start     each N with vctrl and C1 held where the preset band runs at N fref and divclk
             START_T ring periods behind clk_d at the release: start_lock_us_nN,
             start_end_ppm_nN, and the lock test over the first START_SHORT_US (start_short_*)
   search    from reset, for each N SEARCH_PTS process factors evenly spread over the step
             between the two band codes (half steps) nearest N fref, one of them the crossover
             factor, where N fref lies equally far from both codes' span centres (the crossover
             is run as well when it lies about a step or more from the nominal factor): a miss
             is a run that does not end locked or whose N fref lies outside the middle half of
             the kept code's span from 0.3 to 1.5 V; search_misses. Each starts cold as the
             lock runs do: cold_lock_us_search_nN, the latest lock counted from power-up of the
             N's runs (unprinted unless every one locked).
             cold_lock_us is printed for each path (the worst over N), with its copies
             cold_lock_us_preset and cold_lock_us_search. Power-up is the preset pin's first
             rise after reset, where the logic switches the ring, its bias and the preset
             path on with C1, vctrl and the preset level at 0 V
   drift     each N locked at either end of the lock window of the code nearest N fref, then
             the ring's frequency ramped DRIFT_PCT up or down: the drift held when the lock
             pin falls (drift_END_WAY_pct_nN), its least over the N's four runs
             (drift_held_pct_nN) and over N (drift_held_pct, at drift_held_n). Against it the
             ring's own drift from -40 to 125 C at each N's lock point (ring_drift_pct_nN,
             bench/model_blocks.py's ring_temp) and the margin left (drift_margin_pct_nN, and
             drift_margin_pct over N)
   monitor   N = 32 in lock for QUIET_WINDOWS windows, then vctrl frozen and the frequency off
             by 0.5 % for FORCE_US: flag_us, then false_flags before the error and in the first
             window after the re-lock
Each run's wall time is printed (run_s_NAME), with run_min, model_cpu_min and
cpu_min_blocks. A failed
simulation, a missing tool, logic outputs that do not move or a target that no band holds exit
non-zero with the reason.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lockmeas  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import gm_table  # noqa: E402  (the logic's gm table, read back from rtl/gm_table.sv)
import loop_lin  # noqa: E402  (the loop's sampled linear transfer)
import noise  # noqa: E402  (the noise budget)
import noise_ring  # noqa: E402  (the ring's ISF and noise sources, measured at the corner)
import model_blocks as mb  # noqa: E402
import model_meas  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import spicerun  # noqa: E402
import waves  # noqa: E402

ROOT = os.getcwd()
FREF = 100e6
NS = (24, 28, 32)
NSEL = {24: 0, 28: 1, 32: 2}
TREF = 1 / FREF
T_MAX_STEP = 0.5e-9          # the model's largest time step: the loop's dynamics, not the carrier
                             # (1 ns at typ, 2026-12-22: as many steps, about 110 a reference
                             # cycle, set by the edges and events, and two searches' outcomes moved)
LOCK_RUN_US = 5.0            # lock runs: release at 1.13 us (100 preset cycles after the writes)
LOCK_WIN_US = 1.0            # the final window of the lock test
END_WIN_US = 0.3             # end_ppm: the frequency error over a lock run's last 0.3 us
START_T = 0.7                # runs from the lock point: divclk this many ring periods behind clk_d
START_PRE_US = 1.2           # their first run, to the release (1.13 us)
START_SHORT_US = 0.6         # and their lock test over this long after the release
START_WIN_US = 0.4           # with this final window (the transistor loop bench's)
JOBS = 2                     # ngspice runs at once
LOCK_PS = 10.0
MAX_PPM = 10.0
SEARCH_PTS = 5               # process factors a N over one step of the band code
DRIFT_PCT = 5.0              # drift runs: the ring's frequency ramps this far (each way)
DRIFT_START_US = 3.2         # from here: started in the lock state, the lock pin rises at 2.43 us
                             # (a third window would end at 3.05 us)
DRIFT_RAMP_US = 10.0         # over this long (0.5 %/us)
# The drift runs start in the lock state instead of acquiring it from the preset level, which
# takes 1.5 us off each. Copies of the drift deck at N = 32, the window's high end, ramped down
# (build/dr0_typ, and f835580's bench at fast_cold in build/base_src, 2026-12-25), held the
# following drifts (%).
#                                                              typ    fast_cold
#   as the bench ran it, ramp from 4.7 us                      3.85   3.17
#   the same with the ramp 50 ns later                         3.90   3.18
#   from the lock state, ramp from 4.7 us                      3.85   3.17
#   from the lock state, ramp from 3.2 us (this bench)         3.91   3.07
# From the lock state the lock was lost at the same instant as before with the same ramp. At
# fast_cold the ramp from 3.25 and 3.3 us held 3.17 and 3.16 %: the loss falls on the fourth
# cycle with a helper pulse in 16, so the figure moves by up to 0.1 % with the ramp's timing,
# from either start.
# The ramp is no faster: at 1 %/us the typ run lost lock 0.71 % into it. Nor is 0.5 %/us slow
# against the loop: the sampler path saturates, the helper pulses all along the ramp, and ramps
# of 0.25 and 0.125 %/us held 4.18 and 4.27 %. At N = 24 (window's high end, ramped down, typ,
# build/dr1_typ) 0.5, 0.25 and 0.125 %/us held 2.63, 3.19 and 3.29 %. The figure is the drift
# held at 0.5 %/us, less than a slow drift is held to.
SEARCH_LOCK_US = 2.6         # search runs go on this long after the search's nominal end
CODE_BITS = 5                # binary search steps: band<3:0> and bandh
QUIET_WINDOWS = 6            # monitor windows in lock before the error
WINDOW_US = 6.4
FORCE_US = 20.0              # the forced error lasts this long (the row's limit: flag within 20 us)
RELOCK_US = 24.0             # after the error: re-search (13.6 us), lock, one window
GM_TABLE = gm_table.read_table()
GM_TARGET_HZ = 5e6           # the design bandwidth
PFD_COARSE = [i * 5e-12 for i in range(8, 29)]   # the dead zone's sweep, 40 to 140 ps (corners: 59 to 103 ps)


def fail(msg):
    spicerun.fail("model", msg)


def out(name, value, fmt="%.4f"):
    print(("%s = " + fmt) % (name, value))


# ---------------------------------------------------------------- the model's parameters

def fit_params(ring, smp, pul, cp, dz, dv, n):
    """.param values of model/tusring_model.sp for N = n from the block figures."""
    p = {"ratio": n, "vdd": spicerun.env("model", "SIGNOFF_VDD")}
    for c, period in enumerate(mb.codes(ring)):
        p["pb%d" % c] = "%.6gp" % period
    for k, a in enumerate(ring["steps"]):
        p["sl%d" % k] = "%.6gp" % a
    c = smp[n]["coef"]
    for i, name in enumerate(("h0", "hc1", "hs1", "hc2", "hs2", "hc3", "hs3")):
        p[name] = "%.6g" % c[i]
    for code in range(1, 8):
        segs = [s for s in (1, 2, 4) if code & s]
        p["qo%d" % code] = "%.6g" % sum(pul["qo"][s] for s in segs)
        p["qv%d" % code] = "%.6g" % sum(pul["qv"][s] for s in segs)
    p.update(ton="%.6g" % pul["ton"], tpw="%.6g" % pul["tpw"], icup="%.6g" % cp["icup"],
             icdn="%.6g" % cp["icdn"], eup="%.6g" % cp["eup"], edn="%.6g" % cp["edn"],
             dzup="%.6g" % (dz["up"] * 1e-12), dzdn="%.6g" % (dz["dn"] * 1e-12),
             dpath="%.6g" % dv["dpath"], dcd="%.6g" % dv["dcd"], r1="%.6g" % cp["r1"],
             c1="%.6g" % cp["c1"], c2="%.6g" % cp["c2"], vpre="%.6g" % cp["vpre"],
             rpm="%.6g" % cp["rpm"], rsc="%.6g" % cp["rsc"],
             tsu="%.6g" % cp["tsu"])
    return p


# ---------------------------------------------------------------- bandwidth and peaking

def loop_params(smp, pul, cp, n, code, kv):
    """model/loop_lin.py's parameters for N = n, gm code `code`, K_vco kv (Hz/V): the held
    slope at the sampler's lock point, the pulser's charge per held volt (its segments' sum),
    the filter, and the pulse's centre as the charge's delay after the sampling instant."""
    qv = sum(pul["qv"][s] for s in (1, 2, 4) if code & s)
    return loop_lin.params(smp[n]["slope_v"], qv, kv, cp["r1"], cp["c1"], cp["c2"],
                           pul["ton"] + pul["tpw"] / 2, FREF)


def loop_band(n, ring, smp, pul, cp):
    """Bandwidth and peaking of the fitted model for N = n at both ends of the lock window of
    the band whose centre lies nearest N fref (the band a search lands in), with the gm code
    the logic's table (rtl/gm_table.sv) gives that N and band. Prints bw_mhz and peaking_db at
    each end (both judged), and their named copies; fails when the band's window does not
    reach an end, or when an entry or a figure is missing."""
    pb, steps = ring["pb"], ring["steps"]
    ft = n * FREF
    b = min(range(16), key=lambda k: abs(np.log(mb.centre(pb, steps, k) / ft)))
    code = GM_TABLE.get((n, b))
    if code is None:
        fail("rtl/gm_table.sv has no entry for N = %d, band %d" % (n, b))
    out("bw_band_n%d" % n, b, "%d")
    out("bw_gm_code_n%d" % n, code, "%d")
    for end, (f_end, v_end) in zip(("lo", "hi"), mb.window(pb, steps, b)):
        if v_end is None:
            fail("N = %d, band %d: the band does not reach its lock window's %s end (%.4f GHz) "
                 "between 0.3 and 1.5 V" % (n, b, end, f_end / 1e9))
        kv = mb.kvco_at_end(pb, steps, b, f_end, v_end, ft)
        p = loop_params(smp, pul, cp, n, code, kv)
        bw = loop_lin.bandwidth(p)
        if bw is None:
            fail("N = %d, band %d, %s end: |H| stays above -3 dB up to fref/2" % (n, b, end))
        pk = loop_lin.peaking(p)
        if not loop_lin.stable(p):
            print("model bench: N = %d, band %d, %s end: the sampled loop is unstable" % (n, b, end))
        out("kvco_win_%s_mhz_per_v_n%d" % (end, n), kv / 1e6, "%.1f")
        out("vctrl_win_%s_v_n%d" % (end, n), v_end, "%.3f")
        out("bw_mhz_n%d_%s" % (n, end), bw / 1e6, "%.3f")
        out("peaking_db_n%d_%s" % (n, end), pk, "%.3f")
        out("bw_mhz", bw / 1e6, "%.3f")
        out("peaking_db", pk, "%.3f")


CMP_KICK_V = 0.0    # the comparator's decision-dependent kick on the hold nodes inside the pulse:
                    # the comparator decides after the pulse (F8); the sspd bench prints cmp_kick_mv


def noise_point(ring):
    """The noise budget's ring for N = 32: the band whose span's middle lies nearest 3.2 GHz and
    the vctrl where it holds 3.2 GHz; (n, band, vctrl)."""
    pb, steps = ring["pb"], ring["steps"]
    n = 32
    ft = n * FREF
    b = min(range(16), key=lambda k: abs(np.log(mb.centre(pb, steps, k) / ft)))
    vl = mb.vctrl_at(pb, steps, b, ft)
    if vl is None:
        fail("noise budget: band %d does not hold %.2f GHz" % (b, ft / 1e9))
    return n, b, vl


def noise_budget(meas, folder, corner, ring, smp, pul, cp):
    """The noise budget (model/noise.py) from the ring's measurement at noise_point() (bench/
    noise_ring.py): the loop with that band's gm code and K_vco at the lock point (the jitter
    row is at 3.2 GHz), and again at both ends of the band's lock window. Prints
    jitter_ps for the three loops (each judged) and each without the varactor ladders
    (jitter_ps_END_no_ladder, not judged), each source's share at the lock point
    (noise_ps_SOURCE), the free ring's L(1 MHz) and the ladders' (l1m_ladder_dbc), their
    frequency noise at 100 kHz and the slope under it, Gamma_rms and Gamma_dc; writes
    phase_noise.csv (the lock point's) for bench/plot_noise.py."""
    pb, steps = ring["pb"], ring["steps"]
    n, b, vl = noise_point(ring)
    ft = n * FREF
    code = GM_TABLE[(n, b)]
    extra = {"n": n, "cmp_kick_v": CMP_KICK_V, "tp": pul["tpw"], "folder": folder,
             "run": "signoff sim signoff/tusring.toml model --corner %s (%s), %s"
                    % (corner, os.path.relpath(folder), time.strftime("%Y-%m-%d"))}
    for end, (f_end, v_end) in zip(("lo", "hi"), mb.window(pb, steps, b)):
        if v_end is None:
            fail("noise budget: band %d does not reach its lock window's %s end" % (b, end))
        r = noise.budget(meas, loop_params(smp, pul, cp, n, code, mb.kvco_at_end(pb, steps, b, f_end, v_end, ft)), extra)
        out("jitter_ps_%s" % end, r["jitter_ps"], "%.3f")
        out("jitter_ps_%s_no_ladder" % end, r["jitter_no_ladder_ps"], "%.3f")
        out("jitter_ps", r["jitter_ps"], "%.3f")
    r = noise.budget(meas, loop_params(smp, pul, cp, n, code, float(mb.kvco(pb, steps, b, vl))), extra)
    out("jitter_ps_lock", r["jitter_ps"], "%.3f")
    out("jitter_ps_lock_no_ladder", r["jitter_no_ladder_ps"], "%.3f")
    out("jitter_ps", r["jitter_ps"], "%.3f")
    for k, v in r["share_ps"].items():
        out("noise_ps_%s" % k, v, "%.3f")
    out("l1m_free_dbc", r["l1m_free_dbc"], "%.2f")
    out("l1m_ladder_dbc", r["l1m_ladder_dbc"], "%.2f")
    out("ladder_hz_rthz", r["ladder_hz_rthz"], "%.1f")
    out("ladder_df_mhz_per_ua", meas["dfdi_ladder"] / 3 * 1e-12, "%.3f")
    out("jitter_bound_ps", r["jitter_bound_ps"], "%.3f")
    out("gamma_rms", r["gamma_rms"], "%.4f")
    out("gamma_dc", r["gamma_dc"], "%.4f")
    out("noise_band", b, "%d")
    out("noise_vctrl_v", vl, "%.4f")


# ---------------------------------------------------------------- the logic and its stimulus

def build(folder):
    """Compile the two Verilog-A modules (OpenVAF) and the logic (Icarus) into folder."""
    for tool in ("openvaf", "iverilog"):
        if not shutil.which(tool):
            fail("%s is not installed" % tool)
    for va in ("ring_phase", "loop_filter"):
        r = subprocess.run(["openvaf", os.path.join(ROOT, "model", va + ".va"), "-o",
                            os.path.join(folder, va + ".osdi")], capture_output=True, text=True)
        if r.returncode != 0:
            fail("openvaf failed on model/%s.va: %s" % (va, (r.stdout + r.stderr)[-500:]))
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))
    r = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "tusring_ctrl.vvp"),
                        os.path.join(ROOT, "model", "tusring_cosim.sv")] + rtl,
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed on the logic: %s" % (r.stdout + r.stderr)[-800:])


def stimulus(path, writes, rst_ns=35.0):
    """A d_source file for [rst_n addr2 addr1 addr0 wd7..wd0 we]: reset released at rst_ns;
    each write (cycle k, addr, data) held from 5 ns before clk_l's k-th rising edge (k tref)
    to 4 ns after it. Times are written in ns with the unit letter (d_source read the exponent
    form 3.5e-08 as out of order)."""
    def row(t, rst, a, d, we):
        bits = [rst] + [(a >> i) & 1 for i in (2, 1, 0)] + [(d >> i) & 1 for i in range(7, -1, -1)] + [we]
        return "%.4fn %s\n" % (t * 1e9, " ".join("%ds" % b for b in bits))
    lines = [row(0.0, 0, 0, 0, 0), row(rst_ns * 1e-9, 1, 0, 0, 0)]
    for k, a, d in writes:
        t = k * TREF
        lines += [row(t - 5e-9, 1, a, d, 1), row(t + 4e-9, 1, 0, 0, 0)]
    with open(path, "w") as fh:
        fh.write("* tusring model: register port stimulus (rst_n addr[2:0] wdata[7:0] we)\n")
        fh.writelines(lines)


SAVES = ["v(th)", "v(vctrl)", "v(n1)", "v(fo)", "v(held)", "v(prea)", "v(ensa)", "v(enfa)", "v(ns0a)", "v(ns1a)", "v(bha)", "v(b0a)",
         "v(b1a)", "v(b2a)", "v(b3a)", "v(g0a)", "v(g1a)", "v(g2a)", "v(locka)", "v(flaga)",
         "v(acta)", "v(upga)", "v(dnga)"]


def model_run(folder, name, params, writes, tstop, extra=()):
    """One run of the model with the logic; returns (dict of waveforms, wall time in s)."""
    stim = name + ".stim"
    stimulus(os.path.join(folder, stim), writes)
    lines = ["* model bench: model run %s" % name,
             '.include "%s"' % os.path.join(ROOT, "model", "tusring_model.sp"),
             '.include "%s"' % os.path.join(ROOT, "model", "logic.sp"),
             "aregs [rst_n addr2 addr1 addr0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 we] regsrc",
             '.model regsrc d_source input_file="%s"' % stim]
    lines += [".param %s = %s" % (k, v) for k, v in params.items()]
    lines += list(extra)
    lines += [".option xtrtol=7",
              ".tran %g %g 0 %g uic" % (T_MAX_STEP, tstop, T_MAX_STEP),
              ".control",
              "pre_osdi ring_phase.osdi",
              "pre_osdi loop_filter.osdi",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "run",
              "wrdata %s.dat %s" % (name, " ".join(SAVES)),
              ".endc", ".end"]
    start = time.time()
    log = spicerun.ngspice("model", folder, name, "\n".join(lines) + "\n")
    wall = time.time() - start
    if "unable to open" in log.lower():
        fail("%s: the logic did not load (%s)" % (name, "see %s.log" % name))
    try:
        w = waves.read_named(os.path.join(folder, name + ".dat"), min_rows=100)
    except ValueError as e:
        fail("%s: %s" % (name, e))
    if w["time"][-1] < 0.999 * tstop:
        fail("%s stopped at %.4g s of %.4g s" % (name, w["time"][-1], tstop))
    n = int(params["ratio"])
    code = int(w["v(ns1a)"][-1] > 0.5) * 2 + int(w["v(ns0a)"][-1] > 0.5)
    if code != NSEL[n]:
        fail("%s: the logic's nsel ends at %d, not %d (N = %d): the model's divider divides by "
             "the run's N" % (name, code, NSEL[n], n))
    return w, wall


def falls(t, v, after=0.0):
    x = waves.crossings(t, v, 0.5, rising=False)
    return x[x > after]


def rises(t, v, after=0.0):
    x = waves.crossings(t, v, 0.5, rising=True)
    return x[x > after]


def edges(w, n):
    """The output's rising edges: where the ring's whole phase N fref t + th crosses an integer."""
    t, th = w["time"], w["v(th)"]
    phase = n * FREF * t + th
    if np.any(np.diff(phase) <= 0):
        fail("the ring's phase does not rise in every step (a frequency at or below zero)")
    k = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(k, phase, t)


def lock_of(w, n, t_from, t_end):
    e = edges(w, n)
    return lockmeas.lock(e, 1 / (n * FREF), t_from, t_end, LOCK_WIN_US * 1e-6, LOCK_PS, MAX_PPM), e


def band_of(w, t):
    """The band code (half steps, 2 band<3:0> + bandh) the logic drives at t."""
    bits = [np.interp(t, w["time"], w[name]) > 0.5 for name in ("v(bha)", "v(b0a)", "v(b1a)", "v(b2a)", "v(b3a)")]
    return int(sum(b << k for k, b in enumerate(bits)))


def search_factors(step, cross, pts=SEARCH_PTS):
    """The search runs' process factors for one N: pts factors a step / pts apart, covering one
    step, placed so that the crossover factor cross is one of them and their middle lies as near
    the nominal factor as that allows. Where that leaves the nominal factor more than half a
    spacing from every factor (cross more than about a step away, at the ladder's ends), the
    pts factors lie about the nominal factor and cross is run after them.
    Returns (factors, the crossover's index)."""
    if not (np.isfinite(step) and np.isfinite(cross)) or step <= 1 or cross <= 0:
        raise ValueError("search factors: step %r (above 1) and crossover %r (above 0)" % (step, cross))
    x0 = np.log(cross) / np.log(step)
    first = int(np.clip(np.rint(-x0 * pts - (pts - 1) / 2), -(pts - 1), 0))
    xs = x0 + (first + np.arange(pts)) / pts
    if np.min(np.abs(xs)) <= 0.5 / pts + 1e-9:
        return [float(step ** x) for x in xs], -first
    xs = sorted(float(x - np.floor(x + 0.5)) for x in x0 + np.arange(pts) / pts)
    return [float(step ** x) for x in xs] + [cross], pts


def search_run_s():
    """A search run's length: reset, the logic's preset, CODE_BITS binary steps and the final
    count of two codes (rtl/tusring_seq.sv's localparams), then SEARCH_LOCK_US."""
    text = open(os.path.join(ROOT, "rtl", "tusring_seq.sv")).read()
    val = {}
    for name in ("PRESET_CYC", "SETTLE", "STEP_CNT", "FINAL_CNT"):
        m = re.search(r"localparam\s+int\s+%s\s*=\s*(\d+)\s*;" % name, text)
        if not m:
            fail("can't read localparam %s in rtl/tusring_seq.sv" % name)
        val[name] = int(m.group(1))
    cyc = (val["PRESET_CYC"] + CODE_BITS * (val["SETTLE"] + val["STEP_CNT"])
           + 2 * (val["SETTLE"] + val["FINAL_CNT"]))
    return 0.3e-6 + cyc * TREF + SEARCH_LOCK_US * 1e-6


def measure(folder, jobs=1, pool=None, on_ring=None):
    """Step 1: every block at the corner (bench/model_blocks.py, the pfd by bench/pfd.py's
    measurement in folder/pfd), at most `jobs` ngspice runs at once, or in the caller's pool
    (which it leaves running); on_ring(ring, dv) is called as soon as the ring's fit and the
    divider's delays are made.
    Returns a dict: ring, smp, pul, cp, dv, dz (the pfd's dead zones, ps, up and dn) and times
    (each run's wall time, s). The loop bench imports this to fit the model at its corner
    (jobs = 1: one ngspice at a time)."""
    times = {}

    def timed(key, fun, *args):
        t0 = time.time()
        r = fun(*args)
        times[key] = time.time() - t0
        return r

    def sampler_pulser():
        smp = timed("sampler", mb.sampler)
        return smp, timed("pulser", mb.pulser, smp["vcm"])

    # longest first, so that two workers finish together
    own = pool is None
    if own:
        pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        ramps = [pool.submit(timed, "ring_ramp_b%d" % b, mb.ring_ramp, b) for b in mb.RAMP_BANDS]
        static = [pool.submit(timed, "ring_band_%d" % b, mb.ring_band, b) for b in range(16)]
        half = [pool.submit(timed, "ring_band_%dh" % b, mb.ring_band, b, 1.5, 1) for b in mb.HALF_BANDS]
        dvf = pool.submit(timed, "divider", mb.divider)
        sp = pool.submit(sampler_pulser)
        pf = pool.submit(timed, "pfd", pfd_bench.measure, os.path.join(folder, "pfd"), PFD_COARSE)
        cpf = pool.submit(timed, "pump", mb.pump)
        ring = mb.ring_fit([f.result() for f in ramps], [f.result() for f in static],
                           [f.result() for f in half])
        if on_ring:
            on_ring(ring, dvf.result())
        smp, pul = sp.result()
        cp, dv, pf = cpf.result(), dvf.result(), pf.result()
    finally:
        if own:
            pool.shutdown(wait=True, cancel_futures=True)
    if pf["dz_up_ps"] is None or pf["dz_dn_ps"] is None:
        fail("the pfd has no dead zone at this corner: %s" % pf.get("dz_reason", ""))
    for side in ("up", "dn"):
        # a first pass at the sweep's lowest offset leaves the edge below the sweep unresolved
        if pf["dz_%s_ps" % side] <= PFD_COARSE[0] * 1e12 + 1e-6:
            fail("the pfd's %s dead zone lies at or below the sweep's lowest offset, %.0f ps: "
                 "widen PFD_COARSE" % (side, PFD_COARSE[0] * 1e12))
    dz = {"up": pf["dz_up_ps"], "dn": pf["dz_dn_ps"]}
    return {"ring": ring, "smp": smp, "pul": pul, "cp": cp, "dv": dv, "dz": dz, "times": times}


# ---------------------------------------------------------------- main

def main():
    t_start = time.time()
    folder = spicerun.env("model", "SIGNOFF_DIR")
    corner = spicerun.env("model", "SIGNOFF_CORNER")

    # ---- 1. blocks, and the noise measurement once the ring is fitted ----
    pool = ThreadPoolExecutor(max_workers=JOBS)
    noise_job = []

    def start_noise(ring, _dv):
        n, b, vl = noise_point(ring)
        noise_job.append(pool.submit(noise_ring.measure, folder, b, vl, n * FREF))
    try:
        main_runs(folder, corner, t_start, pool, start_noise, noise_job)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main_runs(folder, corner, t_start, pool, start_noise, noise_job):
    blk = measure(folder, pool=pool, on_ring=start_noise)
    ring, smp, pul, cp, dv, dz, times = (blk[k] for k in ("ring", "smp", "pul", "cp", "dv", "dz", "times"))

    pb, steps = ring["pb"], ring["steps"]
    pc = mb.codes(ring)      # the 32 band codes' ladder; pb, the coarse bands', for the gm table
    vpre = cp["vpre"]
    rows = []          # block_figures.csv: quantity, n, band, code, value, unit

    def fig(q, value, unit, n="", band="", code=""):
        rows.append((q, n, band, code, value, unit))

    for b in range(16):
        fig("period_slow_end", pb[b] * 1e-12, "s", band=b)
        fig("f_0v3", mb.freq(pb, steps, b, 0.3), "Hz", band=b)
        fig("f_1v5", mb.freq(pb, steps, b, 1.5), "Hz", band=b)
        fig("f_preset", mb.freq(pb, steps, b, vpre), "Hz", band=b)
        fig("period_slow_end_bandh", ring["ph"][b] * 1e-12, "s", band=b)
        fig("f_preset_bandh", mb.freq(ring["ph"], steps, b, vpre), "Hz", band=b)
    for k, a in enumerate(steps):
        fig("varactor_slice%d_depth" % k, a * 1e-12, "s")
    out("ring_fit_ps", ring["fit_ps"], "%.3f")
    out("ring_band_ps", ring["band_ps"], "%.3f")
    out("ring_tap_ps", ring["tap_ps"], "%.3f")
    out("f_min_ghz", mb.freq(pc, steps, len(pc) - 1, 0.3) / 1e9)
    out("f_max_ghz", mb.freq(pc, steps, 0, 1.5) / 1e9)
    for b, x in zip(mb.HALF_BANDS, ring["half_ps"]):
        out("half_bit_ps_band%d" % b, x, "%.3f")
    out("half_bit_fit_ps", ring["half_fit_ps"], "%.3f")
    share = [(pc[c + 1] - pc[c]) / (pc[c + 2] - pc[c]) for c in range(0, len(pc) - 2, 2)]
    out("half_step_share_min", min(share), "%.3f")     # the half step over the coarse step
    out("half_step_share_max", max(share), "%.3f")

    preset_band = {}
    for n in NS:
        ft = n * FREF
        if not any(mb.vctrl_at(pc, steps, c, ft) is not None for c in range(len(pc))):
            fail("no band code holds %.2f GHz (N = %d) at %s: the ring's range is %.3f to %.3f GHz"
                 % (ft / 1e9, n, corner, mb.freq(pc, steps, len(pc) - 1, 0.3) / 1e9,
                    mb.freq(pc, steps, 0, 1.5) / 1e9))
        hold = [b for b in range(16) if mb.vctrl_at(pb, steps, b, ft) is not None]
        for b in hold:
            vl = mb.vctrl_at(pb, steps, b, ft)
            fig("vctrl_lock", vl, "V", n=n, band=b)
            fig("kvco_lock", float(mb.kvco(pb, steps, b, vl)), "Hz/V", n=n, band=b)
        for b in hold:
            for end, (f_end, v_end) in zip(("lo", "hi"), mb.window(pb, steps, b)):
                if v_end is not None:
                    fig("kvco_win_" + end, mb.kvco_at_end(pb, steps, b, f_end, v_end, ft), "Hz/V", n=n, band=b)
        hold = [c for c in range(len(pc)) if mb.vctrl_at(pc, steps, c, ft) is not None]
        preset_band[n] = min(hold, key=lambda c: abs(mb.freq(pc, steps, c, vpre) - ft))
        c = preset_band[n]
        out("band_n%d" % n, c, "%d")              # a code in half steps
        out("kvco_preset_mhz_per_v_n%d" % n, float(mb.kvco(pc, steps, c, vpre)) / 1e6, "%.1f")
        s = smp[n]
        fig("held_slope", s["slope_v"], "V/cycle", n=n)
        fig("held_theta0", s["theta0"], "cycle", n=n)
        fig("held_peak", s["peak_mv"] * 1e-3, "V", n=n)
        for i, q in enumerate(("h0", "hc1", "hs1", "hc2", "hs2", "hc3", "hs3")):
            fig("held_" + q, s["coef"][i], "V", n=n)
        out("held_slope_mv_per_ps_n%d" % n, s["slope_mv_ps"], "%.4f")
        out("held_peak_mv_n%d" % n, s["peak_mv"], "%.2f")
        out("held_fit_mv_n%d" % n, s["fit_mv"], "%.3f")
        out("lock_delay_ps_n%d" % n, s["td_ps"], "%.1f")
    for code in (1, 2, 4):
        fig("pulser_charge_per_volt", pul["qv"][code], "C/V", code=code)
        fig("pulser_charge_at_zero", pul["qo"][code], "C", code=code)
        out("pulser_fc_per_mv_code%d" % code, pul["qv"][code] * 1e12, "%.4f")
        out("pulser_offset_fc_code%d" % code, pul["qo"][code] * 1e15, "%.3f")
    out("pulser_lin_pct", pul["lin_pct"], "%.2f")
    out("pulse_start_ns", pul["ton"] * 1e9)
    out("pulse_width_ns", pul["tpw"] * 1e9)
    out("held_cm_v", smp["vcm"])
    for k, unit, scale, fmt in (("icup", "ua", 1e6, "%.2f"), ("icdn", "ua", 1e6, "%.2f"),
                                ("eup", "ns", 1e9, "%.4f"), ("edn", "ns", 1e9, "%.4f")):
        out("cp_%s_%s" % (k, unit), cp[k] * scale, fmt)
    out("dz_up_ps", dz["up"], "%.1f")
    out("dz_dn_ps", dz["dn"], "%.1f")
    out("r1_kohm", cp["r1"] / 1e3)
    out("c1_pf", cp["c1"] * 1e12, "%.3f")
    out("c2_pf", cp["c2"] * 1e12, "%.4f")
    out("lf_fit_pct", cp["lf_fit_pct"], "%.2f")
    out("preset_v", vpre)
    out("preset_kohm", cp["rpm"] / 1e3)
    out("preset_switch_c1_kohm", cp["rsc"] / 1e3)
    out("preset_start_ns", cp["tsu"] * 1e9, "%.1f")
    out("preset_fit_mv", cp["preset_fit_mv"], "%.2f")
    out("div_delay_ps", dv["dpath"] * 1e12, "%.1f")
    out("clkd_after_clks_ps", dv["dcd"] * 1e12, "%.1f")
    for q, v, u in (("icup", cp["icup"], "A"), ("icdn", cp["icdn"], "A"), ("eup", cp["eup"], "s"),
                    ("edn", cp["edn"], "s"), ("r1", cp["r1"], "ohm"), ("c1", cp["c1"], "F"),
                    ("c2", cp["c2"], "F"), ("vpre", vpre, "V"), ("rpm", cp["rpm"], "ohm"),
                    ("rsc", cp["rsc"], "ohm"), ("tsu", cp["tsu"], "s"),
                    ("dz_up", dz["up"] * 1e-12, "s"), ("dz_dn", dz["dn"] * 1e-12, "s"),
                    ("div_delay", dv["dpath"], "s"), ("clkd_after_clks", dv["dcd"], "s"),
                    ("pulse_start", pul["ton"], "s"), ("pulse_width", pul["tpw"], "s"),
                    ("tref", TREF, "s")):
        fig(q, v, u)
    for n in NS:
        loop_band(n, ring, smp, pul, cp)
    with open(os.path.join(folder, "block_figures.csv"), "w") as fh:
        fh.write("# tusring model bench: block figures at corner %s (generated by bench/model.py, "
                 "signoff sim ... model --corner %s, %s)\n" % (corner, corner, time.strftime("%Y-%m-%d")))
        fh.write("quantity,n,band,code,value,unit\n")
        for r in rows:
            fh.write("%s,%s,%s,%s,%.9g,%s\n" % r)
    for k, v in times.items():
        out("run_s_%s" % k, v, "%.1f")
    out("run_min_blocks", (time.time() - t_start) / 60, "%.2f")
    out("cpu_min_blocks", cpu_min(), "%.2f")   # blocks, with the noise runs done by then

    # ---- 2. the model runs, JOBS at once with the noise measurement ----
    build(folder)
    t_runs = time.time()
    runs = {}

    def add(key, prm, writes, tstop):
        runs[key] = (prm, writes, tstop)

    # lock from the preset band, a start 0.3 cycle from the lock point; C1, vctrl and the
    # preset level from 0 V (a cold start through the preset band's path)
    for n in NS:
        prm = fit_params(ring, smp, pul, cp, dz, dv, n)
        prm["th0"] = "%.6g" % (smp[n]["theta0"] + 0.3)
        prm["cold"] = 1
        add("model_lock_n%d" % n, prm, [(10, 2 + NS.index(n), preset_band[n]), (11, 1, NSEL[n]),
                                        (12, 0, 0b111)], LOCK_RUN_US * 1e-6)

    # lock from the lock point: vctrl and C1 held where the preset band runs at N fref, and
    # divclk START_T ring periods behind clk_d at the release (as the loop bench's --start)
    for n in NS:
        prm = fit_params(ring, smp, pul, cp, dz, dv, n)
        prm["vpre"] = "%.6g" % mb.vctrl_at(pc, steps, preset_band[n], n * FREF)
        prm["th0"] = "0"
        add("model_start_n%d" % n, prm, [(10, 2 + NS.index(n), preset_band[n]), (11, 1, NSEL[n]),
                                         (12, 0, 0b111)], LOCK_RUN_US * 1e-6)

    # searches from reset: process factors across the step between the two codes nearest
    # N fref at the preset vctrl, one of them the two codes' crossover
    search_scales, search_cross = {}, {}
    for n in NS:
        ft = n * FREF
        near = sorted(sorted(range(len(pc)), key=lambda c: abs(mb.freq(pc, steps, c, vpre) - ft))[:2])
        if near[1] != near[0] + 1:
            fail("N = %d: the two codes nearest %.2f GHz at the preset vctrl, %d and %d, are not "
                 "neighbours (the ladder is not monotonic)" % (n, ft / 1e9, near[0], near[1]))
        step = mb.freq(pc, steps, near[0], vpre) / mb.freq(pc, steps, near[1], vpre)
        cross = mb.crossover(pc, steps, near[0], ft)
        search_scales[n], search_cross[n] = search_factors(step, cross)
        out("search_cross_codes_n%d" % n, near[0], "%d")
        out("search_cross_factor_n%d" % n, cross, "%.5f")
        for i, scale in enumerate(search_scales[n]):
            prm = fit_params(ring, smp, pul, cp, dz, dv, n)
            prm["fscale"] = "%.6f" % scale
            prm["th0"] = "%.6g" % (0.37 * (i + 1))                  # arbitrary starting phases
            prm["cnt0"] = (7 * i + 3) % n                          # and divider states
            prm["cold"] = 1                                        # from power-up
            add("model_search_n%d_%d" % (n, i), prm, [] if n == 32 else [(10, 1, NSEL[n])],
                search_run_s())

    # drift: for each N the ring's process placed so that the code nearest N fref locks at
    # one end of its lock window (half a code step off its centre), then its frequency ramps
    # DRIFT_PCT up or down. Each run starts in that lock state: vctrl, C1 and the preset level
    # where the code runs at N fref, the ring's phase 0.3 cycle off the lock point.
    drift_plan = {}
    for n in NS:
        ft = n * FREF
        band = min(range(len(pc)), key=lambda k: abs(np.log(mb.centre(pc, steps, k) / ft)))
        drift_plan[n] = (band, list(zip(("lo", "hi"), mb.window(pc, steps, band))))
        for end, (f_end, v_end) in drift_plan[n][1]:
            if v_end is None:
                continue
            for sign, way in ((1, "up"), (-1, "dn")):
                prm = fit_params(ring, smp, pul, cp, dz, dv, n)
                prm["fscale"] = "%.6f" % (ft / f_end)
                prm["vpre"] = "%.6g" % v_end
                prm["th0"] = "%.6g" % (smp[n]["theta0"] + 0.3)
                prm["tdr0"] = "%.6g" % (DRIFT_START_US * 1e-6)
                prm["tdr1"] = "%.6g" % ((DRIFT_START_US + DRIFT_RAMP_US) * 1e-6)
                prm["fdr"] = "%.6f" % (1 + sign * DRIFT_PCT / 100)
                add("model_drift_n%d_%s_%s" % (n, end, way), prm,
                    [(10, 2 + NS.index(n), band), (11, 1, NSEL[n]), (12, 0, 0b111)],
                    (DRIFT_START_US + DRIFT_RAMP_US) * 1e-6)

    # monitor: N = 32 in lock, quiet windows, a forced 0.5 % error, release, re-lock
    n = 32
    prm = fit_params(ring, smp, pul, cp, dz, dv, n)
    prm["th0"] = "%.6g" % (smp[n]["theta0"] + 0.3)
    t_err = LOCK_RUN_US * 1e-6 + QUIET_WINDOWS * WINDOW_US * 1e-6
    prm["tfrz"] = "%.6g" % t_err
    prm["trel"] = "%.6g" % (t_err + FORCE_US * 1e-6)
    prm["ferr"] = 1.005
    add("model_monitor", prm, [(10, 4, preset_band[n]), (11, 1, NSEL[n]), (12, 0, 0b111)],
        t_err + (FORCE_US + RELOCK_US) * 1e-6)

    # the longest first: the monitor, the searches, the drifts, then the rest
    order = sorted(runs, key=lambda k: -runs[k][2])
    jobs = {k: pool.submit(start_run, folder, k, *runs[k], start_phase(int(k[-2:]), dv, START_T))
            if k.startswith("model_start") else pool.submit(model_run, folder, k, *runs[k]) for k in order}

    # the ring's own drift over temperature at each N's lock point, short runs, last
    temp_jobs = {}
    for n in NS:
        vl = mb.vctrl_at(pc, steps, preset_band[n], n * FREF)
        for side, temp in zip(("cold", "hot"), mb.RING_TEMPS):
            key = "n%d_%s" % (n, side)
            temp_jobs[key] = pool.submit(timed_run, mb.ring_temp, key, preset_band[n], vl, temp)
    done = {k: jobs[k].result() for k in runs}
    try:
        noise_meas = noise_job[0].result()
    except SystemExit:
        noise_meas = None
    out("run_min_runs", (time.time() - t_runs) / 60, "%.2f")
    for k, (_, wall) in done.items():
        out("run_s_" + k[len("model_"):], wall, "%.1f")

    # ---- 3. figures ----
    if noise_meas is None:
        # a noise run that failed (its reason printed above) leaves jitter_ps unprinted: the
        # jitter row reads not measured, and the bench's other figures still stand
        print("model bench: the noise budget was not measured at %s (its run failed, above); "
              "jitter_ps not printed" % corner)
    else:
        out("run_s_noise", noise_meas["run_s_isf"] + noise_meas["run_s_src"], "%.1f")
        out("run_s_noise_ladder", noise_meas["run_s_ladder"], "%.1f")
        noise_budget(noise_meas, folder, corner, ring, smp, pul, cp)

    def judged(name, n):
        w = done[name][0]
        t = w["time"]
        t_rel = release(w, name)
        res, e = lock_of(w, n, t_rel, t[-1])
        return w, t, t_rel, res, e

    lock_us = {}
    cold = {}        # cold starts: lock (us) from power-up, C1 at 0 V
    for n in NS:
        name = "model_lock_n%d" % n
        w, t, t_rel, res, e = judged(name, n)
        err = lockmeas.phase_error(e[e >= t_rel], 1 / (n * FREF))
        np.savetxt(os.path.join(folder, name + ".csv"),
                   np.column_stack([e[e >= t_rel][::8] * 1e6, (err[::8] - (err[-1] if len(err) else 0)) * 1e12]),
                   delimiter=",", header="t_us,phase_error_ps (%s, corner %s)" % (name, corner),
                   comments="")
        if res["locked"]:
            lock_us[n] = (res["lock_s"] - t_rel) * 1e6
            out("lock_us_n%d" % n, lock_us[n])
        else:
            print("model bench: N = %d did not lock from the preset band: %s" % (n, res["reason"]))
        out("end_ppm_n%d" % n, end_ppm(e, n, t_rel, t[-1]), "%.3f")
        out("release_us_n%d" % n, t_rel * 1e6)
        out("cold_c1_mv_n%d" % n, (vpre - float(np.interp(t_rel, t, w["v(n1)"]))) * 1e3, "%.3f")
        out("cold_vctrl_mv_n%d" % n, (vpre - float(np.interp(t_rel, t, w["v(vctrl)"]))) * 1e3, "%.3f")
        if res["locked"]:
            cold["preset_n%d" % n] = (res["lock_s"] - power_up(w, name)) * 1e6
            out("cold_lock_us_preset_n%d" % n, cold["preset_n%d" % n])
        out("vctrl_lock_v_n%d" % n, float(np.mean(w["v(vctrl)"][t > t[-1] - LOCK_WIN_US * 1e-6])))
        vl = mb.vctrl_at(pc, steps, preset_band[n], n * FREF)
        out("kvco_lock_mhz_per_v_n%d" % n, float(mb.kvco(pc, steps, preset_band[n], vl)) / 1e6, "%.1f")
        out("gm_code_n%d" % n, int(round(np.interp(t[-1], t, w["v(g0a)"]) + 2 * np.interp(t[-1], t, w["v(g1a)"])
                                        + 4 * np.interp(t[-1], t, w["v(g2a)"]))), "%d")
    if len(lock_us) == len(NS):
        out("lock_us", max(lock_us.values()))
    else:
        print("model bench: lock_us not printed: %d of 3 N locked" % len(lock_us))

    # the start from the lock point: lock time and end error over the whole run, and the
    # lock test over a run of START_SHORT_US after the release (the transistor loop's length)
    for n in NS:
        name = "model_start_n%d" % n
        w, t, t_rel, res, e = judged(name, n)
        out("start_err_t_n%d" % n, start_phase(n, dv, 0) - float(np.interp(t_rel, t, w["v(th)"])), "%.4f")
        if res["locked"]:
            out("start_lock_us_n%d" % n, (res["lock_s"] - t_rel) * 1e6)
        else:
            print("model bench: N = %d did not lock from the lock point: %s" % (n, res["reason"]))
        out("start_end_ppm_n%d" % n, end_ppm(e, n, t_rel, t[-1]), "%.3f")
        short = lockmeas.lock(e, 1 / (n * FREF), t_rel, t_rel + START_SHORT_US * 1e-6,
                              START_WIN_US * 1e-6, LOCK_PS, MAX_PPM)
        if short["locked"]:
            out("start_short_lock_us_n%d" % n, (short["lock_s"] - t_rel) * 1e6)
        else:
            print("model bench: N = %d, from the lock point, not locked %.2f us after the "
                  "release: %s" % (n, START_SHORT_US, short["reason"]))
        if short["ppm"] is not None:
            out("start_short_ppm_n%d" % n, short["ppm"], "%.3f")
        pul_n = helper_pulses(w, t_rel)
        out("start_helper_pulses_n%d" % n, pul_n, "%d")

    misses_all = 0
    for n in NS:
        ft = n * FREF
        misses = 0
        cold_n = []
        for i, scale in enumerate(search_scales[n]):
            what = "crossover factor" if i == search_cross[n] else "factor"
            w = done["model_search_n%d_%d" % (n, i)][0]
            t = w["time"]
            rel = falls(t, w["v(prea)"])
            why = ""
            if not len(rel):
                why = "preset never released (the search did not end)"
            else:
                res, _ = lock_of(w, n, rel[-1], t[-1])
                band = band_of(w, t[-1])
                vl = float(np.mean(w["v(vctrl)"][t > t[-1] - LOCK_WIN_US * 1e-6]))
                f_lo = mb.freq(pc, steps, band, 0.3, scale)
                f_hi = mb.freq(pc, steps, band, 1.5, scale)
                pos, central = model_meas.central_half(ft, f_lo, f_hi)
                if not res["locked"]:
                    why = "not locked: %s" % res["reason"]
                else:
                    cold_n.append((res["lock_s"] - power_up(w, "search")) * 1e6)
                    if not central:
                        why = "lock point at %.2f of code %d's span (vctrl %.3f V)" % (pos, band, vl)
                        if (band == 0 and pos > 0.5) or (band == len(pc) - 1 and pos < 0.5):
                            why += (", past the centre of the %s code: the ring's range at %s"
                                    % ("fastest" if band == 0 else "slowest", corner))
                print("search N = %d, %s %.4f: code %d, vctrl %.3f V, at %.2f of the code's span%s"
                      % (n, what, scale, band, vl, pos, ", locked" if res["locked"] else ""))
            if why:
                misses += 1
                print("model bench: search miss, N = %d, %s %.4f: %s" % (n, what, scale, why))
        out("search_misses_n%d" % n, misses, "%d")
        if len(cold_n) == len(search_scales[n]):
            cold["search_n%d" % n] = max(cold_n)
            out("cold_lock_us_search_n%d" % n, cold["search_n%d" % n])
        else:
            print("model bench: cold_lock_us_search_n%d not printed: %d of %d searches locked"
                  % (n, len(cold_n), len(search_scales[n])))
        misses_all += misses
    out("search_misses", misses_all, "%d")
    for path in ("preset", "search"):
        got = [v for k, v in cold.items() if k.startswith(path)]
        if len(got) == len(NS):
            out("cold_lock_us", max(got))
            out("cold_lock_us_" + path, max(got))
        else:
            print("model bench: cold_lock_us_%s not printed: %d of 3 N locked from power-up "
                  "in every run" % (path, len(got)))

    # drift: the drift held is the ramp's extent at the logic's first loss of lock (its lock
    # pin falling), or DRIFT_PCT when it stays locked
    held = {}
    for n in NS:
        ft = n * FREF
        band, ends = drift_plan[n]
        out("drift_band_n%d" % n, band, "%d")
        held[n] = []
        for end, (f_end, v_end) in ends:
            for way in ("up", "dn"):
                name = "model_drift_n%d_%s_%s" % (n, end, way)
                if v_end is None:
                    print("model bench: drift run %s: code %d does not reach its lock window's %s "
                          "end (%.4f GHz) between 0.3 and 1.5 V; its drift not measured"
                          % (name, band, end, f_end / 1e9))
                    held[n].append(None)
                    continue
                w = done[name][0]
                t = w["time"]
                lk = rises(t, w["v(locka)"])
                if not len(lk) or lk[0] > DRIFT_START_US * 1e-6:
                    print("model bench: drift run %s: not locked before the drift starts (code %d, "
                          "process factor %.4f); its drift not measured" % (name, band, ft / f_end))
                    held[n].append(None)
                    continue
                lost = falls(t, w["v(locka)"], lk[0])
                d = model_meas.drift_at_loss(lost[0] if len(lost) else None, DRIFT_START_US * 1e-6,
                                             DRIFT_RAMP_US * 1e-6, DRIFT_PCT)
                if len(lost):
                    print("model bench: drift run %s: lock lost at %.2f us, %.2f %% of drift, vctrl "
                          "%.3f V" % (name, lost[0] * 1e6, d, float(np.interp(lost[0], t, w["v(vctrl)"]))))
                held[n].append(d)
                out("drift_%s_%s_pct_n%d" % (end, way, n), d, "%.2f")
        if None in held[n]:
            print("model bench: drift_held_pct_n%d not printed: %d of its 4 drift runs not measured"
                  % (n, held[n].count(None)))
        else:
            out("drift_held_pct_n%d" % n, min(held[n]), "%.2f")
    whole = {n: min(h) for n, h in held.items() if None not in h}
    if len(whole) == len(NS):
        worst_n, worst = model_meas.least(whole)
        out("drift_held_pct", worst, "%.2f")
        out("drift_held_n", worst_n, "%d")
    else:
        print("model bench: drift_held_pct not printed: %d of 3 N held a figure in every drift run"
              % len(whole))

    # The ring's own drift: its frequency at -40 C less that at 125 C, at the band code and vctrl
    # where N locks at this corner's process and supply, as a share of N fref (positive: faster
    # hot). The loop can lock at either end of the range and be carried to the other, so the
    # whole range must be held each way: the margin is the drift held in the N's worst run, up
    # or down, less the size of the ring's drift.
    margin = {}
    for n in NS:
        (f_cold, s_cold), (f_hot, s_hot) = (temp_jobs["n%d_%s" % (n, side)].result()
                                            for side in ("cold", "hot"))
        out("run_s_ring_temp_n%d_cold" % n, s_cold, "%.1f")
        out("run_s_ring_temp_n%d_hot" % n, s_hot, "%.1f")
        out("ring_drift_code_n%d" % n, preset_band[n], "%d")
        out("ring_drift_vctrl_v_n%d" % n, mb.vctrl_at(pc, steps, preset_band[n], n * FREF))
        out("ring_cold_ghz_n%d" % n, f_cold / 1e9, "%.5f")
        out("ring_hot_ghz_n%d" % n, f_hot / 1e9, "%.5f")
        d = model_meas.ring_drift_pct(f_cold, f_hot, n * FREF)
        out("ring_drift_pct_n%d" % n, d, "%.3f")
        if None in held[n]:
            print("model bench: drift_margin_pct_n%d not printed: the drift held was not measured" % n)
            continue
        margin[n] = model_meas.drift_margin(held[n], d)
        out("drift_margin_pct_n%d" % n, margin[n], "%.2f")
    if len(margin) == len(NS):
        worst_n, worst = model_meas.least(margin)
        out("drift_margin_pct", worst, "%.2f")
        out("drift_margin_n", worst_n, "%d")
    else:
        print("model bench: drift_margin_pct not printed: %d of 3 N have a margin" % len(margin))

    monitor(done["model_monitor"][0], t_err)
    out("run_min", (time.time() - t_start) / 60, "%.2f")
    out("model_cpu_min", cpu_min(), "%.2f")


def monitor(w, t_err):
    """The monitor run's figures: flag_us, false_flags, relock_us and quiet_us."""
    t = w["time"]
    fl = rises(t, w["v(flaga)"])
    lk = rises(t, w["v(locka)"])
    # the guard: the error must meet a loop in lock for QUIET_WINDOWS quiet windows, i.e. the
    # lock pin high and no flag over [t_err - QUIET_WINDOWS WINDOW_US, t_err]; otherwise
    # neither flag_us nor false_flags is printed (their rows read not measured and fail)
    t_quiet = t_err - QUIET_WINDOWS * WINDOW_US * 1e-6
    quiet = (t >= t_quiet) & (t <= t_err)
    why = ""
    if not len(lk) or lk[0] > t_err:
        why = "the logic's lock pin did not rise before the error"
    elif np.any(w["v(locka)"][quiet] < 0.5):
        why = ("the lock pin was not high over the %d windows before the error (it rose at "
               "%.2f us, the windows start at %.2f us)" % (QUIET_WINDOWS, lk[0] * 1e6, t_quiet * 1e6))
    elif np.any(w["v(flaga)"][quiet] > 0.5):
        why = ("the flag pin was high in the %d windows before the error (%d rise(s) at %s us)"
               % (QUIET_WINDOWS, int(np.sum(fl <= t_err)),
                  ", ".join("%.2f" % x for x in fl[fl <= t_err] * 1e6) or "none, high from the start"))
    if why:
        print("model bench: monitor run: %s; flag_us and false_flags not measured" % why)
        if np.any(lk <= t_err):
            out("quiet_us", (t_err - lk[lk <= t_err][-1]) * 1e6, "%.2f")
        return
    flag_s, false = model_meas.flag_time(fl, t_err)
    if flag_s is not None:
        out("flag_us", flag_s * 1e6)
    else:
        print("model bench: the monitor did not flag the 0.5 %% error within %.1f us" % FORCE_US)
    relock = lk[lk > t_err + FORCE_US * 1e-6]
    if not len(relock):
        print("model bench: no re-lock within %.1f us of the error's release" % RELOCK_US)
    else:
        t_rl = relock[0]
        false += int(np.sum((fl >= t_rl) & (fl < t_rl + WINDOW_US * 1e-6)))
        out("relock_us", (t_rl - t_err - FORCE_US * 1e-6) * 1e6)
        if t_rl + WINDOW_US * 1e-6 > t[-1]:
            print("model bench: the run ends %.2f us after the re-lock, before the first window ends"
                  % ((t[-1] - t_rl) * 1e6))
            false = None
    out("quiet_us", (t_err - lk[lk <= t_err][-1]) * 1e6, "%.2f")   # in lock this long before the error
    if len(relock) and false is not None:
        out("false_flags", false, "%d")


def timed_run(fun, *args):
    """fun(*args) and its wall time (s)."""
    start = time.time()
    return fun(*args), time.time() - start


def start_run(folder, name, params, writes, tstop, target):
    """A run from the lock point whose ring phase at the release is target (cycles). The
    phase moves before the release (the reset band runs until the band is written), by the
    same amount whatever th0 is, so a short run to the release measures that move first."""
    w, _ = model_run(folder, name + "_pre", params, writes, START_PRE_US * 1e-6)
    t_rel = release(w, name + "_pre")
    moved = float(np.interp(t_rel, w["time"], w["v(th)"])) - float(params["th0"])
    w, wall = model_run(folder, name, dict(params, th0="%.9g" % (target - moved)), writes, tstop)
    return w, wall


def start_phase(n, dv, late):
    """The ring's phase th (cycles) at which divclk trails clk_d by `late` ring periods: divclk
    rises dpath after the counted crossing (th - 0.5 through a whole count), clk_d dcd after
    t_k."""
    return 0.5 + n * FREF * (dv["dpath"] - dv["dcd"]) - late


def power_up(w, name):
    """The power-up of a cold run: the logic's preset pin's first rise."""
    on = rises(w["time"], w["v(prea)"])
    if not len(on):
        fail("%s: the logic never raised preset" % name)
    return on[0]


def release(w, name):
    """The release of preset in a run: the logic's preset pin's last fall."""
    rel = falls(w["time"], w["v(prea)"])
    if not len(rel):
        fail("%s: the logic never released preset" % name)
    return rel[-1]


def end_ppm(e, n, t_rel, t_end):
    """The frequency error (ppm) over the last END_WIN_US of a run, from a line through the
    output's phase errors there."""
    r = lockmeas.lock(e, 1 / (n * FREF), t_rel, t_end, END_WIN_US * 1e-6, LOCK_PS, MAX_PPM)
    if r["ppm"] is None:
        fail("the end window of a lock run holds too few edges: %s" % r["reason"])
    return r["ppm"]


def helper_pulses(w, t_from):
    """The helper's pump pulses (up and dn, each past the pfd's dead zone) after t_from."""
    t = w["time"]
    return len(rises(t, w["v(upga)"], t_from)) + len(rises(t, w["v(dnga)"], t_from))


def cpu_min():
    """CPU minutes of this process and every child it waited for (ngspice, the compilers)."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime) / 60


if __name__ == "__main__":
    main()
