# ------------------------------------------------------------------------------------------
# loop.py  loop bench: settling, lock and reference phase step
# ------------------------------------------------------------------------------------------
"""Bench `loop`: the tusring loop at one corner, N = 32 (--n 24 or 28).

Every run uses the preset code, a bank code in half steps as the IP's preset registers hold it
(code = 2 band<3:0> + bandh, 0 fastest, 31 slowest). It is the code whose ring frequency at the
preset vctrl lies nearest N * fref, found by a bisection of short runs with preset held. The
pulser's gm code comes from rtl/gm_table.sv for N and band<3:0>, as the IP's logic indexes it.

The sign-off bench runs two long runs side by side, in place of the whole transistor lock:

| Run | Ring and divider | Start | Figures |
|---|---|---|---|
| settling (loop_settle.sp) | behavioural (loop_beh.sp) | the preset | lock_us, freq_err_ppm, acq_*, settle_* |
| transistor (loop.sp) | transistors | lock (error 0) | step_err_pct, helper_pulses, power_mw, dz_margin_ps, ten_* |

The settling run starts as the IP starts. The preset code is set, vctrl and C1 sit where the
loop filter's own preset path puts them with preset high (the operating point), and at the
release (PRESET_NS) preset falls while the sampler and the helper are enabled. The reference
runs from t = 0 wherever its edges fall. The run lasts T_SETTLE_US at the corner (the model's
lock time from the preset, the final window and a margin), lock_us is counted from the
release, acq_travel_mv is vctrl's travel from the release to lock and acq_start_ppm the ring's
frequency error at the release. Its ring is the model's fit at this corner for the preset
code (bench/model_blocks.py: the 32 codes' periods and the varactor slices, in a child process
that goes on to the model's step), its node waveform the hold run's o1p and o1n as three
harmonics of its phase, and its divider the fitted path delay. Every other block is the
transistor circuit. The transistor run's ten reference cycles after the step must show N ring
cycles each and an output phase moved the step's way; lock_us is printed only when they do and
the settling run locks. A settling run that does not lock prints its figures under unlocked_
names and the bench exits non-zero with the reason.

--whole runs the whole transistor lock alone from the same preset start, T_WHOLE_US long (make
loop, make corners). --start E runs it from vctrl and C1's node held, until the IP's own preset
gate opens (bench/loop_top.sp), at the vctrl that puts the ring at N * fref in the preset code
(secant steps of short runs from its point at the preset vctrl), with the reference placed so
that the first comparison after the release meets the phase error E = dz, -dz (the larger dead
zone), t, -t, 0.7t, -0.7t (ring periods) or a number in ps, T_START_US long and judged over its
last START_SETTLE_US (make starts).

Lock is judged over a run's last SETTLE_US by bench/lockmeas.py (at most MAX_PPM, no slip,
every edge within LOCK_PS of the window's mean). The dead-zone margin is the least of
DZ_small - |residual| and T/2 at 3.2 GHz - DZ_large - |residual|, the dead zones from
bench/pfd.py's runs of the pfd alone and the residual being clk_d to divclk at the pfd.
Figures that rows judge in lock go under unlocked_ names when the run is not in lock.

The step run starts in lock: vctrl and C1's node held at N * fref as for --start, and the
reference placed for a phase error of 0. release_kick_mv is vctrl's largest excursion from its
value at the release over the 5 ns after it (release_kick). At the first reference edge at or
after T_PRE_STEP_US from the release every reference edge comes STEP_PS later. The output
phase error, less its mean over the reference cycle before the step, is compared over
T_STEP_US with the model's response to the same step (the model at the same N, bank code and
gm code, stepped MODEL_SETTLE_US after its own lock moment or later, once its lock test passes).
step_err_pct is the RMS difference in % of the step (compare_step). It is not printed when the
phase error spans more than LOCK_PS over the PRE_STEP_US before the step, and that window gives
the transistor run's power and residual.

Each run writes into its own sub-folder of $SIGNOFF_DIR. The bench writes lock.csv, vctrl.csv
and step.csv for bench/plot_lock.py, and exits non-zero with the reason when a simulation fails
or a figure can't be measured. Importing this file runs nothing.
"""
import argparse
import json
import multiprocessing
import os
import pickle
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lockmeas  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import spicerun  # noqa: E402
import waves  # noqa: E402

# ------------------------------------------------------------------------------ constants
BENCH_DIR       = os.path.dirname(os.path.abspath(__file__))
DECKS           = {"tr": os.path.join(BENCH_DIR, "loop.sp"),
                   "settle": os.path.join(BENCH_DIR, "loop_settle.sp")}
ROOT            = os.path.dirname(BENCH_DIR)
GM_TABLE        = os.path.join(ROOT, "rtl", "gm_table.sv")
NSEL            = {24: 0, 28: 1, 32: 2}
FREF            = 100e6
N               = 32
PRESET_NS       = 20.0
REF_RISE        = 100e-12
HALF_PERIOD_PS  = 0.5e12 / 3.2e9

# code pick and vctrl search
CODES           = 32                # bank codes in half steps: {band<3:0>, bandh}
PICK_NS         = 9.0
PICK_SETTLE_NS  = 3.0
HOLD_NS         = 15.0
HOLD_KVCO       = 1.0e9             # Hz/V: the first step's estimate
HOLD_STEP_V     = (0.03, 0.15)
HOLD_HZ         = 0.1e6

# lock rule
SETTLE_US       = 0.3               # final window
LOCK_PS         = 10.0
MAX_PPM         = 10.0
ACQ_FIT_NS      = 10.0              # ring frequency at the release: output edges before it

# settling run from the preset: the model's lock time from the preset at N = 32 (model bench,
# 0.97 / 1.05 / 0.71 us), the final window and 0.2 us of margin. At fast_cold the transistor
# blocks' integral tail outlasts the model's: 1.25 us read 40 ppm in its final window.
T_SETTLE_US     = {"typ": 1.5, "slow_hot": 1.6, "fast_cold": 1.6}
T_WHOLE_US      = 2.4               # --whole: the transistor lock from the preset
# The settling run's ring is a phase integrator, so its step only samples the transistor
# blocks' 3.2 GHz inputs. 16 points a cycle in place of 25 (60 ns from the preset, typ): vctrl
# within 0.07 mV, output edges a steady 1.3 to 1.8 ps later, in half the time.
SETTLE_POINTS   = 16

# --start runs: vctrl held at N * fref, from up to one ring period away
T_START_US      = 0.8
START_SETTLE_US = 0.4

