# ---------------------------------------------------------------------------
# test_jitter.py  Jitter integral of the noise budget
# ---------------------------------------------------------------------------
import numpy as np

import noise

F0 = 3.2e9
GRID = np.logspace(4, 8, 801)          # the budget's own grid, 10 kHz to 100 MHz
ERRORS = (ValueError, ArithmeticError, KeyError, TypeError)


def jitter(l, f=GRID, f0=F0):
    with np.errstate(all="ignore"):
        return noise.jitter_ps(l, f, f0)


def raises(l, f, f0=F0):
    """True when the integral refuses the input; otherwise the figure it gave."""
    try:
        value = jitter(l, f, f0)
    except ERRORS:
        return True
    return value


# ---------------------------------------------------------------- known answers

def test_flat_noise():
    level = 1e-13                                      # -130 dBc/Hz
    expected = np.sqrt(2 * level * (GRID[-1] - GRID[0])) / (2 * np.pi * F0) * 1e12
    got = jitter(np.full_like(GRID, level))
    assert abs(got / expected - 1) < 1e-9, "flat -130 dBc/Hz: %.6g ps, expected %.6g ps" % (got, expected)


def test_one_over_f_squared_noise():
    a = 10.0                                           # -110 dBc/Hz at 1 MHz
    expected = np.sqrt(2 * a * (1 / GRID[0] - 1 / GRID[-1])) / (2 * np.pi * F0) * 1e12
    got = jitter(a / GRID ** 2)
    assert abs(got / expected - 1) < 1e-3, "1/f^2 from -110 dBc/Hz at 1 MHz: %.6g ps, expected %.6g ps" % (
        got, expected)


def test_twice_the_noise_shows():
    l = 10.0 / GRID ** 2 + 1e-14
    ratio = jitter(2 * l) / jitter(l)
    assert abs(ratio - np.sqrt(2)) < 1e-9, "twice the noise gives %.6f times the jitter, not sqrt 2" % ratio


def test_carrier_scales_jitter():
    l = 10.0 / GRID ** 2
    ratio = jitter(l, f0=2 * F0) / jitter(l)
    assert abs(ratio - 0.5) < 1e-9, "twice the carrier gives %.6f times the jitter, not 0.5" % ratio


def test_band_limits_the_integral():
    level = 1e-13
    inner = (GRID >= 1e5) & (GRID <= 1e7)
    got = jitter(np.full(inner.sum(), level), GRID[inner])
    expected = np.sqrt(2 * level * (GRID[inner][-1] - GRID[inner][0])) / (2 * np.pi * F0) * 1e12
    assert abs(got / expected - 1) < 1e-9, "flat noise from 100 kHz to 10 MHz: %.6g ps, expected %.6g ps" % (
        got, expected)


# ---------------------------------------------------------------- garbled input

def test_mismatched_lengths_raise():
    got = raises(np.full(800, 1e-13), GRID)
    assert got is True, "801 frequencies with 800 noise values gave %r ps" % got


def test_descending_frequencies_raise():
    got = raises(np.full_like(GRID, 1e-13), GRID[::-1])
    assert got is True, "frequencies in falling order gave %r ps" % got


def test_unsorted_frequencies_raise():
    f = GRID.copy()
    f[400], f[401] = f[401], f[400]
    got = raises(np.full_like(GRID, 1e-13), f)
    assert got is True, "two frequencies out of order gave %r ps" % got


def test_nan_frequency_raises():
    f = GRID.copy()
    f[300] = np.nan
    got = raises(np.full_like(GRID, 1e-13), f)
    assert got is True, "a NaN frequency gave %r ps" % got


def test_nan_noise_raises():
    l = np.full_like(GRID, 1e-13)
    l[300] = np.nan
    got = raises(l, GRID)
    assert got is True, "a NaN noise value gave %r ps" % got


def test_negative_noise_raises():
    l = np.full_like(GRID, 1e-13)
    l[300:320] = -1e-12
    got = raises(l, GRID)
    assert got is True, "negative noise values gave %r ps" % got


def test_empty_input_raises():
    got = raises(np.array([]), np.array([]))
    assert got is True, "no frequencies gave %r ps" % got


def test_carrier_not_positive_raises():
    for f0 in (0.0, -F0):
        got = raises(np.full_like(GRID, 1e-13), GRID, f0)
        assert got is True, "a carrier of %g Hz gave %r ps" % (f0, got)


# ---------------------------------------------------------------- the varactor ladders

def ladder_meas(level=4e-24, z=1.3e5, slope=-1.2e14):
    """Three ladders with a flat current noise level (A^2/Hz) seen through z on their taps."""
    fq = np.logspace(3, 9, 61)
    return {"ladder_freq": fq.tolist(), "ladder_sv": (np.full_like(fq, level) * z ** 2).tolist(),
            "ladder_z": z, "dfdi_ladder": slope}


def test_ladder_known_answer():
    level, slope = 4e-24, -1.2e14
    l, s_f = noise.ladder_free(ladder_meas(level, slope=slope), GRID)
    expected = slope ** 2 / 3 * level
    assert np.allclose(s_f, expected, rtol=1e-9), "ladder frequency noise %.6g, expected %.6g Hz^2/Hz" % (
        s_f[0], expected)
    assert np.allclose(l, expected / GRID ** 2 / 2, rtol=1e-9), "ladder L(f) is not S_f / f^2 / 2"


def test_ladders_add_in_power():
    # three independent ladders: a third of the noise the same slope gives from one shared source
    l = noise.ladder_free(ladder_meas(), GRID)[0]
    shared = (1.2e14) ** 2 * 4e-24 / GRID ** 2 / 2
    assert np.allclose(l / shared, 1 / 3, rtol=1e-9), "three ladders give %.4f of a shared source's noise" % (
        (l / shared)[0])


def test_ladder_sweep_short_of_band_raises():
    m = ladder_meas()
    m["ladder_freq"] = np.logspace(5, 9, 41).tolist()
    m["ladder_sv"] = m["ladder_sv"][:41]
    try:
        noise.ladder_free(m, GRID)
    except ValueError:
        return
    raise AssertionError("a ladder sweep from 100 kHz gave a figure for the band from 10 kHz")
