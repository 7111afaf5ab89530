# ------------------------------------------------------------------------------------------
# test_bias.py  Supply pushing of the bias bench
# ------------------------------------------------------------------------------------------
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import bias  # noqa: E402

VOLTS = [1.78, 1.80, 1.82]


def close(name, got, want, tol=1e-9):
    if not abs(got - want) <= tol:
        raise AssertionError("%s: %r, expected %r" % (name, got, want))


def raises(name, volts, amps):
    try:
        bias.push_pct_per_v(volts, amps)
    except ValueError:
        return
    raise AssertionError("%s: no ValueError" % name)


# ---------------------------------------------------------------- known answers

def test_flat_current():
    close("flat", bias.push_pct_per_v(VOLTS, [900e-6] * 3), 0.0)


def test_rising_current():
    # 1 % over 40 mV: 25 % per volt
    close("rising", bias.push_pct_per_v(VOLTS, [995e-6, 1000e-6, 1005e-6]), 25.0)


def test_falling_current():
    close("falling", bias.push_pct_per_v(VOLTS, [1005e-6, 1000e-6, 995e-6]), -25.0)


def test_relative_to_nominal_point():
    # the span divided by the middle current, not by either end
    close("nominal", bias.push_pct_per_v([1.69, 1.71, 1.73], [790e-6, 800e-6, 816e-6]),
          100.0 * 26e-6 / 0.04 / 800e-6)


def test_unequal_steps_use_the_whole_span():
    close("span", bias.push_pct_per_v([1.70, 1.71, 1.74], [0.99, 1.0, 1.03]),
          100.0 * 0.04 / 0.04 / 1.0)


# ---------------------------------------------------------------- garbled input

def test_two_points_refused():
    raises("two points", VOLTS[:2], [1.0, 1.0])


def test_four_points_refused():
    raises("four points", VOLTS + [1.84], [1.0] * 4)


def test_falling_supply_refused():
    raises("falling supply", VOLTS[::-1], [1.0, 1.0, 1.0])


def test_repeated_supply_refused():
    raises("repeated supply", [1.80, 1.80, 1.82], [1.0, 1.0, 1.0])


def test_not_finite_refused():
    raises("nan current", VOLTS, [1.0, math.nan, 1.0])
    raises("inf supply", [1.78, math.inf, 1.82], [1.0, 1.0, 1.0])


def test_no_current_refused():
    raises("zero current", VOLTS, [0.0, 0.0, 0.0])