# step run
STEP_PS         = 20.0
# With no kick at the release the phase holds within a few ps from the first comparisons on,
# so every corner steps at 0.15 us (0.2 and 0.3 us at typ and slow_hot before).
T_PRE_STEP_US   = {"typ": 0.15, "slow_hot": 0.15, "fast_cold": 0.15}
PRE_STEP_US     = 0.1
T_STEP_US       = 0.4
MODEL_LOCK_US   = 5.0
MODEL_SETTLE_US = 1.0

# settling run
WAVE_HARMONICS  = 3
TEN_CYCLES      = 10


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


# ------------------------------------------------------------------------------ one run

def spice(c, folder, name, deck="tr", **params):
    """One run of loop.sp (deck "tr") or loop_settle.sp ("settle") in folder, its .param
    defaults overridden by params (SI units; loop_beh.sp's periods in ps). Returns the path of
    its data, folder/name.dat."""
    lines = [f"* loop bench: {name}, corner {c.name}",
             f'.include "{c.header}"',
             f'.include "{c.netlist}"',
             f'.include "{DECKS[deck]}"']
    lines += [f".param {k} = {v:.9g}" for k, v in dict(ratio=N, **params).items()]
    lines.append(".end")
    dat = os.path.join(folder, "loop.dat")
    if os.path.exists(dat):
        os.remove(dat)
    spicerun.ngspice("loop", folder, name, "\n".join(lines) + "\n")
    if not os.path.exists(dat):
        fail(f"{name}: ngspice wrote no loop.dat")
    mine = os.path.join(folder, f"{name}.dat")
    os.replace(dat, mine)
    return mine


def read(path):
    try:
        return waves.read_named(path, min_rows=10)
    except ValueError as e:
        fail(str(e))


def simulate(c, name, **params):
    return read(spice(c, c.dir, name, **params))


def run_job(c, folder, name, params):
    """Child process: one long run in its own folder; its wall time and its ngspice's peak
    RSS go to folder/run.json."""
    os.makedirs(folder, exist_ok=True)
    t0 = time.time()
    spice(c, folder, name, **params)
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    with open(os.path.join(folder, "run.json"), "w") as fh:
        json.dump({"minutes": (time.time() - t0) / 60, "peak_mb": peak_mb}, fh)


# ------------------------------------------------------------------------------ code, vctrl, timing

def code_bits(code):
    """(band<3:0>, bandh) of a bank code in half steps. Raises ValueError outside 0 to 31."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"bank code {code!r} is not an integer from 0 to {CODES - 1}")
    return int(code) >> 1, int(code) & 1


def hold_name(code, hold_v):
    """The file name of a run with vctrl held at hold_v."""
    return f"code{code}_hold{hold_v * 1e3:.1f}mV"


def ring_frequency(c, code, hold_v=None, t_ns=PICK_NS):
    """The ring's frequency in this bank code and its vctrl (the run's mean), at the preset
    vctrl or with vctrl held at hold_v."""
    name = f"code{code}" if hold_v is None else hold_name(code, hold_v)
    p = dict(code=code, tstop=t_ns * 1e-9, tpre=(t_ns + 10) * 1e-9)
    if hold_v is not None:
        p.update(hold=1, vhold=hold_v)
    w = simulate(c, name, **p)
    edges = waves.crossings(w["time"], w["v(xdut.o1p)"] - w["v(xdut.o1n)"])
    edges = edges[edges > PICK_SETTLE_NS * 1e-9]
    if len(edges) < 6:
        fail(f"the ring did not oscillate in code {code} at vctrl {hold_v or 'preset'}")
    late = w["time"] > PICK_SETTLE_NS * 1e-9
    return (len(edges) - 1) / (edges[-1] - edges[0]), float(w["v(xdut.vctrl)"][late].mean())


def pick_code(run, target):
    """Bisection over the CODES bank codes (the frequency falls as the code rises), then the
    nearer of the two codes that bracket target (Hz); an exact tie keeps the faster code.
    run(code) returns (frequency, preset vctrl). Returns the code and {code: run(code)} for
    every code run."""
    lo, hi, seen = 0, CODES - 1, {}
    while hi - lo > 1:
        mid = (lo + hi) // 2
        seen[mid] = run(mid)
        lo, hi = (mid, hi) if seen[mid][0] > target else (lo, mid)
    for code in (lo, hi):
        if code not in seen:
            seen[code] = run(code)
    return min((lo, hi), key=lambda k: abs(seen[k][0] - target)), seen


def find_hold(c, code, preset):
    """The vctrl that puts the ring within HOLD_HZ of N * fref in this code: secant steps from
    the code's point at the preset vctrl, preset = (frequency, vctrl), and a first step of
    HOLD_KVCO's estimate, HOLD_STEP_V wide at least and at most; at most 7 runs."""
    target = N * FREF
    f0, v0 = preset
    step = min(max(abs(target - f0) / HOLD_KVCO, HOLD_STEP_V[0]), HOLD_STEP_V[1])
    v1 = v0 + (step if target > f0 else -step)
    pts = [(v0, f0), (v1, ring_frequency(c, code, v1, HOLD_NS)[0])]
    while abs(pts[-1][1] - target) > HOLD_HZ:
        if len(pts) >= 7:
            fail(f"vctrl search for {target / 1e9:.2f} GHz in code {code} did not converge: "
                 + ", ".join(f"{v:.4f} V {f / 1e9:.5f} GHz" for v, f in pts))
        (v1, f1), (v2, f2) = pts[-2], pts[-1]
        if f2 == f1:
            fail(f"vctrl search: the ring's frequency does not move with vctrl in code {code}")
        v = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), 0.2), 1.5)
        pts.append((v, ring_frequency(c, code, v, HOLD_NS)[0]))
    print("vctrl search (V, GHz): " + ", ".join(f"{v:.4f} {f / 1e9:.5f}" for v, f in pts))
    return pts[-1][0]


