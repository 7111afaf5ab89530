# ---------------------------------------------------------------------------
# test_divider.py  Divider bench's measurements on synthetic waveforms
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import numpy as np

import divider

F_IN = 4.62e9                     # 1.1 x a ring top of 4.2 GHz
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


# ---------------------------------------------------------------- the ring's top

RING_F = 4.2e9
RING_CM = 1.55
RING_AMP = 0.125


def ring_wave(f=RING_F, cm=RING_CM, amp_p=RING_AMP, amp_n=RING_AMP, t_stop=20e-9, chirp=0.0):
    """A node pair at frequency f about cm, swinging amp_p and amp_n per side; with chirp, the
    frequency rises by that fraction over the run."""
    t = np.arange(0.0, t_stop, 1.0 / f / 60)
    phase = 2 * np.pi * f * (t + 0.5 * chirp * t * t / t_stop)
    return t, cm + amp_p * np.sin(phase), cm - amp_n * np.sin(phase)


def top_raises(*args):
    try:
        divider.ring_top(*args)
    except ValueError:
        return True
    return False


def test_ring_top_known_answer():
    for f in (3.4e9, 4.2e9, 5.1e9):
        ft, cm, amp, (t0, t1) = divider.ring_top(*ring_wave(f=f))
        assert abs(ft / f - 1) < 1e-4, "%.4g GHz read as %.6g GHz" % (f / 1e9, ft / 1e9)
        assert abs(cm - RING_CM) < 1e-4, "common mode %.4f V read as %.5f V" % (RING_CM, cm)
        assert abs(amp - RING_AMP) < 1e-3, "amplitude %.3f V read as %.4f V" % (RING_AMP, amp)
        assert abs((t1 - t0) * f - divider.RING_CYCLES) < 1e-3, "window %.4g s" % (t1 - t0)


def test_ring_top_averages_both_sides():
    for amp_p, amp_n in ((0.10, 0.16), (0.16, 0.10)):
        _, _, amp, _ = divider.ring_top(*ring_wave(amp_p=amp_p, amp_n=amp_n))
        assert abs(amp - 0.13) < 1e-3, "sides %.2f and %.2f V read as %.4f V" % (amp_p, amp_n, amp)


def test_ring_top_swapped_pair_reads_the_same():
    t, vp, vn = ring_wave()
    a = divider.ring_top(t, vp, vn)
    b = divider.ring_top(t, vn, vp)
    assert abs(a[0] / b[0] - 1) < 1e-3 and abs(a[1] - b[1]) < 1e-4 and abs(a[2] - b[2]) < 1e-4, (
        "swapped pair: %s against %s" % (a[:3], b[:3]))


def test_ring_top_takes_the_end_of_the_run():
    t, vp, vn = ring_wave()
    start = t < 5e-9                  # a slower start-up, 2.1 GHz, before the steady ring
    vp = np.where(start, RING_CM + RING_AMP * np.sin(2 * np.pi * RING_F / 2 * t), vp)
    vn = np.where(start, 2 * RING_CM - vp, vn)
    ft, _, _, _ = divider.ring_top(t, vp, vn)
    assert abs(ft / RING_F - 1) < 1e-3, "read %.5g GHz, not the steady %.4g" % (ft / 1e9, RING_F / 1e9)


def test_ring_top_unsettled_raises():
    assert top_raises(*ring_wave(chirp=0.5)), "a ring still speeding up 50 % over the run accepted"


def test_ring_top_stopped_ring_raises():
    t, vp, vn = ring_wave()
    assert top_raises(t, np.full_like(t, RING_CM), np.full_like(t, RING_CM)), "a still pair accepted"
    assert top_raises(*ring_wave(t_stop=18 / RING_F)), "18 cycles, short of two windows, accepted"


def test_ring_top_garbled_raises():
    t, vp, vn = ring_wave()
    bad = vp.copy()
    bad[300] = np.nan
    back = t.copy()
    back[100], back[101] = back[101], back[100]
    assert top_raises(t, vp[:-3], vn), "unequal lengths accepted"
    assert top_raises(t, bad, vn), "NaN accepted"
    assert top_raises(back, vp, vn), "time stepping back accepted"
    assert top_raises([], [], []), "an empty waveform accepted"


def test_window_mean_known_answer():
    t = np.linspace(0.0, 10e-9, 1001)
    assert abs(divider.window_mean(t, t, 2.05e-9, 6.05e-9) - 4.05e-9) < 1e-15, "mean of a ramp"
    wave = 1.5 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    got = divider.window_mean(t, wave, 1e-9, 9e-9)
    assert abs(got - 1.5) < 1e-4, "mean of a sine over whole cycles read as %.5f" % got
    for args in ((t, t[:-1], 1e-9, 2e-9), (t, t, 2e-9, 1e-9), (t, t, 1e-9, 11e-9)):
        try:
            divider.window_mean(*args)
        except ValueError:
            continue
        raise AssertionError("window_mean accepted a bad window or unequal lengths")


