# ------------------------------------------------------------------------------------------
# test_settle.py  settling run and ten-cycle readout of the loop bench
# ------------------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import loop  # noqa: E402
import model_blocks as mb  # noqa: E402

N      = 32
FREF   = 100e6
PERIOD = 1 / (N * FREF)
T_STEP = 0.2e-6
TAU    = 30e-9


class Corner:
    def __init__(self, folder="."):
        self.dir = folder
        self.vdd, self.dvdd = 1.8, 1.2


def close(name, got, want, tol):
    if not abs(got - want) <= tol:
        raise AssertionError(f"{name}: {got:.6g}, expected {want:.6g} +- {tol}")


def fails(name, fun, *args):
    err = io.StringIO()
    try:
        with contextlib.redirect_stderr(err):
            fun(*args)
    except SystemExit as e:
        if e.code:
            return
    raise AssertionError(f"{name}: the bench did not fail")


# ---- ten reference cycles ----------------------------------------------------------------

def ten_run(step_ps=20.0, divide=N, drop=None):
    """Output and divclk around a step at T_STEP: the output's phase follows step_ps with
    time constant TAU; divclk rises every `divide` output cycles, half a cycle off them."""
    t = np.arange(0.05e-6, 0.32e-6, PERIOD / 20)
    late = np.where(t > T_STEP, step_ps * 1e-12 * (1 - np.exp(-(t - T_STEP) / TAU)), 0.0)
    out = np.sin(2 * np.pi * (t - late) / PERIOD)
    div = ((t / PERIOD + 0.5) % divide) < divide / 2
    if drop is not None:
        div[(t > drop) & (t < drop + divide * PERIOD)] = False
    return {"time": t, "v(ckoutp)": out / 2, "v(ckoutn)": -out / 2, "v(divclk)": 1.2 * div}


def ten(w, release=0.06e-6, t_s=T_STEP):
    loop.N = N
    return loop.ten_cycles(Corner(), w, release, t_s)


def test_ten_cycles_count_and_correction():
    counts, corr = ten(ten_run())
    if counts != [N] * loop.TEN_CYCLES:
        raise AssertionError(f"counts {counts}, expected {N} each")
    close("correction", corr, 20.0 * (1 - np.exp(-9.5 / FREF / TAU)), 0.3)


def test_ten_cycles_sign_and_size():
    _, corr = ten(ten_run(step_ps=-20.0))
    close("negative step", corr, -20.0 * (1 - np.exp(-9.5 / FREF / TAU)), 0.3)
    _, corr = ten(ten_run(step_ps=40.0))
    close("twice the step", corr, 40.0 * (1 - np.exp(-9.5 / FREF / TAU)), 0.6)


def test_ten_cycles_wrong_count():
    counts, _ = ten(ten_run(divide=31))
    if min(counts) != 31 or max(counts) != 31:
        raise AssertionError(f"divide by 31 read {counts}")


def test_ten_cycles_missing_divclk():
    fails("divclk stops after the step", ten, ten_run(), 0.06e-6, 0.3e-6)
    fails("no output before the step", ten, ten_run(), 0.06e-6, 0.0505e-6)


# ---- the node waveform ---------------------------------------------------------------------

# o1p - o1n falls through zero at phase 0, as the fit's phase reference puts it
COEF = {"wp0": 1.55, "wpc1": 0.0, "wps1": -0.126, "wpc2": -0.002, "wps2": 0.0,
        "wpc3": 0.0, "wps3": 0.0006,
        "wn0": 1.55, "wnc1": 0.0, "wns1": 0.125, "wnc2": -0.002, "wns2": 0.0,
        "wnc3": 0.0, "wns3": -0.0007}


def series(side, phase, coef=COEF):
    y = coef[f"w{side}0"] + np.zeros_like(phase)
    for h in (1, 2, 3):
        y += coef[f"w{side}c{h}"] * np.cos(2 * np.pi * h * phase)
        y += coef[f"w{side}s{h}"] * np.sin(2 * np.pi * h * phase)
    return y


def hold_file(folder, t_end=15e-9, offset=0.13):
    t = np.arange(0, t_end, PERIOD / 50)
    phase = t / PERIOD + offset
    path = os.path.join(folder, "code3_hold467.8mV.dat")
    with open(path, "w") as fh:
        fh.write(" time v(xdut.o1p) v(xdut.o1n)\n")
        for row in zip(t, series("p", phase), series("n", phase)):
            fh.write(" ".join("%.12e" % x for x in row) + "\n")


def waveform(folder):
    with contextlib.redirect_stdout(io.StringIO()):
        return loop.ring_waveform(Corner(folder), 3, 0.4678)


def test_waveform_known_series():
    with tempfile.TemporaryDirectory() as d:
        hold_file(d)
        got = waveform(d)
    for k, want in COEF.items():
        close(k, got[k], want, 2e-4)


def test_waveform_phase_reference():
    with tempfile.TemporaryDirectory() as d:
        hold_file(d)
        got = waveform(d)
    x = np.linspace(-0.01, 0.01, 3)
    diff = series("p", x, got) - series("n", x, got)
    if not (diff[0] > 0 > diff[2] and abs(diff[1]) < 2e-3):
        raise AssertionError(f"o1p - o1n around phase 0 reads {diff}, not a falling crossing")