def timing(c, code, hold_v, gm):
    """From one run with preset and vctrl held: the delay from ref to clk_d and divclk's first
    rising edge after PRESET_NS + 3 ns. The divider runs from the ring alone, so its edges are
    the same in every run up to the release."""
    t_ns = PRESET_NS + 16
    w = simulate(c, "timing", code=code, gm=gm, tstop=t_ns * 1e-9, tpre=(t_ns + 10) * 1e-9,
                 hold=1, vhold=hold_v)
    t = w["time"]
    ref = waves.crossings(t, w["v(ref)"], c.dvdd / 2)
    cd = waves.crossings(t, w["v(xdut.clk_d)"], c.dvdd / 2)
    dv = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)
    ref, cd = ref[ref > 5e-9], cd[cd > 5e-9]
    if len(ref) < 2 or len(cd) < 2 or not np.any(dv > (PRESET_NS + 3) * 1e-9):
        fail("timing: ref, clk_d or divclk did not toggle in the run with preset held")
    d_ref = float(np.mean([x - ref[ref < x][-1] for x in cd if np.any(ref < x)]))
    t_div = float(dv[dv > (PRESET_NS + 3) * 1e-9][0])
    print(f"timing: clk_d delay {d_ref * 1e12:.1f} ps, divclk edge {t_div * 1e9:.4f} ns")
    return d_ref, t_div


def place(name, start_ps, d_ref, t_div):
    """Reference delay and release (ns) that put divclk start_ps after clk_d at the first
    comparison after the release."""
    t_cd = t_div - start_ps * 1e-12

    # PULSE delay is the start of ref's rise, d_ref is taken from its midpoint
    ref_s = (t_cd - d_ref - REF_RISE / 2 - 0.5e-9) % (1 / FREF) + 0.5e-9
    release_ns = (min(t_div, t_cd) - 2e-9) * 1e9
    print(f"{name} run: start {start_ps:.1f} ps, ref delay {ref_s * 1e9:.4f} ns, "
          f"release {release_ns:.3f} ns")
    return ref_s * 1e9, release_ns


# ------------------------------------------------------------------------------ the settling run

def ring_waveform(c, code, hold_v):
    """o1p and o1n in the hold run at hold_v as a level and WAVE_HARMONICS harmonics of the
    ring's phase (cycles, 0 at a falling crossing of o1p - o1n): loop_beh.sp's parameters."""
    w = read(os.path.join(c.dir, hold_name(code, hold_v) + ".dat"))
    t = w["time"]
    e = waves.crossings(t, w["v(xdut.o1p)"] - w["v(xdut.o1n)"], rising=False)
    e = e[e > PICK_SETTLE_NS * 1e-9]
    if len(e) < 10:
        fail(f"the hold run at {hold_v:.4f} V holds {len(e)} ring cycles, too few for the waveform")
    inside = (t >= e[0]) & (t < e[-1])
    phase = np.interp(t[inside], e, np.arange(len(e)))
    cols = [np.ones_like(phase)]
    for h in range(1, WAVE_HARMONICS + 1):
        cols += [np.cos(2 * np.pi * h * phase), np.sin(2 * np.pi * h * phase)]
    basis = np.column_stack(cols)
    params, worst = {}, 0.0
    for side in ("p", "n"):
        y = w[f"v(xdut.o1{side})"][inside]
        coef = np.linalg.lstsq(basis, y, rcond=None)[0]
        worst = max(worst, float(np.abs(basis @ coef - y).max()))
        params[f"w{side}0"] = coef[0]
        for h in range(1, WAVE_HARMONICS + 1):
            params[f"w{side}c{h}"], params[f"w{side}s{h}"] = coef[2 * h - 1], coef[2 * h]
    print(f"settle_wave_fit_mv = {worst * 1e3:.2f}")
    return params


def settle_params(ring, dv, code, wave):
    """loop_beh.sp's parameters: the model's ring fit in this bank code, its phase and the
    divider's count 0 at t = 0 (the reference falls wherever it falls), and the fitted
    divider's path delay. The code's period comes from the model's own ladder of the 32 codes
    (model_blocks.codes: pb for bandh low, ph for bandh high)."""
    import model_blocks as mb
    if "pb" not in ring or "ph" not in ring:
        fail("the model's ring fit holds no periods with bandh low and high (pb, ph)")
    ladder, steps = mb.codes(ring), np.asarray(ring["steps"], dtype=float)
    if len(ladder) != CODES:
        fail(f"the model's ring fit holds {len(ladder)} codes, not {CODES}")
    try:
        code_bits(code)
    except ValueError as e:
        fail(str(e))
    v_nfref = mb.vctrl_at(ladder, steps, code, N * FREF)
    if v_nfref is None:
        fail(f"the model's ring does not reach {N * FREF / 1e9:.2f} GHz in code {code}")
    params = dict(pbb=ladder[code] - steps.sum() / 2, th0=0.0, cnt0=0, dpath=dv["dpath"])
    params.update({f"sl{k}": x for k, x in enumerate(steps)})
    params.update(wave)
    print(f"settle_code_period_ps = {ladder[code]:.2f}")
    print(f"settle_nfref_vctrl_v = {v_nfref:.4f}")
    print(f"settle_dpath_ps = {dv['dpath'] * 1e12:.1f}")
    return params


def wait_for(path, proc, what):
    """Wait until path exists, while proc still runs."""
    while not os.path.exists(path):
        if not proc.is_alive():
            fail(f"{what}: its process ended (exit {proc.exitcode}) before writing {path}")
        time.sleep(2)


def gm_code(n, code, table=GM_TABLE):
    """The pulser's gm code for N = n and this bank code from rtl/gm_table.sv (case items
    6'bNNBBBB: gm = 3'dG;). The table is indexed by nsel and band<3:0> = code >> 1, so both
    codes of a coarse band read its entry. Fails when the file or the entry is missing, or
    given twice."""
    if n not in NSEL:
        fail(f"no gm table entry for N = {n} (N is {', '.join(map(str, NSEL))})")
    try:
        band, _ = code_bits(code)
    except ValueError as e:
        fail(str(e))
    if not os.path.exists(table):
        fail(f"no gm table: {table} is missing (model/gm_table.py writes it)")
    key = format(NSEL[n], "02b") + format(band, "04b")
    with open(table) as fh:
        hits = re.findall(r"^\s*6'b%s\s*:\s*gm\s*=\s*3'd([0-7])\s*;" % key, fh.read(), re.M)
    if len(hits) != 1:
        fail(f"{os.path.basename(table)} holds {len(hits)} entries for N = {n}, code {code} "
             f"(band {band}, 6'b{key}), not one")
    return int(hits[0])


def start_value(arg, corner_dz):
    """The start error in ps from --start's argument."""
    t_ps = 1e12 / (N * FREF)
    if arg in ("dz", "-dz"):
        if corner_dz is None:
            fail(f"--start {arg}: the pfd has no dead zone (its pulses are not monotonic)")
        return corner_dz if arg == "dz" else -corner_dz
    table = {"t": t_ps, "-t": -t_ps, "0.7t": 0.7 * t_ps, "-0.7t": -0.7 * t_ps}
    if arg in table:
        return table[arg]
    try:
        return float(arg)
    except ValueError:
        fail(f"--start {arg}: expected dz, -dz, t, -t, 0.7t, -0.7t or a number in ps")


