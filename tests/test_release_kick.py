# ------------------------------------------------------------------------------------------
# test_release_kick.py  vctrl's kick at the loop's release
# ------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import loop  # noqa: E402

RELEASE = 30e-9
STEP    = 12.5e-12


def vctrl(kick, t_kick=1.2e-9, tau=10e-9, t_end=RELEASE + 10e-9):
    """0.45 V with a kick at t_kick after the release that decays with tau."""
    t = np.arange(0, t_end + STEP / 2, STEP)
    after = t - RELEASE - t_kick
    return t, 0.45 + np.where(after >= 0, kick * np.exp(-np.clip(after, 0, None) / tau), 0.0)


def close(name, got, want, tol):
    if not abs(got - want) <= tol:
        raise AssertionError(f"{name}: {got * 1e3:.4f} mV, expected {want * 1e3:.4f} mV")


def raises(name, *args):
    try:
        loop.release_kick(*args)
    except ValueError:
        return
    raise AssertionError(f"{name}: no ValueError")


# ---- known answers -----------------------------------------------------------------------

def test_flat():
    t, v = vctrl(0.0)
    close("flat", loop.release_kick(t, v, RELEASE), 0.0, 1e-12)


def test_drop():
    t, v = vctrl(-5e-3)
    close("5 mV drop", loop.release_kick(t, v, RELEASE), 5e-3, 1e-9)


def test_wrong_sign_step():
    t, v = vctrl(+3e-3)
    close("3 mV rise", loop.release_kick(t, v, RELEASE), 3e-3, 1e-9)


def test_offset_before_release():
    t, v = vctrl(-2e-3)
    v = v + np.where(t < RELEASE, 0.1, 0.0)
    close("level before the release", loop.release_kick(t, v, RELEASE + STEP / 2), 2e-3, 1e-9)


def test_kick_after_window():
    t, v = vctrl(-4e-3, t_kick=6e-9)
    close("kick after the window", loop.release_kick(t, v, RELEASE), 0.0, 1e-12)


def test_kick_between_samples():
    t = np.array([0.0, RELEASE, RELEASE + 1e-9, RELEASE + 7e-9])
    v = np.array([0.45, 0.45, 0.447, 0.45])
    close("sampled kick", loop.release_kick(t, v, RELEASE), 3e-3, 1e-12)


# ---- waveforms that must raise -------------------------------------------------------------

def test_too_short():
    t, v = vctrl(-1e-3, t_end=RELEASE + 3e-9)
    raises("ends 3 ns after the release", t, v, RELEASE)


def test_starts_late():
    t, v = vctrl(-1e-3)
    keep = t > RELEASE + 1e-9
    raises("starts after the release", t[keep], v[keep], RELEASE)


def test_empty():
    raises("empty", [], [], RELEASE)


def test_unequal():
    t, v = vctrl(-1e-3)
    raises("unequal lengths", t, v[:-1], RELEASE)


def test_not_finite():
    t, v = vctrl(-1e-3)
    v[len(v) // 2] = np.nan
    raises("NaN in vctrl", t, v, RELEASE)


def test_unsorted():
    t, v = vctrl(-1e-3)
    t[[10, 11]] = t[[11, 10]]
    raises("time not rising", t, v, RELEASE)
