# ---------------------------------------------------------------------------
# model_meas.py  Band search and monitor figures of the model bench
# ---------------------------------------------------------------------------
import math

import numpy as np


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
