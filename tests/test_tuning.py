# ----------------------------------------------------------------------------------------------
# test_tuning.py: band overlap and K_vco on synthetic tuning curves
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import tuning  # noqa: E402

F_TOP  = 5.0e9      # band 0's centre
STEP   = 0.15e9     # centre to centre
KVCO   = 0.20e9     # Hz/V, so a span of 0.24 GHz
V_MID  = 0.9


# ---------------------------------------------------------------- synthetic curves

def linear_curves(step=STEP, kvco=KVCO, centres=None):
    """Band b a straight line of slope kvco through its centre at V_MID."""
    if centres is None:
        centres = [F_TOP - b * step for b in range(16)]
    return {(b, v): centres[b] + kvco * (v - V_MID) for b in range(16) for v in tuning.VCTRL}


def close(value, expected, rel, what):
    assert math.isclose(value, expected, rel_tol=rel), \
        "%s: %.6g, expected %.6g (within %.1g)" % (what, value, expected, rel)


def raises(call, what):
    try:
        call()
    except ValueError:
        return
    raise AssertionError("%s: no ValueError" % what)


# ---------------------------------------------------------------- band overlap

def test_overlap_known():
    span = KVCO * 1.2
    ovl, _ = tuning.least_overlap(linear_curves())
    close(ovl, (span - STEP) / span * 100, 1e-9, "overlap of equal bands")


def test_overlap_span_from_grid_ends():
    # a doubled slope doubles the span: the overlap moves from 37.5 % to 68.75 %
    ovl, _ = tuning.least_overlap(linear_curves(kvco=2 * KVCO))
    close(ovl, 68.75, 1e-9, "overlap at twice the slope")


def test_overlap_gap():
    # centres 0.3 GHz apart against a 0.24 GHz span leave a gap of 25 % of the span
    ovl, _ = tuning.least_overlap(linear_curves(step=2 * STEP))
    close(ovl, -25.0, 1e-9, "overlap with a gap")


def test_overlap_swapped_bands():
    centres = [F_TOP - b * STEP for b in range(16)]
    centres[7], centres[8] = centres[8], centres[7]
    ovl = tuning.overlaps(linear_curves(centres=centres))
    span = KVCO * 1.2
    close(ovl[7], -STEP / span * 100, 1e-9, "pair 7 with bands 7 and 8 swapped")
    close(ovl[6], (span - 2 * STEP) / span * 100, 1e-9, "pair 6 with bands 7 and 8 swapped")
    worst, pair = tuning.least_overlap(linear_curves(centres=centres))
    assert pair == 7, "swapped bands 7 and 8: least pair %d, expected 7" % pair
    assert worst < 0, "swapped bands 7 and 8: least overlap %.2f %% is not negative" % worst


def test_overlap_larger_span_divides():
    # band 4 twice as steep: pairs 3 and 4 are shares of band 4's larger span
    f = linear_curves()
    for v in tuning.VCTRL:
        f[(4, v)] = F_TOP - 4 * STEP + 2 * KVCO * (v - V_MID)
    ovl = tuning.overlaps(f)
    big = 2 * KVCO * 1.2
    close(ovl[3], (0.75 * big - STEP) / big * 100, 1e-9, "pair 3 against band 4's span")
    close(ovl[4], (0.75 * big - STEP) / big * 100, 1e-9, "pair 4 against band 4's span")


def test_overlap_worst_either_order():
    for narrow, other in ((3, 10), (10, 3)):
        centres = [F_TOP - b * STEP for b in range(16)]
        for b in range(narrow + 1, 16):
            centres[b] -= 0.06e9
        for b in range(other + 1, 16):
            centres[b] -= 0.03e9
        ovl, pair = tuning.least_overlap(linear_curves(centres=centres))
        span = KVCO * 1.2
        assert pair == narrow, "wider step at pair %d, a smaller one at %d: least pair %d" \
            % (narrow, other, pair)
        close(ovl, (span - STEP - 0.06e9) / span * 100, 1e-9, "least overlap at pair %d" % narrow)


def test_windows():
    win, fc = tuning.windows(linear_curves())
    close(fc[5], F_TOP - 5 * STEP, 1e-12, "band 5's centre")
    close(win[5][1] - win[5][0], STEP, 1e-9, "band 5's window width")
    close(win[0][1] - win[0][0], STEP, 1e-9, "band 0's window width (one neighbour)")
    close(tuning.span_steps_min(linear_curves()), KVCO * 1.2 / STEP, 1e-9, "span in band steps")


# ---------------------------------------------------------------- K_vco

def test_kvco_linear():
    f = linear_curves()
    close(tuning.kvco_at(f, 6, 0.9, 0.05), KVCO, 1e-9, "K_vco of a straight band")