def test_waveform_too_short():
    with tempfile.TemporaryDirectory() as d:
        hold_file(d, t_end=5e-9)
        fails("a hold run of 5 ns", waveform, d)
    with tempfile.TemporaryDirectory() as d:
        fails("no hold run", waveform, d)


# ---- the behavioural ring and divider's parameters -----------------------------------------

def fitted_ring():
    pb = 290 + 13 * np.arange(16)
    steps = np.zeros(25)
    steps[2:8] = [4, 6, 8, 8, 6, 4]
    return {"pb": pb, "ph": pb + 6.0 + 0.1 * np.arange(16), "steps": steps}


def params(dpath=402.5e-12, code=8, ring=None):
    """settle_params' parameters and what it printed."""
    loop.N = N
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        p = loop.settle_params(ring or fitted_ring(), {"dpath": dpath}, code, {})
    return p, out.getvalue()


def deck_period(p, v):
    """loop_beh.sp's period (ps) at vctrl v."""
    sl = np.array([p[f"sl{k}"] for k in range(25)])
    return p["pbb"] - np.sum(sl * np.tanh((v - (0.3 + 0.05 * np.arange(25))) / 0.05)) / 2


def test_deck_period_is_the_fit():
    ring = fitted_ring()
    for code, base in ((8, ring["pb"][4]), (9, ring["ph"][4]), (5, ring["ph"][2]),
                       (6, ring["pb"][3])):
        p, _ = params(code=code)
        for v in (0.3, 0.42, 0.55, 0.9):
            close(f"code {code}, period at {v} V", deck_period(p, v),
                  base + float(mb.pv(v, ring["steps"])), 1e-9)


def test_code_period_printed():
    ring = fitted_ring()
    for code, want in ((9, ring["ph"][4]), (8, ring["pb"][4])):
        _, text = params(code=code)
        line = [x for x in text.splitlines() if x.startswith("settle_code_period_ps = ")]
        if len(line) != 1:
            raise AssertionError(f"settle_code_period_ps printed {len(line)} times")
        close(f"code {code}'s printed period", float(line[0].split("=")[1]), want, 0.005)


def test_fit_without_half_step():
    ring = fitted_ring()
    del ring["ph"]
    fails("a ring fit without ph", params, 4e-10, 8, ring)
    for code in (-1, 32, 8.0):
        fails(f"code {code!r}", params, 4e-10, code)


def test_n_fref_point_printed():
    p, text = params()
    line = [x for x in text.splitlines() if x.startswith("settle_nfref_vctrl_v = ")]
    if len(line) != 1:
        raise AssertionError(f"settle_nfref_vctrl_v printed {len(line)} times")
    v = float(line[0].split("=")[1])
    close("frequency at the printed point", 1e12 / deck_period(p, v), N * FREF, 5e5)


def test_free_start_and_path_delay():
    for dpath in (402.5e-12, 0.9e-9):
        p, _ = params(dpath)
        if p["th0"] != 0 or p["cnt0"] != 0 or p["dpath"] != dpath or "vhold" in p:
            raise AssertionError(f"th0 {p['th0']}, cnt0 {p['cnt0']}, dpath {p['dpath']}, "
                                 f"hold {p.get('vhold')}: the settling run must start free")


def test_code_without_target():
    loop.N = N
    ring = fitted_ring()
    ring["pb"] = ring["pb"] + 200
    with contextlib.redirect_stdout(io.StringIO()):
        fails("no code at N fref", loop.settle_params, ring, {"dpath": 4e-10}, 8, {})


# ---- the acquisition from the preset -------------------------------------------------------

RELEASE = 20e-9
T_END   = 1.5e-6
WINDOW  = 0.3e-6


def preset_run(ppm=-15000.0, v_release=0.47, v_lock=0.53, tau=0.05e-6):
    """Output edges at (1 + ppm) N fref up to the release; vctrl steady before it and moving
    to v_lock with time constant tau after it."""
    t = np.arange(0.0, T_END, 1e-9)
    vctrl = np.where(t < RELEASE, v_release,
                     v_lock + (v_release - v_lock) * np.exp(-(t - RELEASE) / tau))
    edges = np.arange(2e-9, RELEASE + 1e-12, PERIOD / (1 + ppm * 1e-6))
    return t, vctrl, edges


def acq(*args):
    loop.N = N
    return loop.acquisition(*args, RELEASE, T_END, WINDOW, PERIOD)


def test_acquisition_known_answer():
    for ppm, v0, v1 in ((-15000.0, 0.47, 0.53), (8000.0, 0.60, 0.52)):
        travel, got = acq(*preset_run(ppm, v0, v1))
        close("start ppm", got, ppm, 1.0)
        close("travel", travel, (v1 - v0) * 1e3, 0.01)


def test_acquisition_missing_input():
    t, v, e = preset_run()
    for name, args in (("no edges before the release", (t, v, e[e < 5e-9])),
                       ("a run that stops early", (t[t < 1e-6], v[t < 1e-6], e)),
                       ("unequal lengths", (t, v[:-5], e))):
        try:
            acq(*args)
        except ValueError:
            continue
        raise AssertionError(f"{name}: acquisition did not raise")