# ------------------------------------------------------------------------------ the step and the model

def step_time(t_after, t0):
    """The first rising edge of the ideal reference at or after t_after (the middle of its
    ramp), its first ramp starting at t0, and the moment to switch to the delayed copy: a
    quarter period before that edge, where both copies are low."""
    k = int(np.ceil((t_after - t0 - REF_RISE / 2) / (1 / FREF) - 1e-9))
    t_s = t0 + REF_RISE / 2 + k / FREF
    return t_s, t_s - REF_RISE / 2 - 0.25 / FREF


def response(edges, t_s, period):
    """(time from t_s, phase error less its mean over the reference cycle before t_s, in ps)
    for the edges in [t_s, t_s + T_STEP_US]; None when either part holds too few edges."""
    err = lockmeas.phase_error(edges, period)
    before = (edges >= t_s - 1 / FREF) & (edges < t_s)
    after = (edges >= t_s) & (edges <= t_s + T_STEP_US * 1e-6)
    if before.sum() < 0.5 * N or after.sum() < 0.5 * T_STEP_US * 1e-6 / period:
        return None
    return edges[after] - t_s, (err[after] - err[before].mean()) * 1e12


def compare_step(t_tr, r_tr, t_model, r_model, step_ps, window, period):
    """RMS difference of two step responses in % of the step. Each response is (time from
    the step in s, phase in ps) at its own edges and must span [0, window] to within one
    period at each end. The model's is interpolated at the transistor loop's times where it
    covers them, and at most two of those may fall outside it. Returns a dict: err_pct, t, tr,
    model (the compared points). Raises ValueError on an empty, unequal, unsorted or non-finite
    input, or on a response that does not span the window."""
    arrays = {}
    for name, x in (("t_tr", t_tr), ("r_tr", r_tr), ("t_model", t_model), ("r_model", r_model)):
        a = np.asarray(x, dtype=float)
        if a.ndim != 1 or len(a) < 3:
            raise ValueError(f"{name} holds {a.size} points, fewer than 3")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name} holds a value that is not finite")
        arrays[name] = a
    for t, r in (("t_tr", "r_tr"), ("t_model", "r_model")):
        if len(arrays[t]) != len(arrays[r]):
            raise ValueError(f"{t} and {r} differ in length")
        if np.any(np.diff(arrays[t]) <= 0):
            raise ValueError(f"{t} does not rise")
    if not (np.isfinite(step_ps) and step_ps != 0 and window > 0 and period > 0):
        raise ValueError(f"step {step_ps} ps, window {window} s, period {period} s")

    for t in ("t_tr", "t_model"):
        a = arrays[t]
        if a[0] > period or a[-1] < window - period:
            raise ValueError(f"{t} spans {a[0] * 1e6:.4f} to {a[-1] * 1e6:.4f} us, not the "
                             f"window 0 to {window * 1e6:.4f} us")

    tt, rt, tm, rm = arrays["t_tr"], arrays["r_tr"], arrays["t_model"], arrays["r_model"]
    both = (tt >= tm[0]) & (tt <= tm[-1])
    if both.sum() < len(tt) - 2:
        raise ValueError(f"the model's response covers {both.sum()} of {len(tt)} points")
    model = np.interp(tt[both], tm, rm)
    err = np.sqrt(np.mean((rt[both] - model) ** 2)) / abs(step_ps) * 100
    return {"err_pct": float(err), "t": tt[both], "tr": rt[both], "model": model}


def pfd_job(folder, pick):
    """Child process: bench/pfd.py's runs of the pfd alone in folder; its figures and its
    ngspice's peak RSS pickled to pick."""
    figures = pfd_bench.measure(folder)
    with open(pick, "wb") as fh:
        pickle.dump((figures, resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024), fh)


