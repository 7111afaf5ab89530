# ---------------------------------------------------------------------------
# test_loop_lin.py  Loop bandwidth and peaking against a second-order loop
# ---------------------------------------------------------------------------
import math

import numpy as np

import loop_lin

FREF = 100e6
SLOPE = 0.5                 # V a cycle
QV = 1e-13                  # C/V
KV = 1e9                    # Hz/V
ERRORS = (ValueError, ArithmeticError, KeyError, TypeError)


# ---------------------------------------------------------------- reference loop

def second_order(fn, zeta, c2_share=1e-3, td=0.0):
    """Parameters whose continuous-time closed loop is (2 zeta wn s + wn^2) /
    (s^2 + 2 zeta wn s + wn^2): wn^2 = Kd / C1, 2 zeta wn = Kd R1, Kd = S Qv fref Kv."""
    wn = 2 * math.pi * fn
    kd = SLOPE * QV * FREF * KV
    c1 = kd / wn ** 2
    return loop_lin.params(SLOPE, QV, KV, 2 * zeta * wn / kd, c1, c1 * c2_share, td, FREF)


def bandwidth_hz(fn, zeta):
    a = 1 + 2 * zeta ** 2
    return fn * math.sqrt(a + math.sqrt(a * a + 1))


def peaking_db(zeta):
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    return 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))


def refused(p):
    """True when bandwidth and peaking both refuse p; otherwise what they gave."""
    got = []
    for measure in (loop_lin.bandwidth, loop_lin.peaking):
        try:
            with np.errstate(all="ignore"):
                got.append(measure(p))
        except ERRORS:
            continue
    return True if not got else got


# ---------------------------------------------------------------- known answers

def test_bandwidth_of_second_order_loops():
    for zeta in (0.5, 0.707, 1.0, 2.0):
        got, expected = loop_lin.bandwidth(second_order(100e3, zeta)), bandwidth_hz(100e3, zeta)
        assert got is not None and abs(got / expected - 1) < 0.02, (
            "zeta %.3f, fn 100 kHz: bandwidth %s Hz, expected %.5g Hz" % (zeta, got, expected))


def test_peaking_of_second_order_loops():
    for zeta in (0.5, 0.707, 1.0, 2.0):
        got, expected = loop_lin.peaking(second_order(100e3, zeta)), peaking_db(zeta)
        assert abs(got - expected) < 0.05, "zeta %.3f: peaking %.4f dB, expected %.4f dB" % (
            zeta, got, expected)


def test_unity_at_low_frequency():
    h = abs(loop_lin.closed_loop(second_order(100e3, 0.707), np.array([10.0]))[0])
    assert abs(h - 1) < 1e-4, "|H| at 10 Hz is %.6f, not 1" % h


def test_scaled_parameters_give_the_same_loop():
    p = second_order(100e3, 0.707)
    q = dict(p, kv=2 * p["kv"], c1=2 * p["c1"], c2=2 * p["c2"], r1=p["r1"] / 2)
    r = dict(p, slope_v=4 * p["slope_v"], qv=p["qv"] / 4)
    for other, what in ((q, "Kv, C1, C2 doubled, R1 halved"), (r, "slope x4, Qv / 4")):
        assert abs(loop_lin.bandwidth(other) / loop_lin.bandwidth(p) - 1) < 1e-9, "bandwidth moved: %s" % what
        assert abs(loop_lin.peaking(other) - loop_lin.peaking(p)) < 1e-9, "peaking moved: %s" % what


def test_gain_raises_bandwidth_both_orders():
    low, high = second_order(100e3, 0.707), second_order(100e3, 0.707)
    high["qv"] *= 2
    b_low, b_high = loop_lin.bandwidth(low), loop_lin.bandwidth(high)
    assert b_high > 1.4 * b_low, "twice the charge: bandwidth %.4g Hz against %.4g Hz" % (b_high, b_low)
    low["qv"] *= 2
    high["qv"] /= 2
    assert loop_lin.bandwidth(low) > 1.4 * loop_lin.bandwidth(high), "swapped: the lower charge gave the wider loop"


def test_damping_lowers_peaking():
    light, heavy = second_order(100e3, 0.5), second_order(100e3, 2.0)
    assert loop_lin.peaking(light) > loop_lin.peaking(heavy) + 2.0, (
        "zeta 0.5 peaks %.3f dB, zeta 2 %.3f dB" % (loop_lin.peaking(light), loop_lin.peaking(heavy)))


def test_delay_raises_peaking():
    # half a cycle of delay takes about 3.6 degrees of margin at 2 MHz, near 0.07 dB of peaking
    p = second_order(1e6, 0.707)
    late = second_order(1e6, 0.707, td=0.5 / FREF)
    assert loop_lin.peaking(late) > loop_lin.peaking(p) + 0.02, (
        "half a cycle of delay: %.3f dB against %.3f dB" % (loop_lin.peaking(late), loop_lin.peaking(p)))


def test_swapped_sign_is_unstable():
    p = second_order(100e3, 0.707)
    assert loop_lin.stable(p), "the reference loop reads unstable"
    assert not loop_lin.stable(dict(p, slope_v=-p["slope_v"])), "a loop of the wrong sign reads stable"


def test_small_filter_pole_reads_stable():
    p = second_order(1e6, 0.5, c2_share=1e-4)
    bw, expected = loop_lin.bandwidth(p), bandwidth_hz(1e6, 0.5)
    assert abs(bw / expected - 1) < 0.05, "bandwidth %.4g Hz, expected %.4g Hz" % (bw, expected)
    assert loop_lin.stable(p), ("a loop of 1 MHz natural frequency and zeta 0.5 (C2 = C1 / 10^4) "
                                "reads unstable, with bandwidth %.4g Hz as the closed form's" % bw)


# ---------------------------------------------------------------- garbled input

def test_text_parameter_raises():
    try:
        loop_lin.params("half", QV, KV, 100.0, 1e-9, 1e-12, 0.0)
    except ERRORS:
        return
    raise AssertionError("a slope given as text was taken")


def test_missing_parameter_raises():
    p = second_order(100e3, 0.707)
    del p["c2"]
    got = refused(p)
    assert got is True, "parameters without c2 gave %r" % (got,)


def test_nan_parameter_raises():
    got = refused(dict(second_order(100e3, 0.707), slope_v=float("nan")))
    assert got is True, "a NaN slope gave bandwidth and peaking %r" % (got,)


def test_negative_capacitance_raises():
    p = second_order(100e3, 0.707)
    got = refused(dict(p, c1=-p["c1"]))
    assert got is True, "a negative C1 gave bandwidth and peaking %r" % (got,)


def test_zero_reference_raises():
    got = refused(dict(second_order(100e3, 0.707), fref=0.0))
    assert got is True, "fref 0 gave bandwidth and peaking %r" % (got,)
