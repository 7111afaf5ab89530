# ------------------------------------------------------------------------------------------
# test_step.py  step comparison of the loop bench
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import loop  # noqa: E402

PERIOD = 1 / 3.2e9
WINDOW = 0.4e-6
STEP   = 20.0


def edges(shift=0.0):
    return np.arange(int(WINDOW / PERIOD) + 1) * PERIOD + shift


def settle(t):
    return STEP * (1 - np.exp(-t / 40e-9) * np.cos(2 * np.pi * 5e6 * t))


def compare(t_tr, r_tr, t_model, r_model, step=STEP):
    return loop.compare_step(t_tr, r_tr, t_model, r_model, step, WINDOW, PERIOD)


def close(name, got, want, tol):
    if not abs(got - want) <= tol:
        raise AssertionError(f"{name}: {got:.4f}, expected {want:.4f} +- {tol}")


def raises(name, *args):
    try:
        compare(*args)
    except ValueError:
        return
    raise AssertionError(f"{name}: no ValueError")


# ---- known answers -----------------------------------------------------------------------

def test_equal_responses():
    t = edges()
    close("equal", compare(t, settle(t), t, settle(t))["err_pct"], 0.0, 1e-9)


def test_constant_offset():
    t = edges()
    close("offset 3 ps", compare(t, settle(t), t, settle(t) + 3.0)["err_pct"], 15.0, 1e-6)


def test_sine_difference():
    t = edges()
    wobble = 4.0 * np.sin(2 * np.pi * t / (WINDOW / 8))
    close("sine 4 ps", compare(t, settle(t), t, settle(t) + wobble)["err_pct"],
          100 * 4.0 / math.sqrt(2) / STEP, 0.05)


def test_twice_the_response():
    t = edges()
    r = settle(t)
    want = 100 * np.sqrt(np.mean(r ** 2)) / STEP
    close("factor 2", compare(t, r, t, 2 * r)["err_pct"], want, 1e-6)


def test_swapped_sign():
    t = edges()
    r = settle(t)
    want = 200 * np.sqrt(np.mean(r ** 2)) / STEP
    close("sign", compare(t, r, t, -r)["err_pct"], want, 1e-6)
    close("negative step", compare(t, -r, t, -r - 3.0, step=-STEP)["err_pct"], 15.0, 1e-6)


def test_interpolated_model():
    t = edges()
    tm = edges(0.3 * PERIOD)[:-1]
    ramp = lambda x: 1.0 + 2e7 * x
    got = compare(t, ramp(t), tm, ramp(tm) + 2.0)
    close("interpolated", got["err_pct"], 10.0, 1e-6)
    if len(got["t"]) != len(t) - 2:
        raise AssertionError(f"interpolated: {len(got['t'])} points compared, expected {len(t) - 2}")


# ---- bad input ---------------------------------------------------------------------------

def test_empty_input():
    t = edges()
    raises("empty transistor response", [], [], t, settle(t))
    raises("empty model response", t, settle(t), [], [])


def test_not_finite():
    t = edges()
    r = settle(t)
    r[100] = np.nan
    raises("NaN in the transistor response", t, r, t, settle(t))
    raises("NaN in the model response", t, settle(t), t, r)
    raises("infinite step", t, settle(t), t, settle(t), math.inf)
    raises("zero step", t, settle(t), t, settle(t), 0.0)


def test_garbled_input():
    t = edges()
    raises("unequal lengths", t, settle(t)[:-1], t, settle(t))
    raises("times out of order", t[::-1], settle(t), t, settle(t))


def test_short_span():
    t = edges()
    half = t[t < WINDOW / 2]
    late = t[t > 0.1e-6]
    raises("transistor response ends early", half, settle(half), t, settle(t))
    raises("model response ends early", t, settle(t), half, settle(half))
    raises("model response starts late", t, settle(t), late, settle(late))
