# ---------------------------------------------------------------------------
# test_divider.py  Divider bench's miscount measurement on synthetic outputs
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

import divider

F_IN = 1.1 * divider.F_TOP_GHZ["typ"] * 1e9
DVDD = 1.2
EDGE = 20e-12                     # full width of a linear output edge
POINTS = 50                       # samples an input cycle, as the bench's transients
BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")


# ---------------------------------------------------------------- synthetic outputs

def window(n, f=F_IN):
    """The bench's own counting window for ratio n."""
    t0 = (n + divider.SETTLE_EXTRA) / f
    return t0, t0 + 3 * n / f


def wave(rises, falls, t_stop, f=F_IN, runts=()):
    """Output at DVDD levels: linear edges centred on the given times, runts as triangles
    (centre, height as a fraction of DVDD, signed)."""
    t = np.arange(0.0, t_stop, 1.0 / f / POINTS)
    ramp = lambda x: np.clip(x / EDGE + 0.5, 0.0, 1.0)
    v = np.zeros_like(t)
    for r in rises:
        v += ramp(t - r)
    for x in falls:
        v -= ramp(t - x)
    for centre, height in runts:
        v += height * np.clip(1 - np.abs(t - centre) / (2 * EDGE), 0.0, None)
    return t, DVDD * v


