# ==========================================================================================
# test_ring.py  Ring bench fit, prediction and node phases
# ==========================================================================================
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "bench")
sys.path.insert(0, BENCH)
import ring  # noqa: E402

# ---- Synthetic stages ----
F = np.logspace(6, 11, 201)   # 1 MHz to 100 GHz, 40 points a decade as the bench's sweep


def inverting(a0, poles, f=F):
    """|H| and phase (deg, continuous) of -a0 / prod(1 + j f / p)."""
    h = -a0 * np.ones(len(f), dtype=complex)
    for p in poles:
        h = h / (1 + 1j * f / p)
    return np.abs(h), np.degrees(np.unwrap(np.angle(h)))


def close(name, got, want, rel):
    if not abs(got - want) <= rel * abs(want):
        raise AssertionError("%s: %.6g, expected %.6g within %.2g %%" % (name, got, want, rel * 100))


def raises(name, call, *args):
    try:
        call(*args)
    except ValueError:
        return
    raise AssertionError("%s: no ValueError" % name)


# ==========================================================================================
# Stage fit and prediction
# ==========================================================================================
def test_one_pole_gain_bandwidth():
    mag, _ = inverting(2.9, [1.3e9])
    a0, f3db = ring.stage_gain_bandwidth(F, mag)
    close("A0", a0, 2.9, 1e-3)
    close("f3dB", f3db, 1.3e9, 5e-3)


def test_one_pole_ring_frequency():
    mag, phase = inverting(2.9, [1.3e9])
    stage = ring.predict(F, mag, phase)
    close("f_pred", stage["f_pred"], np.sqrt(3) * 1.3e9, 5e-3)
    close("f_onepole", stage["f_onepole"], np.sqrt(3) * 1.3e9, 5e-3)
    close("gain at f_pred", stage["gain_at_pred"], 2.9 / 2, 5e-3)
    close("startup", stage["startup"], (2.9 / 2) ** 3, 5e-3)


def test_two_pole_ring_frequency():
    # atan(f/p1) + atan(f/p2) = 60 deg: sqrt(3) f^2 / (p1 p2) + f (1/p1 + 1/p2) - sqrt(3) = 0
    p1, p2 = 1.5e9, 6e9
    a, b, c = np.sqrt(3) / (p1 * p2), 1 / p1 + 1 / p2, -np.sqrt(3)
    want = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    mag, phase = inverting(3.0, [p1, p2])
    stage = ring.predict(F, mag, phase)
    close("f_pred, two poles", stage["f_pred"], want, 5e-3)
    if not stage["f_pred"] < stage["f_onepole"]:
        raise AssertionError("a second pole must put the ring below sqrt(3) f3dB (%.4g, %.4g)"
                             % (stage["f_pred"], stage["f_onepole"]))


def test_ring_frequency_other_stage_counts():
    mag, phase = inverting(2.0, [1e9])
    close("five stages", ring.ring_frequency(F, phase, 5), np.tan(np.radians(36)) * 1e9, 5e-3)
    raises("even stage count", ring.ring_frequency, F, phase, 4)


def test_phase_wrapped_or_continuous():
    _, phase = inverting(2.9, [1e9, 2e9, 4e9])
    want = ring.ring_frequency(F, phase)
    wrapped = (phase + 180) % 360 - 180
    wrapped[0] = phase[0] - 360
    close("wrapped phase", ring.ring_frequency(F, wrapped), want, 1e-9)
    close("phase + 360", ring.ring_frequency(F, phase + 360), want, 1e-9)


def test_leading_stage_rejected():
    mag, phase = inverting(2.9, [1.3e9])
    raises("a stage whose phase leads", ring.ring_frequency, F, -phase)