def model_job(folder, pick, code, gm, ring_pick):
    """Child process: bench/model.py's block measurement at this corner in folder, two runs at
    a time, then the model's step (model_step); the response and its figures pickled to pick.
    The ring's fit and the divider's delays go to ring_pick as soon as they are made."""
    import model as mdl
    os.environ["SIGNOFF_DIR"] = folder
    t0 = time.time()

    def on_ring(ring, dv):
        with open(ring_pick + ".part", "wb") as fh:
            pickle.dump((ring, dv), fh)
        os.replace(ring_pick + ".part", ring_pick)
    # two at once: the settling run waits for the ring's fit
    blk = mdl.measure(folder, jobs=2, on_ring=on_ring)
    tau, r, figures = model_step(folder, blk, code, gm, MODEL_SETTLE_US * 1e-6)
    figures["minutes"] = (time.time() - t0) / 60
    figures["peak_mb"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    with open(pick, "wb") as fh:
        pickle.dump((tau, r, figures), fh)


def model_step(folder, blk, code, gm, t_after_lock):
    """The model at this corner (blocks blk), N, bank code and gm code as the transistor
    loop's: a lock run of MODEL_LOCK_US for its lock moment, then the same with the step
    t_after_lock after it. Returns (time from the step, response in ps, figures dict). Fails
    (model.fail) when a run fails, the model's gm code or bank code differs, or it is not locked
    before its step."""
    import model as mdl
    mdl.build(folder)
    prm = mdl.fit_params(blk["ring"], blk["smp"], blk["pul"], blk["cp"], blk["dz"], blk["dv"], N)
    prm["th0"] = "%.6g" % (blk["smp"][N]["theta0"] + 0.3)    # bench/model.py's lock runs' start
    # preset register (the five-bit code), nsel, control
    writes = [(10, 2 + mdl.NS.index(N), code), (11, 1, NSEL[N]), (12, 0, 0b111)]
    period = 1 / (N * FREF)

    def run(name, tstop, **extra):
        w, wall = mdl.model_run(folder, name, dict(prm, **extra), writes, tstop)
        t = w["time"]
        got = sum(int(w["v(g%da)" % k][-1] > 0.5) << k for k in range(3))
        if got != gm:
            fail(f"{name}: the model's gm code is {got}, the transistor loop's {gm}")
        if mdl.band_of(w, t[-1]) != code:
            fail(f"{name}: the model ends in code {mdl.band_of(w, t[-1])}, not {code}")
        rel = mdl.falls(t, w["v(prea)"])
        if not len(rel):
            fail(f"{name}: the logic never released preset")
        return w, rel[-1], mdl.edges(w, N), wall

    def judge(e, rel, t_end):
        try:
            return lockmeas.lock(e, period, rel, t_end, SETTLE_US * 1e-6, LOCK_PS, MAX_PPM)
        except ValueError as x:
            fail(f"the model's lock measurement: {x}")

    w, rel, e, wall1 = run("model_steplock", MODEL_LOCK_US * 1e-6)
    lk = judge(e, rel, w["time"][-1])
    if not lk["locked"]:
        fail(f"the model did not lock in {MODEL_LOCK_US} us: {lk['reason']}")
    # the model's sampling instants are k tref (model/tusring_model.sp); its step switches a
    # quarter period before one, where every reference copy is flat. The step comes
    # t_after_lock after the model's lock moment, or, if the model's lock test over the
    # SETTLE_US before that instant fails there (its settling tail is slower than the
    # transistors'), at the first later instant, in steps of 0.1 us, where it passes
    k = int(round((lk["lock_s"] + t_after_lock) * FREF))
    t_last = w["time"][-1] - T_STEP_US * 1e-6
    while not judge(e, rel, k / FREF)["locked"]:
        k += int(round(0.1e-6 * FREF))
        if k / FREF > t_last:
            fail(f"the model's lock test fails before every instant up to {t_last * 1e6:.2f} us")
    t_s = k / FREF
    w, rel, e, wall2 = run("model_step", t_s + T_STEP_US * 1e-6 + 2e-9,
                           tstp="%.9g" % (t_s - 0.25 / FREF), dtref="%.6gp" % STEP_PS)
    lk2 = judge(e, rel, t_s)
    if not lk2["locked"]:
        fail(f"the model is not locked before its step at {t_s * 1e6:.3f} us: {lk2['reason']}")
    r = response(e, t_s, period)
    if r is None:
        fail("the model's step response has too few output edges")
    return r[0], r[1], {"lock_us": (lk["lock_s"] - rel) * 1e6, "step_us": t_s * 1e6,
                        "step_after_lock_us": (t_s - lk["lock_s"]) * 1e6, "run_s": wall1 + wall2}


# ------------------------------------------------------------------------------ measurements

def output_edges(w, release):
    edges = waves.crossings(w["time"], w["v(ckoutp)"] - w["v(ckoutn)"])
    return edges[edges > release]


def lock_figures(c, w, release, t_end, window):
    """The lock rule over a run's last window (s), by bench/lockmeas.py; prints the error at
    the first comparison after the release and writes lock.csv and vctrl.csv."""
    t = w["time"]
    if t[-1] < 0.999 * t_end:
        fail(f"the lock run stopped at {t[-1] * 1e6:.4f} us of {t_end * 1e6:.4f} us")
    cd_all = waves.crossings(t, w["v(xdut.clk_d)"], c.dvdd / 2)
    dv_all = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)
    cd0, dv0 = cd_all[cd_all > release], dv_all[dv_all > release]
    if not len(cd0) or not len(dv0):
        fail("clk_d or divclk did not toggle after the release")
    print(f"start_err_ps = {(dv0[0] - cd0[0]) * 1e12:.1f}")

    edges = output_edges(w, release)
    period = 1.0 / (N * FREF)
    try:
        lk = lockmeas.lock(edges, period, release, t_end, window, LOCK_PS, MAX_PPM)
    except ValueError as e:
        fail(f"lock measurement: {e}")
    err = lockmeas.phase_error(edges, period)
    tail = (edges > t_end - window) & (edges <= t_end)
    err_ps = (err - (err[tail].mean() if tail.any() else 0.0)) * 1e12
    np.savetxt(os.path.join(c.dir, "lock.csv"), np.column_stack([edges * 1e6, err_ps]),
               delimiter=",", header="t_us,phase_error_ps", comments="")
    stride = max(1, len(t) // 4000)
    np.savetxt(os.path.join(c.dir, "vctrl.csv"),
               np.column_stack([t[::stride] * 1e6, w["v(xdut.vctrl)"][::stride]]),
               delimiter=",", header="t_us,vctrl_v", comments="")
    return lk


def inlock_figures(c, w, release, w0, w1, dz):
    """Helper pulses in [w0, w1] and from the release to the run's end, power and the residual
    (clk_d to divclk at the pfd) over [w0, w1], and the dead-zone margin (None without dead
    zones)."""
    t = w["time"]
    up = waves.crossings(t, w["v(xdut.up)"], c.dvdd / 2)
    dn = waves.crossings(t, w["v(xdut.dn)"], c.dvdd / 2)
    win = (t > w0) & (t <= w1)
    p_vdd = -np.trapezoid(w["i(vvdd)"][win], t[win]) / np.ptp(t[win]) * c.vdd
    p_dvdd = -np.trapezoid(w["i(vdvdd)"][win], t[win]) / np.ptp(t[win]) * c.dvdd
    cd_all = waves.crossings(t, w["v(xdut.clk_d)"], c.dvdd / 2)
    dv_all = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)
    cd = cd_all[(cd_all > w0) & (cd_all <= w1)]
    if len(cd) < 5 or len(dv_all) < 5:
        fail("clk_d or divclk did not toggle in the window in lock")
    eps_ps = float(np.mean([dv_all[np.argmin(np.abs(dv_all - x))] - x for x in cd]) * 1e12)
    margin = None if dz is None else min(dz[0] - abs(eps_ps), HALF_PERIOD_PS - dz[1] - abs(eps_ps))
    helper = lockmeas.in_window(up, w1, w1 - w0) + lockmeas.in_window(dn, w1, w1 - w0)
    return {"helper": helper,
            "helper_all": int(np.sum(up > release) + np.sum(dn > release)),
            "p_vdd": p_vdd, "p_dvdd": p_dvdd, "eps_ps": eps_ps, "margin": margin}


def print_inlock(f, dz, prefix="", locked=True):
    """The in-lock figures; those that rows judge go under unlocked_ names when not locked, so
    that the rows read not measured and fail."""
    judged = prefix + ("" if locked else "unlocked_")
    print(f"{judged}helper_pulses = {f['helper']}")
    print(f"{judged}power_mw = {(f['p_vdd'] + f['p_dvdd']) * 1e3:.3f}")
    if f["margin"] is not None:
        print(f"{judged}dz_margin_ps = {f['margin']:.2f}")
    print(f"{prefix}helper_pulses_from_release = {f['helper_all']}")
    print(f"{prefix}power_vdd_mw = {f['p_vdd'] * 1e3:.3f}")
    print(f"{prefix}power_dvdd_mw = {f['p_dvdd'] * 1e3:.3f}")
    print(f"{prefix}residual_ps = {f['eps_ps']:.2f}")
    if dz is not None and not prefix:
        print(f"loop_dz_small_ps = {dz[0]:.2f}")
        print(f"loop_dz_large_ps = {dz[1]:.2f}")