def train(n, shifts=None, skip=(), period=None, f=F_IN, runts=(), pulses=(), tail=0.3e-9):
    """A divide-by-n output whose k-th rising edge in the window lies (k + 1/4) output periods
    after the window's start, k from -1. shifts moves edges by whole input cycles
    ({k: (rise, fall)}), skip drops pulses, pulses adds (rise, fall) in input cycles after the
    window's start; the waveform ends tail after the window."""
    t0, t1 = window(n, f)
    p = n if period is None else period
    rises, falls = [], []
    for k in range(-1, 3 * n // p + 2):
        if k in skip:
            continue
        rise, fall = (shifts or {}).get(k, (0, 0))
        rises.append(t0 + ((k + 0.25) * p + rise) / f)
        falls.append(t0 + ((k + 0.75) * p + fall) / f)
    rises += [t0 + r / f for r, _ in pulses]
    falls += [t0 + x / f for _, x in pulses]
    t, v = wave(rises, falls, t1 + tail, f, runts)
    return t, v, t0, t1


def count(t, v, t0, t1, n, f=F_IN):
    miss, periods = divider.miscounts(t, v, t0, t1, f, n, DVDD)
    return miss, list(periods)


def raises(*args):
    try:
        divider.miscounts(*args)
    except ValueError:
        return True
    return False


# ---------------------------------------------------------------- known answers

def test_clean_ratios_count_nothing():
    for n in (24, 28, 32):
        miss, periods = count(*train(n), n)
        assert (miss, periods) == (0, [n, n]), "N = %d: %d, periods %s" % (n, miss, periods)


def test_half_ratio_counts_every_period():
    miss, periods = count(*train(24, period=12), 24)
    assert periods == [12] * 5, "periods %s" % periods
    assert miss == 60, "divide by 12 counted as 24: %d, expected 5 x 12 = 60" % miss


def test_double_ratio_counts_period_and_shortfall():
    miss, periods = count(*train(32, period=64), 32)
    assert periods == [64], "periods %s" % periods
    assert miss == 64, "divide by 64 counted as 32: %d, expected 32 + one missing period 32" % miss


def test_missed_input_edge_counts_one():
    for n in (24, 28, 32):
        miss, periods = count(*train(n, shifts={1: (1, 1), 2: (1, 1)}), n)
        assert (miss, periods) == (1, [n + 1, n]), "N = %d: %d, periods %s" % (n, miss, periods)


def test_extra_input_edge_counts_one():
    for n in (24, 28, 32):
        miss, periods = count(*train(n, shifts={1: (-1, -1), 2: (-1, -1)}), n)
        assert (miss, periods) == (1, [n - 1, n]), "N = %d: %d, periods %s" % (n, miss, periods)


def test_counts_rising_edges_only():
    late_fall = count(*train(28, shifts={1: (0, 3)}), 28)
    late_rise = count(*train(28, shifts={1: (1, 0)}), 28)
    early_rise = count(*train(28, shifts={1: (-1, 0)}), 28)
    assert late_fall == (0, [28, 28]), "a late falling edge counted: %s" % (late_fall,)
    assert late_rise == (2, [29, 27]), "a late rising edge: %s, expected (2, [29, 27])" % (late_rise,)
    assert early_rise == (2, [27, 29]), "an early rising edge: %s, expected (2, [27, 29])" % (early_rise,)


def test_missing_output_pulse_counts_ratio_twice():
    for n in (28, 32):
        miss, periods = count(*train(n, skip=(1,)), n)
        assert (miss, periods) == (2 * n, [2 * n]), "N = %d: %d, periods %s" % (n, miss, periods)


def test_extra_output_pulse_counts_ratio():
    first = 0.25 * 28
    miss, periods = count(*train(28, pulses=[(first + 18, first + 22)]), 28)
    assert (miss, periods) == (28, [18, 10, 28]), "%d, periods %s" % (miss, periods)


def test_stopped_output_counts_two_periods():
    for n in (24, 28, 32):
        t0, t1 = window(n)
        t = np.arange(0.0, t1 + 0.3e-9, 1.0 / F_IN / POINTS)
        for level in (0.0, DVDD):
            miss, periods = count(t, np.full_like(t, level), t0, t1, n)
            assert miss == 2 * n, ("N = %d, output stuck at %.1f V: %d, expected two missing "
                                   "periods of %d" % (n, level, miss, n))


def test_runt_high_counts_one():
    t0, _ = window(28)
    centre = t0 + (1.25 * 28 - 7) / F_IN          # in the low phase
    miss, periods = count(*train(28, runts=[(centre, 0.35)]), 28)
    assert periods == [28, 28], "periods %s" % periods
    assert miss == 1, "a runt to 35 %% of dvdd counted %d, expected 1" % miss


def test_runt_low_counts_one():
    t0, _ = window(28)
    centre = t0 + (1.25 * 28 + 7) / F_IN          # in the high phase
    miss, periods = count(*train(28, runts=[(centre, -0.35)]), 28)
    assert periods == [28, 28], "periods %s" % periods
    assert miss == 1, "a dip to 65 %% of dvdd counted %d, expected 1" % miss


def test_edge_across_window_start_counts_nothing():
    n = 28
    t, v, t0, t1 = train(n, tail=5e-9)
    start = t0 + 0.25 * n / F_IN - 3e-12       # 20 % point before the window, 50 % inside
    miss, periods = divider.miscounts(t, v, start, start + (3 * n + 7) / F_IN, F_IN, n, DVDD)
    assert list(periods) == [n, n, n], "periods %s" % list(periods)
    assert miss == 0, "a whole edge across the window's start counted %d" % miss


def test_edge_across_window_end_counts_nothing():
    n = 28
    t, v, t0, t1 = train(n)
    end = t0 + 2.25 * n / F_IN + 3e-12         # 50 % point inside, 80 % after the window
    miss, periods = divider.miscounts(t, v, end - (3 * n + 7) / F_IN, end, F_IN, n, DVDD)
    assert list(periods) == [n, n, n], "periods %s" % list(periods)
    assert miss == 0, "a whole edge across the window's end counted %d" % miss


# ---------------------------------------------------------------- garbled input

def test_mismatched_lengths_raise():
    t, v, t0, t1 = train(28)
    assert raises(t, v[:-5], t0, t1, F_IN, 28, DVDD), "time and output of unequal length accepted"


def test_falling_time_raises():
    t, v, t0, t1 = train(28)
    t = t.copy()
    t[100], t[101] = t[101], t[100]
    assert raises(t, v, t0, t1, F_IN, 28, DVDD), "a time step backwards accepted"


def test_not_finite_values_raise():
    t, v, t0, t1 = train(28)
    bad_v, bad_t = v.copy(), t.copy()
    bad_v[500] = np.nan
    bad_t[500] = np.nan
    assert raises(t, bad_v, t0, t1, F_IN, 28, DVDD), "NaN in the output accepted"
    assert raises(bad_t, v, t0, t1, F_IN, 28, DVDD), "NaN in time accepted"


def test_empty_waveform_raises():
    assert raises([], [], 0.0, 1e-9, F_IN, 28, DVDD), "an empty waveform accepted"


def test_window_outside_waveform_raises():
    t, v, t0, t1 = train(28)
    assert raises(t, v, t0, t[-1] + 1e-9, F_IN, 28, DVDD), "a window past the waveform's end accepted"
    assert raises(t, v, t1, t0, F_IN, 28, DVDD), "a window that ends before it starts accepted"


def test_bad_ratio_frequency_or_supply_raise():
    t, v, t0, t1 = train(28)
    for args, what in (((F_IN, 0, DVDD), "ratio 0"), ((F_IN, 28.5, DVDD), "ratio 28.5"),
                       ((0.0, 28, DVDD), "input at 0 Hz"), ((-F_IN, 28, DVDD), "negative input"),
                       ((F_IN, 28, 0.0), "dvdd 0 V"), ((F_IN, 28, np.nan), "dvdd NaN")):
        assert raises(t, v, t0, t1, *args), "%s accepted" % what


def test_import_runs_nothing():
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-c", "import divider"], cwd=BENCH, env=clean,
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stdout and not r.stderr, (
        "importing bench/divider.py without signoff: exit %d, %r" % (r.returncode, r.stdout + r.stderr))
