# ---------------------------------------------------------------------------
# test_drift.py  Drift held, ring drift and margins of the model bench
# ---------------------------------------------------------------------------
import numpy as np

import model_meas

START = 2.7e-6              # the ramp's start (s)
RAMP = 5e-6                 # and its length
PCT = 5.0                   # its extent (%)


def refused(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


# ---------------------------------------------------------------- drift held

def test_loss_midway():
    d = model_meas.drift_at_loss(START + 0.4 * RAMP, START, RAMP, PCT)
    assert abs(d - 2.0) < 1e-12, "lock lost 40 % into a 5 % ramp: %r" % d


def test_held_through_the_ramp():
    d = model_meas.drift_at_loss(None, START, RAMP, PCT)
    assert d == PCT, "never lost: %r, not the ramp's extent" % d


def test_loss_outside_the_ramp_is_clamped():
    assert model_meas.drift_at_loss(START - 1e-7, START, RAMP, PCT) == 0.0, "lost before the ramp"
    late = model_meas.drift_at_loss(START + 2 * RAMP, START, RAMP, PCT)
    assert late == PCT, "lost after the ramp: %r" % late


def test_garbled_ramp_refused():
    assert refused(model_meas.drift_at_loss, "x", START, RAMP, PCT), "a loss time that is text"
    assert refused(model_meas.drift_at_loss, START + RAMP, START, 0.0, PCT), "a ramp of no length"
    assert refused(model_meas.drift_at_loss, START + RAMP, None, RAMP, PCT), "no start"


# ---------------------------------------------------------------- ring frequency

STOP = 14e-9                # the ring run's length
WINDOW = 4e-9               # its frequency's window
SETTLED = 5e-4


def sine(f, f_end=None, step=5e-12):
    """A sine from f to f_end (linear in time) over STOP, sampled every step."""
    t = np.arange(0, STOP + step / 2, step)
    f_end = f if f_end is None else f_end
    return t, np.sin(2 * np.pi * (f * t + (f_end - f) * t * t / (2 * STOP)) + 0.3)


def test_frequency_known():
    for f in (2.4e9, 3.2e9):
        got = model_meas.settled_frequency(*sine(f), STOP, WINDOW, SETTLED)
        assert abs(got / f - 1) < 1e-6, "a %.1f GHz sine read %.6f GHz" % (f / 1e9, got / 1e9)


def frequency_refused(t, v, window=WINDOW):
    return refused(model_meas.settled_frequency, t, v, STOP, window, SETTLED)


def test_frequency_still_moving_refused():
    assert frequency_refused(*sine(2.4e9, 2.4e9 * 1.01)), "a sine still moving 1 % over the run"


def test_frequency_short_or_garbled_refused():
    t, v = sine(2.4e9)
    assert frequency_refused(t, v, 1e-9), "a window of 2.4 periods"
    assert frequency_refused(t, v[:-1]), "one sample short"
    v = v.copy()
    v[100] = np.nan
    assert frequency_refused(t, v), "a sample of nan"
    assert frequency_refused(t, np.zeros(len(t))), "no crossing"


# ---------------------------------------------------------------- ring drift

def test_ring_faster_hot():
    d = model_meas.ring_drift_pct(3.16e9, 3.24e9, 3.2e9)
    assert abs(d - 2.5) < 1e-9, "3.16 GHz cold, 3.24 GHz hot, 3.2 GHz target: %r" % d


def test_ring_slower_hot():
    d = model_meas.ring_drift_pct(2.46e9, 2.34e9, 2.4e9)
    assert abs(d + 5.0) < 1e-9, "2.46 GHz cold, 2.34 GHz hot, 2.4 GHz target: %r" % d


def test_ring_drift_garbled_refused():
    assert refused(model_meas.ring_drift_pct, None, 3.2e9, 3.2e9), "no cold frequency"
    assert refused(model_meas.ring_drift_pct, 3.2e9, "nan", 3.2e9), "a hot frequency of nan"
    assert refused(model_meas.ring_drift_pct, 3.2e9, 3.2e9, 0.0), "a target of zero"
    assert refused(model_meas.ring_drift_pct, -3.2e9, 3.2e9, 3.2e9), "a frequency below zero"


# ---------------------------------------------------------------- worst over N

def test_least_either_order():
    for by_n in ({24: 2.41, 28: 3.10, 32: 3.85}, {32: 3.85, 28: 3.10, 24: 2.41},
                 {28: 3.10, 24: 2.41, 32: 3.85}):
        assert model_meas.least(by_n) == (24, 2.41), "%r: %r" % (by_n, model_meas.least(by_n))
    for by_n in ({24: 4.0, 32: -0.5}, {32: -0.5, 24: 4.0}):
        assert model_meas.least(by_n) == (32, -0.5), "%r: %r" % (by_n, model_meas.least(by_n))


def test_least_missing_or_garbled_refused():
    assert refused(model_meas.least, {}), "no values"
    assert refused(model_meas.least, {24: None, 32: 3.0}), "a value that is missing"
    assert refused(model_meas.least, {24: "3,1", 32: 3.0}), "a value that is text"


# ---------------------------------------------------------------- margin

def test_margin_either_sign():
    held = [5.0, 3.2, 4.1, 5.0]
    for drift in (1.5, -1.5):
        m = model_meas.drift_margin(held, drift)
        assert abs(m - 1.7) < 1e-12, "held %r, ring drift %+.1f %%: %r" % (held, drift, m)


def test_margin_negative():
    m = model_meas.drift_margin([2.4, 3.0], -3.1)
    assert abs(m + 0.7) < 1e-12, "held 2.4 and 3.0 %%, ring drift -3.1 %%: %r" % m


def test_margin_least_run_either_order():
    for held in ([2.0, 4.0], [4.0, 2.0]):
        m = model_meas.drift_margin(held, 1.0)
        assert abs(m - 1.0) < 1e-12, "held %r, ring drift 1 %%: %r" % (held, m)


def test_margin_missing_or_garbled_refused():
    assert refused(model_meas.drift_margin, [], 1.0), "no run held"
    assert refused(model_meas.drift_margin, [3.0, None], 1.0), "a run not measured"
    assert refused(model_meas.drift_margin, [3.0, 4.0], None), "no ring drift"