def print_lock(lk, release, t_end, prefix="", judged=True):
    """The lock rule's figures, lock_us from the release; lock_us only when locked and judged
    (else the reason). Returns the prefix the judged figures went under."""
    judged_prefix = prefix + ("" if lk["locked"] else "unlocked_")
    print(f"{prefix}locked = {int(lk['locked'])}")
    if lk["locked"] and judged:
        print(f"{prefix}lock_us = {(lk['lock_s'] - release) * 1e6:.4f}")
    elif not lk["locked"]:
        print(f"loop bench: not locked at {t_end * 1e6:.3f} us: {lk['reason']}")
    if lk["ppm"] is not None:
        print(f"{judged_prefix}freq_err_ppm = {lk['ppm']:.2f}")
        print(f"{prefix}slips = {lk['slips']}")
        print(f"{prefix}locked_spread_ps = {lk['spread_ps']:.2f}")
    return judged_prefix


def acquisition(t, vctrl, edges, release, t_end, window, period):
    """From a run started at the preset: vctrl's travel from the release to lock (its mean over
    the final window less its value at the release, mV) and the ring's frequency error at the
    release (ppm of 1 / period, from a line through the output edges of the ACQ_FIT_NS before
    it). Raises ValueError on too few edges or samples."""
    t, vctrl, edges = (np.asarray(x, dtype=float) for x in (t, vctrl, edges))
    if len(t) != len(vctrl) or len(t) < 3 or not t[0] <= release < t_end <= t[-1] / 0.999:
        raise ValueError("the waveform does not span the release and the run's end")
    before = edges[(edges > release - ACQ_FIT_NS * 1e-9) & (edges <= release)]
    if len(before) < 0.5 * ACQ_FIT_NS * 1e-9 / period:
        raise ValueError(f"{len(before)} output edges in the {ACQ_FIT_NS:g} ns before the release")
    tail = (t > t_end - window) & (t <= t_end)
    if tail.sum() < 3:
        raise ValueError("too few samples in the final window")
    slope = np.polyfit(np.arange(len(before)), before, 1)[0]
    ppm = (period / slope - 1) * 1e6
    travel = (vctrl[tail].mean() - np.interp(release, t, vctrl)) * 1e3
    return float(travel), float(ppm)


def measure_preset_run(c, w, release, t_end, window, judged=True):
    """A lock or settling run started at the preset: the lock rule over its last window and
    the acquisition, printed (lock_us only when judged). Returns the lock dict."""
    lk = lock_figures(c, w, release, t_end, window)
    prefix = print_lock(lk, release, t_end, judged=judged)
    period = 1.0 / (N * FREF)
    try:
        travel, ppm = acquisition(w["time"], w["v(xdut.vctrl)"], output_edges(w, 0.0),
                                  release, t_end, window, period)
    except ValueError as e:
        fail(f"acquisition: {e}")
    print(f"{prefix}acq_travel_mv = {travel:.2f}")
    print(f"{prefix}acq_start_ppm = {ppm:.0f}")
    print(f"vctrl_release_v = {np.interp(release, w['time'], w['v(xdut.vctrl)']):.4f}")
    print(f"vctrl_lock_v = {w['v(xdut.vctrl)'][w['time'] > t_end - window].mean():.4f}")
    return lk