def write_ring(path, t, vp, vn, ia=99.9e-6, ib=99.8e-6, drop=None):
    """A wrdata file as bench/divider_ring.sp writes it (one scale, a header of names)."""
    names = ["v(o1p)", "v(o1n)", "i(vma)", "i(vmb)"]
    cols = [vp, vn, np.full_like(t, ia), np.full_like(t, ib)]
    if drop:
        k = names.index(drop)
        del names[k], cols[k]
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + names) + "\n")
        for row in zip(t, *cols):
            fh.write(" ".join("%.12e" % x for x in row) + "\n")


def test_read_ring_known_answer_and_failures():
    t, vp, vn = ring_wave()
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "divider_ring.dat")
        write_ring(path, t, vp, vn)
        f, cm, amp, ia, ib = divider.read_ring(path, 20e-9)
        assert abs(f / RING_F - 1) < 1e-4 and abs(cm - RING_CM) < 1e-4, (f, cm)
        assert abs(ia - 99.9e-6) < 1e-9 and abs(ib - 99.8e-6) < 1e-9, (ia, ib)

        cases = [("a run stopped at 20 ns read against 25", lambda: None, 25e-9)]
        cases.append(("no i(vmb)", lambda: write_ring(path, t, vp, vn, drop="i(vmb)"), 20e-9))
        cases.append(("a negative bias", lambda: write_ring(path, t, vp, vn, ia=-99.9e-6), 20e-9))
        cases.append(("a garbled line", lambda: open(path, "a").write("1e-9 x\n"), 20e-9))
        cases.append(("a missing file", lambda: os.remove(path), 20e-9))
        for what, spoil, tstop in cases:
            write_ring(path, t, vp, vn)
            spoil()
            try:
                divider.read_ring(path, tstop)
            except ValueError:
                continue
            raise AssertionError("read_ring accepted %s" % what)


# ---------------------------------------------------------------- the drive's source

STAGE = """* cells
.subckt ring_stage vdd vss inp inn outp outn vctrl ib
xrlp vdd outp vss rppd w=2u l=3.73u
xrln vdd outn vss rppd w=2u l=3.73u
xq1 outp inp e1 vss npn13g2 nx=1
.ends
"""


def load_raises(text):
    try:
        divider.ring_load(text)
    except ValueError:
        return True
    return False


def test_ring_load_reads_the_stage():
    assert divider.ring_load(STAGE) == ("x", ["0", "rppd", "w=2u", "l=3.73u"]), divider.ring_load(STAGE)
    flipped = STAGE.replace("xrlp vdd outp vss rppd w=2u l=3.73u", "XRLp outp vdd vss rppd w=2u l=3.73u ; load")
    assert divider.ring_load(flipped) == ("x", ["0", "rppd", "w=2u", "l=3.73u"]), divider.ring_load(flipped)
    plain = STAGE.replace("xrlp vdd outp vss rppd w=2u l=3.73u", "rl vdd outp\n+ 520")
    assert divider.ring_load(plain) == ("r", ["520"]), divider.ring_load(plain)


def test_ring_load_missing_or_odd_raises():
    assert load_raises(STAGE.replace("ring_stage", "ring_stub")), "no ring_stage accepted"
    assert load_raises(STAGE.replace("xrlp vdd outp vss rppd w=2u l=3.73u\n", "")), "no load accepted"
    assert load_raises(STAGE.replace("xrln vdd outn", "xrlx vdd outp")), "two loads accepted"
    assert load_raises(STAGE.replace("xrlp vdd outp vss", "xrlp vdd outp e1")), (
        "a load reaching an inner node accepted")
    assert load_raises(STAGE.replace(".ends\n", "")), "an unclosed subcircuit accepted"


def test_drive_carries_levels_and_frequency():
    text = divider.drive(4.62e9, 1.553, 0.125, ("x", ["0", "rppd", "w=2u", "l=3.73u"]))
    lines = text.split("\n")
    assert "vsp srcp 0 sin(1.553 0.125 4.62e+09 0 0 0)" in lines, text
    assert "vsn srcn 0 sin(1.553 0.125 4.62e+09 0 0 180)" in lines, text
    assert "xloadp srcp ckp 0 rppd w=2u l=3.73u" in lines, text
    assert "xloadn srcn ckn 0 rppd w=2u l=3.73u" in lines, text


def test_import_runs_nothing():
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-c", "import divider"], cwd=BENCH, env=clean,
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stdout and not r.stderr, (
        "importing bench/divider.py without signoff: exit %d, %r" % (r.returncode, r.stdout + r.stderr))
