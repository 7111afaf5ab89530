# ---------------------------------------------------------------------------
# test_search.py  Central-half test of the model bench's band search
# ---------------------------------------------------------------------------
import model_meas

LOW = 3.0e9                 # band at the lowest vctrl
HIGH = 3.4e9                # band at the highest vctrl


def verdict(target, low=LOW, high=HIGH):
    return model_meas.central_half(target, low, high)


def refused(*args):
    try:
        model_meas.central_half(*args)
    except ValueError:
        return True
    return False


# ---------------------------------------------------------------- known answers

def test_middle_of_band_is_central():
    position, central = verdict(3.2e9)
    assert abs(position - 0.5) < 1e-12 and central, "3.2 GHz in 3.0 to 3.4 GHz: %r" % ((position, central),)


def test_known_positions():
    for target, expected, inside in ((3.0e9, 0.0, False), (3.05e9, 0.125, False), (3.15e9, 0.375, True),
                                     (3.3e9, 0.75, True), (3.35e9, 0.875, False), (3.4e9, 1.0, False),
                                     (2.9e9, -0.25, False), (3.6e9, 1.5, False)):
        position, central = verdict(target)
        assert abs(position - expected) < 1e-12 and central == inside, (
            "%.3g GHz: position %.4f, central %s; expected %.4f, %s" % (target / 1e9, position, central,
                                                                       expected, inside))


def test_quarter_points_are_central():
    for target, expected in ((3.1e9, 0.25), (3.3e9, 0.75)):
        position, central = verdict(target)
        assert position == expected and central, "%.2f GHz at %r: %s" % (target / 1e9, position, central)


def test_just_outside_quarter_points_misses():
    for target in (3.1e9 - 1.0, 3.3e9 + 1.0):
        position, central = verdict(target)
        assert not central, "%.9f GHz, position %.9f, read as central" % (target / 1e9, position)


def test_falling_band_either_order():
    for target in (3.05e9, 3.1e9, 3.2e9, 3.3e9, 3.35e9):
        rising = verdict(target, LOW, HIGH)
        falling = verdict(target, HIGH, LOW)
        assert abs(rising[0] + falling[0] - 1) < 1e-12 and rising[1] == falling[1], (
            "%.3g GHz: rising band %r, falling band %r" % (target / 1e9, rising, falling))


def test_scaled_band_moves_the_verdict():
    position, central = verdict(3.2e9, LOW * 1.05, HIGH * 1.05)
    assert abs(position - 0.05 / 0.42) < 1e-9 and not central, "band 5 %% up: %r" % ((position, central),)


# ---------------------------------------------------------------- garbled input

def test_zero_span_raises():
    assert refused(3.2e9, 3.2e9, 3.2e9), "a band of no span accepted"


def test_missing_or_not_finite_raises():
    for args in ((None, LOW, HIGH), (3.2e9, None, HIGH), (3.2e9, LOW, float("nan")),
                 (float("inf"), LOW, HIGH), ("3.2 GHz", LOW, HIGH)):
        assert refused(*args), "accepted %r" % (args,)


# ---------------------------------------------------------------- the ladder in half steps

import numpy as np  # noqa: E402

import model_blocks as mb  # noqa: E402

STEPS = np.zeros(25)
STEPS[4:12] = 4.0           # the varactor: 32 ps of period off between 0.5 and 0.9 V


def ladder():
    ring = {"pb": 290.0 + 13.0 * np.arange(16)}
    ring["ph"] = ring["pb"] + 6.0
    return ring, mb.codes(ring)


def test_codes_interleave_the_half_bit():
    ring, pc = ladder()
    assert len(pc) == 32, "%d codes" % len(pc)
    for c in range(32):
        expected = ring["pb"][c // 2] + (6.0 if c % 2 else 0.0)
        assert pc[c] == expected, "code %d: %r, expected %r" % (c, pc[c], expected)
    assert np.all(np.diff(pc) > 0), "the codes' periods do not rise with the code"


def test_crossover_is_equally_far_from_both_centres():
    _, pc = ladder()
    for code in (0, 7, 30):
        ft = 0.5 * (mb.centre(pc, STEPS, code) + mb.centre(pc, STEPS, code + 1))
        scale = mb.crossover(pc, STEPS, code, ft)
        pos = [model_meas.central_half(ft, mb.freq(pc, STEPS, c, 0.3, scale),
                                       mb.freq(pc, STEPS, c, 1.5, scale))[0] for c in (code, code + 1)]
        assert abs(pos[0] + pos[1] - 1) < 1e-9, "code %d: positions %r" % (code, pos)
        assert pos[0] < 0.5 < pos[1], "code %d: the target is not between the centres: %r" % (code, pos)


def test_crossover_between_the_centres():
    # the crossover factor lies between the factors that put the target on either code's centre
    _, pc = ladder()
    ft = 3.2e9
    for code in (2, 15):
        scale = mb.crossover(pc, STEPS, code, ft)
        on = [ft / mb.centre(pc, STEPS, c) for c in (code, code + 1)]
        assert on[0] < scale < on[1], "code %d: factor %.6f, centres at %r" % (code, scale, on)


def test_window_reaches_the_last_code():
    _, pc = ladder()
    ends = mb.window(pc, STEPS, 31)
    assert len(ends) == 2 and ends[0][0] < ends[1][0], ends
    inner = mb.window(pc, STEPS, 30)
    step = 0.5 * (mb.centre(pc, STEPS, 29) / mb.centre(pc, STEPS, 30)
                  + mb.centre(pc, STEPS, 30) / mb.centre(pc, STEPS, 31))
    assert abs(inner[1][0] / inner[0][0] - step) < 1e-9, (inner, step)