def release_kick(t, v, release, window=5e-9):
    """vctrl's largest excursion from its value at the release over the window after it (V,
    either sign). Raises ValueError on unequal, unsorted or non-finite input, or on a waveform
    that does not span the release and the whole window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time and vctrl hold {t.size} and {v.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("the waveform is not finite or its time does not rise")
    if t[0] > release or t[-1] < release + window:
        raise ValueError(f"the waveform spans {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, not the "
                         f"release at {release * 1e9:.3f} ns and {window * 1e9:g} ns after it")
    inside = (t > release) & (t < release + window)
    seg = np.concatenate([np.interp([release, release + window], t, v), v[inside]])
    return float(np.abs(seg - seg[0]).max())


def ten_cycles(c, w, release, t_s):
    """From the transistor run started in lock: ring cycles (output edges) in each of the
    TEN_CYCLES reference cycles after the step (divclk edge to divclk edge), and the output
    phase error at the last of them less its mean before the step (ps). Returns (counts,
    correction)."""
    t = w["time"]
    edges = output_edges(w, release)
    dv = waves.crossings(t, w["v(divclk)"], c.dvdd / 2)
    dv = dv[dv > t_s][:TEN_CYCLES + 1]
    if len(dv) < TEN_CYCLES + 1:
        fail(f"divclk rose {len(dv)} times after the step, fewer than {TEN_CYCLES + 1}")
    counts = [int(np.sum((edges >= a) & (edges < b))) for a, b in zip(dv[:-1], dv[1:])]
    period = 1.0 / (N * FREF)
    err = lockmeas.phase_error(edges, period)
    before = (edges >= t_s - 1 / FREF) & (edges < t_s)
    last = (edges >= t_s + (TEN_CYCLES - 1) / FREF) & (edges < t_s + TEN_CYCLES / FREF)
    if before.sum() < 0.5 * N or last.sum() < 0.5 * N:
        fail("too few output edges around the step for the ten-cycle correction")
    return counts, float((err[last].mean() - err[before].mean()) * 1e12)


def measure_step(c, w, release, t_s, model):
    """The step run's figures against the model's response (tau, r, figures), printed; writes
    step.csv. A phase error still moving before the step leaves step_err_pct unprinted. Returns
    whether the run was in lock before the step (its phase error within LOCK_PS)."""
    t = w["time"]
    t_end = t_s + T_STEP_US * 1e-6
    if t[-1] < t_end:
        fail(f"the step run stopped at {t[-1] * 1e6:.4f} us of {t_end * 1e6:.4f} us")
    period = 1.0 / (N * FREF)
    edges = output_edges(w, release)
    err = lockmeas.phase_error(edges, period)
    pre = (edges >= t_s - PRE_STEP_US * 1e-6) & (edges < t_s)
    if pre.sum() < 0.5 * PRE_STEP_US * 1e-6 / period:
        fail(f"the step run holds {pre.sum()} output edges in the {PRE_STEP_US} us before the step")
    spread = float(np.ptp(err[pre]) * 1e12)
    up = waves.crossings(t, w["v(xdut.up)"], c.dvdd / 2)
    dn = waves.crossings(t, w["v(xdut.dn)"], c.dvdd / 2)
    print(f"step_at_us = {t_s * 1e6:.4f}")
    print(f"step_pre_spread_ps = {spread:.2f}")
    print(f"helper_pulses_after_step = {int(np.sum(up > t_s) + np.sum(dn > t_s))}")

    tau_m, r_m, mf = model
    print(f"model_lock_us = {mf['lock_us']:.4f}")
    print(f"model_step_after_lock_us = {mf['step_after_lock_us']:.4f}")
    print(f"model_min = {mf['minutes']:.1f}")
    print(f"model_peak_mb = {mf['peak_mb']:.0f}")
    if spread > LOCK_PS:
        print(f"loop bench: step_err_pct not measured: the phase error spans {spread:.1f} ps "
              f"over the {PRE_STEP_US} us before the step (limit {LOCK_PS:g})")
        return False
    r_tr = response(edges, t_s, period)
    if r_tr is None:
        fail("the transistor loop's step response has too few output edges")
    try:
        cmp = compare_step(r_tr[0], r_tr[1], tau_m, r_m, STEP_PS, T_STEP_US * 1e-6, period)
    except ValueError as e:
        fail(f"step comparison: {e}")
    np.savetxt(os.path.join(c.dir, "step.csv"), np.column_stack([cmp["t"] * 1e6, cmp["tr"], cmp["model"]]),
               delimiter=",", header="t_from_step_us,transistor_ps,model_ps", comments="")
    last = cmp["t"] > T_STEP_US * 1e-6 - 1 / FREF
    print(f"step_ps = {STEP_PS:g}")
    print(f"step_tr_ps = {cmp['tr'][last].mean():.2f}")
    print(f"step_model_ps = {cmp['model'][last].mean():.2f}")
    print(f"step_peak_tr_ps = {cmp['tr'].max():.2f}")
    print(f"step_peak_model_ps = {cmp['model'].max():.2f}")
    print(f"step_err_pct = {cmp['err_pct']:.2f}")
    return True


# ------------------------------------------------------------------------------ main

def main():
    global N
    t_bench = time.time()
    ap = argparse.ArgumentParser(description="The tusring loop at one corner.")
    ap.add_argument("--start", help="the whole transistor lock run alone, vctrl held at N * fref "
                    "until the release, from this phase error (see the docstring)")
    ap.add_argument("--whole", action="store_true",
                    help="the whole transistor lock run alone, from the preset")
    ap.add_argument("--n", type=int, choices=sorted(NSEL), default=N,
                    help="the ratio N (default 32, the signoff benches' N)")
    args = ap.parse_args()
    N = args.n
    mode = "start" if args.start is not None else "whole" if args.whole else "two"
    c = Corner()
    print(f"n = {N}")
    print({"two": "loop bench: the settling run from the preset and the transistor run with the step",
           "whole": "loop bench: the whole transistor lock run from the preset",
           "start": "loop bench: the whole transistor lock run from vctrl held at N * fref"}[mode])
    if c.name not in T_SETTLE_US or c.name not in T_PRE_STEP_US:
        fail(f"corner {c.name} has no settling run length or step time "
             f"(T_SETTLE_US and T_PRE_STEP_US name {', '.join(T_SETTLE_US)})")

    # preset code and gm code
    code, seen = pick_code(lambda k: ring_frequency(c, k), N * FREF)
    band, bandh = code_bits(code)
    print("code frequencies at the preset vctrl (GHz): "
          + " ".join(f"{k}:{seen[k][0] / 1e9:.3f}" for k in sorted(seen)))
    print(f"preset_vctrl_v = {seen[code][1]:.4f}")
    print(f"preset_code = {code}")
    print(f"preset_band = {band}")
    print(f"preset_bandh = {bandh}")
    gm = gm_code(N, code)
    print(f"gm_code = {gm}")

    # the model's fit and step, and the pfd's dead zones, in child processes
    # A forked child flushes what it inherited from stdout's buffer, so flush before forking.
    sys.stdout.flush()
    fork = multiprocessing.get_context("fork")
    if mode == "two":
        mdir = os.path.join(c.dir, "model")
        os.makedirs(mdir, exist_ok=True)
        pick = os.path.join(mdir, "step.pickle")
        ring_pick = os.path.join(mdir, "ring.pickle")
        for old in (pick, ring_pick):
            if os.path.exists(old):
                os.remove(old)
        model = fork.Process(target=model_job, args=(mdir, pick, code, gm, ring_pick))
        model.start()
    pfd_dir = os.path.join(c.dir, "pfd")
    pfd_pick = os.path.join(pfd_dir, "pfd.pickle")
    os.makedirs(pfd_dir, exist_ok=True)
    if os.path.exists(pfd_pick):
        os.remove(pfd_pick)
    pfd_proc = fork.Process(target=pfd_job, args=(pfd_dir, pfd_pick))
    pfd_proc.start()

    procs, runs, releases = {}, {}, {}

    def launch(name, params):
        folder = os.path.join(c.dir, name)
        if os.path.exists(os.path.join(folder, "run.json")):
            os.remove(os.path.join(folder, "run.json"))
        print(f"{name}_launch_min = {(time.time() - t_bench) / 60:.1f}")
        sys.stdout.flush()
        procs[name] = fork.Process(target=run_job, args=(c, folder, name, params))
        procs[name].start()

    # the whole transistor lock from the preset: the reference where it falls
    common = dict(code=code, gm=gm)
    if mode == "whole":
        releases["lock"] = PRESET_NS * 1e-9
        launch("lock", dict(common, tpre=releases["lock"], tstop=T_WHOLE_US * 1e-6))

    # the step run, and the --start run, from vctrl held at N * fref
    if mode != "whole":
        hold_v = find_hold(c, code, seen[code])
        print(f"hold_vctrl_v = {hold_v:.4f}")
        d_ref, t_div = timing(c, code, hold_v, gm)
        held = dict(common, hold=1, vhold=hold_v)
    if mode == "start":
        pfd, dz = dead_zones(pfd_proc, pfd_pick)
        start_ps = start_value(args.start, dz[1] if dz else None)
        print(f"start_target_ps = {start_ps:.1f}")
        ref_ns, release_ns = place("lock", start_ps, d_ref, t_div)
        releases["lock"] = release_ns * 1e-9
        launch("lock", dict(held, tref=ref_ns * 1e-9, tpre=release_ns * 1e-9,
                            tstop=T_START_US * 1e-6))
    if mode == "two":
        ref_ns, release_ns = place("step", 0.0, d_ref, t_div)
        releases["step"] = release_ns * 1e-9
        t_s, t_switch = step_time(releases["step"] + T_PRE_STEP_US[c.name] * 1e-6, ref_ns * 1e-9)
        launch("step", dict(held, tref=ref_ns * 1e-9, tpre=releases["step"], tstp=t_switch,
                            dtref=STEP_PS * 1e-12, tstop=t_s + T_STEP_US * 1e-6 + 2e-9))

        # the settling run from the preset, once the model's ring is fitted
        wave = ring_waveform(c, code, hold_v)
        wait_for(ring_pick, model, "the model's block measurement")
        with open(ring_pick, "rb") as fh:
            ring, dv = pickle.load(fh)
        releases["settle"] = PRESET_NS * 1e-9
        print(f"settle_run_us = {T_SETTLE_US[c.name]:g}")
        launch("settle", dict(common, deck="settle", tpre=releases["settle"],
                              tstop=T_SETTLE_US[c.name] * 1e-6,
                              tstep=1 / (N * FREF) / SETTLE_POINTS,
                              **settle_params(ring, dv, code, wave)))

    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    if mode != "start":
        pfd, dz = dead_zones(pfd_proc, pfd_pick)
    peak_mb = max(peak_mb, pfd["peak_mb"])
    for name, p in procs.items():
        p.join()
        done = os.path.join(c.dir, name, "run.json")
        if p.exitcode != 0 or not os.path.exists(done):
            fail(f"the {name} run failed (exit {p.exitcode}; its reason above)")
        with open(done) as fh:
            runs[name] = json.load(fh)
        print(f"{name}_run_min = {runs[name]['minutes']:.1f}")
        peak_mb = max(peak_mb, runs[name]["peak_mb"])

    # figures
    lk = None
    if mode == "whole":
        t_end = T_WHOLE_US * 1e-6
        w = read(os.path.join(c.dir, "lock", "lock.dat"))
        lk = measure_preset_run(c, w, releases["lock"], t_end, SETTLE_US * 1e-6)
        print_inlock(inlock_figures(c, w, releases["lock"], t_end - SETTLE_US * 1e-6, t_end, dz),
                     dz, locked=lk["locked"])
    if mode == "start":
        t_end = T_START_US * 1e-6
        w = read(os.path.join(c.dir, "lock", "lock.dat"))
        lk = lock_figures(c, w, releases["lock"], t_end, START_SETTLE_US * 1e-6)
        print_lock(lk, releases["lock"], t_end)
        print_inlock(inlock_figures(c, w, releases["lock"], t_end - START_SETTLE_US * 1e-6,
                                    t_end, dz), dz, locked=lk["locked"])
    if mode == "two":
        model.join()
        if model.exitcode != 0 or not os.path.exists(pick):
            fail(f"the model's step failed (exit {model.exitcode}; its reason above)")
        with open(pick, "rb") as fh:
            response_model = pickle.load(fh)
        w_step = read(os.path.join(c.dir, "step", "step.dat"))
        in_lock = measure_step(c, w_step, releases["step"], t_s, response_model)
        lk = two_runs(c, w_step, releases["step"], t_s, in_lock,
                      read(os.path.join(c.dir, "settle", "settle.dat")), releases["settle"],
                      T_SETTLE_US[c.name] * 1e-6, SETTLE_US * 1e-6, dz)
    print(f"run_min = {(time.time() - t_bench) / 60:.1f}")
    print(f"loop_peak_mb = {peak_mb:.0f}")
    if mode != "start" and not lk["locked"]:
        fail(f"the {'settling' if mode == 'two' else 'lock'} run from the preset did not lock: "
             f"{lk['reason']}")


def dead_zones(proc, pick):
    """The pfd's dead zones (small, large) in ps from pfd_job, or None when its pulses are not
    monotonic in the phase error; with the pfd's figures (and its peak RSS, peak_mb)."""
    proc.join()
    if proc.exitcode != 0 or not os.path.exists(pick):
        fail(f"the pfd's dead-zone runs failed (exit {proc.exitcode}; the reason above)")
    with open(pick, "rb") as fh:
        pfd, peak_mb = pickle.load(fh)
    pfd["peak_mb"] = peak_mb
    if not pfd["dz_monotonic"]:
        print("loop bench: the pfd's pulses are not monotonic in the phase error (%s): it has no "
              "dead zone, and dz_margin_ps is not measured" % pfd["dz_reason"], file=sys.stderr)
        return pfd, None
    return pfd, (min(pfd["dz_up_ps"], pfd["dz_dn_ps"]), max(pfd["dz_up_ps"], pfd["dz_dn_ps"]))