def test_kvco_curved():
    # f = a + k v + c v^2: the central difference gives k + 2 c v0 exactly
    k, c = 0.3e9, -0.1e9
    f = {(2, round(v, 6)): 3.0e9 + k * v + c * v * v for v in (0.68, 0.72, 1.18, 1.22)}
    close(tuning.kvco_at(f, 2, 0.7, 0.02), k + 2 * c * 0.7, 1e-9, "K_vco at 0.7 V")
    close(tuning.kvco_at(f, 2, 1.2, 0.02), k + 2 * c * 1.2, 1e-9, "K_vco at 1.2 V")


def test_window_slopes():
    f = linear_curves()
    fc = F_TOP - 8 * STEP
    sl = tuning.window_slopes(f, 8, fc - 0.07e9, fc + 0.07e9)
    # +-70 MHz on a 0.2 GHz/V line is 0.55 to 1.25 V: the 14 grid slopes centred inside it
    assert len(sl) == 14, "window of band 8: %d slopes, expected 14" % len(sl)
    for v, k in sl:
        close(k, KVCO, 1e-9, "slope at %.3f V" % v)


def test_kvco_spread_either_order():
    for ks in ([1.0e9, 1.0e9, 1.3e9], [1.3e9, 1.0e9, 1.0e9]):
        mean, spread = tuning.kvco_spread(ks)
        close(mean, 1.1e9, 1e-12, "mean of %s" % ks)
        close(spread, 0.2 / 1.1 * 100, 1e-9, "spread of %s" % ks)
    for ks in ([1.0e9, 1.3e9, 1.3e9], [1.3e9, 1.3e9, 1.0e9]):
        mean, spread = tuning.kvco_spread(ks)
        close(spread, 0.2 / 1.2 * 100, 1e-9, "spread of %s" % ks)


# ---------------------------------------------------------------- bad input

def test_missing_point_raises():
    f = linear_curves()
    del f[(9, 1.1)]
    raises(lambda: tuning.least_overlap(f), "band 9 at 1.1 V missing, overlap")
    raises(lambda: tuning.windows(f), "band 9 at 1.1 V missing, windows")
    f = linear_curves()
    raises(lambda: tuning.kvco_at(f, 3, 0.9, 0.02), "K_vco off the grid")


def test_garbled_input_raises():
    for bad in (float("nan"), -1.0e9, 0.0, "3.1e9", None):
        f = linear_curves()
        f[(12, 0.3)] = bad
        raises(lambda: tuning.least_overlap(f), "band 12 at 0.3 V reading %r" % (bad,))
    raises(lambda: tuning.least_overlap([]), "a list in place of the curves")
    f = linear_curves()
    f[(5, 1.5)] = f[(5, 0.3)] - 1e6
    raises(lambda: tuning.least_overlap(f), "band 5 falling with vctrl")
    raises(lambda: tuning.kvco_spread([1.0e9]), "one slope")
    raises(lambda: tuning.kvco_spread([1.0e9, float("nan")]), "a slope not a number")
    raises(lambda: tuning.kvco_at(linear_curves(), 6, 0.9, 0.0), "a zero half step")


# ---------------------------------------------------------------- the grid's staircase

def test_staircase_levels():
    saved = os.environ.get("SIGNOFF_CORNER")
    try:
        for corner in tuning.F_TOP_GHZ:
            os.environ["SIGNOFF_CORNER"] = corner
            for band in (0, 8, 15):
                steps = tuning.staircase(tuning.VCTRL, band, tail=(0.5,))
                assert len(steps) == len(tuning.VCTRL) + 1, "one entry a level"
                end = 0.0
                for i, (t0, t1, tm) in enumerate(steps):
                    close(t0, end + (tuning.EDGE if i else 0.0), 1e-9, "level %d's start" % i)
                    end = t1
                for i, (t0, t1, tm) in enumerate(steps[:-1]):
                    close(tm - t0, tuning.SKIP + (tuning.START if i == 0 else 0.0), 1e-9,
                          "level %d's wait" % i)
                    close(t1 - tm, tuning.CYCLES / tuning.f_top(band), 1e-9, "level %d's window" % i)
                    assert (t1 - tm) * 0.56 * tuning.f_top(band) >= 5 - 1e-9, \
                        "%s band %d: fewer than 5 cycles at 0.56 of the top" % (corner, band)
                t0, t1, tm = steps[-1]
                close(t1 - t0, tuning.TAIL_HOLD, 1e-9, "the tail's hold")
                close(tm - t0, tuning.TAIL_SKIP, 1e-9, "the tail's wait")
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_CORNER", None)
        else:
            os.environ["SIGNOFF_CORNER"] = saved
