# ---------------------------------------------------------------------------
# model_meas.py  Band search, monitor and drift figures of the model bench
# ---------------------------------------------------------------------------
import math

import numpy as np

import waves


def _number(name, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s %r is not a number" % (name, value))
    if not math.isfinite(x):
        raise ValueError("%s is %r" % (name, x))
    return x


def _times(name, values):
    if values is None:
        raise ValueError("%s missing" % name)
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("%s are not numbers" % name)
    if x.ndim != 1:
        raise ValueError("%s are not one list of times" % name)
    if not np.all(np.isfinite(x)):
        raise ValueError("%s hold a value that is not finite" % name)
    return x


# ---------------------------------------------------------------- band search

def central_half(f_target, f_low, f_high):
    """Where f_target lies along a band's span, from its frequency at the lowest vctrl (f_low,
    0) to that at the highest (f_high, 1), and whether that is within the middle half."""
    target = _number("target frequency", f_target)
    low = _number("band's frequency at the lowest vctrl", f_low)
    high = _number("band's frequency at the highest vctrl", f_high)
    if high == low:
        raise ValueError("the band spans no frequency (%.6g Hz at both ends)" % low)

    position = (target - low) / (high - low)
    return position, 0.25 <= position <= 0.75


# ---------------------------------------------------------------- monitor

def flag_time(flag_rises, t_error):
    """The flag pin's first rise after the error less the error's start (s, None without one),
    and the rises up to the error's start (false flags)."""
    rises = _times("flag rises", flag_rises)
    start = _number("error start", t_error)

    after = rises[rises > start]
    flag = float(after.min() - start) if len(after) else None
    return flag, int(np.sum(rises <= start))


# ---------------------------------------------------------------- drift

def drift_at_loss(t_loss, t_start, ramp_s, ramp_pct):
    """The drift (%) the ramp had reached when lock was lost at t_loss, the ramp running
    ramp_pct over ramp_s from t_start; ramp_pct when lock was never lost (t_loss None)."""
    start = _number("drift start", t_start)
    ramp = _number("ramp time", ramp_s)
    pct = _number("ramp extent", ramp_pct)
    if ramp <= 0 or pct <= 0:
        raise ValueError("ramp of %.6g %% over %.6g s" % (pct, ramp))
    if t_loss is None:
        return pct
    loss = _number("loss of lock", t_loss)
    return min(max((loss - start) / ramp, 0.0), 1.0) * pct


def settled_frequency(t, wave, t_end, window, settled):
    """The frequency (Hz) of wave's rising zero crossings whose periods' midpoints lie in the
    last `window` s before t_end. Fails unless each half of the window holds 3 periods or more
    and the halves' mean periods agree within the share `settled`."""
    t = _times("times", t)
    wave = _times("samples", wave)
    end = _number("end of the run", t_end)
    win = _number("window", window)
    if len(t) != len(wave) or len(t) < 2:
        raise ValueError("%d times for %d samples" % (len(t), len(wave)))
    if win <= 0:
        raise ValueError("window of %.6g s" % win)
    edges = waves.crossings(t, wave)
    mid = (edges[1:] + edges[:-1]) / 2
    period = np.diff(edges)
    start = end - win
    split = start + win / 2
    halves = [period[(mid >= a) & (mid < b)] for a, b in ((start, split), (split, end))]
    if min(len(x) for x in halves) < 3:
        raise ValueError("%d and %d periods in the two halves of the last %.3g s, fewer than 3"
                         % (len(halves[0]), len(halves[1]), win))
    first, last = (float(x.mean()) for x in halves)
    if abs(last - first) > _number("settling share", settled) * last:
        raise ValueError("not settled: %.4g s then %.4g s" % (first, last))
    return 1 / float(np.concatenate(halves).mean())


def ring_drift_pct(f_cold, f_hot, f_target):
    """The ring's frequency change from the cold end to the hot end (%), as a share of
    f_target: positive when the ring runs faster hot."""
    cold = _number("frequency at the cold end", f_cold)
    hot = _number("frequency at the hot end", f_hot)
    target = _number("target frequency", f_target)
    if min(cold, hot, target) <= 0:
        raise ValueError("frequencies must be above zero: %.6g, %.6g, %.6g Hz"
                         % (cold, hot, target))
    return (hot - cold) / target * 100


def least(by_n):
    """(key, value) of the least value of a dict; fails on an empty dict or a value that is
    not a number."""
    if not by_n:
        raise ValueError("no values")
    values = {k: _number("value for %s" % (k,), v) for k, v in by_n.items()}
    key = min(sorted(values), key=lambda k: values[k])
    return key, values[key]


def drift_margin(held, drift_pct):
    """The least drift held over an N's runs (%, both ways) less the size of the ring's own
    drift over the temperature range: the loop can lock at either end of the range and be
    carried to the other, so either sign must be held."""
    if held is None or not len(held):
        raise ValueError("no drift held")
    runs = [_number("drift held", h) for h in held]
    return min(runs) - abs(_number("ring drift", drift_pct))