def two_runs(c, w_step, release_step, t_s, in_lock, w_settle, release, t_end, window, dz):
    """The figures of the two runs that stand in for the whole transistor lock: the transistor
    run started in lock (its ten reference cycles after the step, and its helper pulses, power
    and residual in lock) and the settling run from the preset (the lock rule and the
    acquisition). lock_us is printed only when the settling run locks and the ten cycles show
    N ring cycles each and a correction of the step's sign. Returns the settling run's lock
    dict."""
    counts, correction = ten_cycles(c, w_step, release_step, t_s)
    ten_ok = all(k == N for k in counts) and correction * STEP_PS > 0
    print(f"ten_count_min = {min(counts)}")
    print(f"ten_count_max = {max(counts)}")
    print(f"ten_correction_ps = {correction:.2f}")
    print(f"ten_ok = {int(ten_ok)}")
    if not ten_ok:
        print(f"loop bench: the ten reference cycles after the step read counts {counts} "
              f"(N = {N}) and a correction of {correction:.2f} ps for a {STEP_PS:g} ps step")
    f = inlock_figures(c, w_step, release_step, t_s - PRE_STEP_US * 1e-6, t_s, dz)
    f["helper"] = f["helper_all"]
    print_inlock(f, dz, locked=in_lock)
    try:
        kick = release_kick(w_step["time"], w_step["v(xdut.vctrl)"], release_step)
    except ValueError as e:
        fail(f"release kick: {e}")
    print(f"release_kick_mv = {kick * 1e3:.3f}")

    lk = measure_preset_run(c, w_settle, release, t_end, window, judged=ten_ok)
    print_inlock(inlock_figures(c, w_settle, release, t_end - window, t_end, None), None,
                 prefix="settle_")
    return lk


if __name__ == "__main__":
    main()