def test_bad_sweeps_rejected():
    mag, phase = inverting(2.9, [1.3e9])
    raises("columns of two lengths", ring.stage_gain_bandwidth, F, mag[:-1])
    raises("falling frequency", ring.stage_gain_bandwidth, F[::-1], mag)
    raises("zero frequency", ring.stage_gain_bandwidth, np.r_[0.0, F[1:]], mag)
    bad = mag.copy()
    bad[50] = np.nan
    raises("NaN in the magnitude", ring.stage_gain_bandwidth, F, bad)
    raises("zero magnitude", ring.stage_gain_bandwidth, F, np.r_[mag[:-1], 0.0])
    raises("no 3 dB point", ring.stage_gain_bandwidth, F, np.full(len(F), 2.9))
    raises("too short", ring.stage_gain_bandwidth, F[:2], mag[:2])
    raises("phase of another length", ring.ring_frequency, F, phase[:-1])
    raises("gain outside the sweep", ring.stage_gain_at, F, mag, 2e11)


def test_error_pct():
    close("error above", ring.error_pct(2.2e9, 2.0e9), 10.0, 1e-9)
    close("error below", ring.error_pct(1.8e9, 2.0e9), 10.0, 1e-9)
    close("error of the transient's", ring.error_pct(2.0e9, 2.2e9), 100 * 0.2 / 2.2, 1e-9)
    raises("zero frequency", ring.error_pct, 0.0, 2e9)
    raises("NaN frequency", ring.error_pct, 2e9, float("nan"))


# ==========================================================================================
# Node phases
# ==========================================================================================
FRING = 2.5e9
T = np.arange(0, 20e-9, 1e-12)


def pairs(lags_deg, amp=0.25, offsets=(0, 0, 0)):
    """Three sines at FRING, pair k+1 lagging pair k by lags_deg[k]."""
    at = np.cumsum([0.0] + list(lags_deg[:2]))
    w = 2 * np.pi * FRING
    return [amp * np.sin(w * T - np.radians(a)) + o for a, o in zip(at, offsets)]


def check_phases(got, want):
    for k, (g, w) in enumerate(zip(got, want)):
        if not abs(g - w) < 0.2:
            raise AssertionError("phase %d: %.3f deg, expected %.3f" % (k + 1, g, w))


def test_balanced_ring():
    f, phases, amp = ring.ring_transient(T, pairs((240, 240)))
    close("f_tran", f, FRING, 1e-4)
    close("amplitude", amp, 0.25, 5e-3)
    check_phases(phases, [120, 120, 120])


def test_unequal_phases_both_orders():
    check_phases(ring.ring_transient(T, pairs((100, 130)))[1], [100, 130, 130])
    check_phases(ring.ring_transient(T, pairs((130, 100)))[1], [130, 100, 130])


def test_offset_cancels_between_edges():
    # 0.05 V on pair 2 moves its rising crossings 11.5 deg late and its falling ones early
    f, phases, _ = ring.ring_transient(T, pairs((240, 240), offsets=(0, 0.05, 0)))
    check_phases(phases, [120, 120, 120])


def test_fold_phase():
    for lag, want in ((240, 120), (120, 120), (-120, 120), (370, 10), (190, 170), (0, 0)):
        close("fold %g" % lag, ring.fold_phase(lag) + 1, want + 1, 1e-9)


def test_bad_transients_rejected():
    raises("no oscillation", ring.ring_transient, T, [np.zeros(len(T))] * 3)
    w = 2 * np.pi * FRING * (1 + 0.02 * T / T[-1])
    chirp = [0.25 * np.sin(w * T - np.radians(a)) for a in (0, 240, 480)]
    raises("not settled", ring.ring_transient, T, chirp)
    raises("pair of another length", ring.ring_transient, T, [x[:-1] for x in pairs((240, 240))])
    bad = pairs((240, 240))
    bad[1][500] = np.nan
    raises("NaN in a pair", ring.ring_transient, T, bad)


# ==========================================================================================
# Import
# ==========================================================================================
def test_import_runs_nothing():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-c", "import ring, tuning; print(tuning.BENCH)"],
                       cwd=BENCH, env=env, capture_output=True, text=True)
    if r.returncode != 0 or r.stdout.strip() != "tuning" or r.stderr.strip():
        raise AssertionError("importing bench/ring.py did something: exit %d, %r, %r"
                             % (r.returncode, r.stdout, r.stderr))
