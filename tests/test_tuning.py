# ----------------------------------------------------------------------------------------------
# test_tuning.py: linear spans, code step, overlap and K_vco on synthetic curves
# ----------------------------------------------------------------------------------------------
import contextlib
import io
import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import tuning  # noqa: E402

F_TOP  = 5.0e9      # code 0's centre
STEP   = 0.05e9     # centre to centre, a code (half an LSB)
KVCO   = 0.40e9     # Hz/V on the linear part, so a linear span of 0.16 GHz
V_MID  = 0.5
V_TOP  = 0.7        # flat above: the linear span runs from 0.3 to 0.7 V


# ---------------------------------------------------------------- synthetic curves

def linear_curves(step=STEP, kvco=KVCO, centres=None, v_top=V_TOP):
    """Code c a straight line of slope kvco through its centre at V_MID, flat above v_top."""
    if centres is None:
        centres = [F_TOP - c * step for c in range(tuning.CODES)]
    return {(c, v): centres[c] + kvco * (min(v, v_top) - V_MID)
            for c in range(tuning.CODES) for v in tuning.grid(c)}


def close(value, expected, rel, what):
    assert math.isclose(value, expected, rel_tol=rel), \
        "%s: %.6g, expected %.6g (within %.1g)" % (what, value, expected, rel)


def raises(call, what):
    try:
        call()
    except ValueError:
        return
    raise AssertionError("%s: no ValueError" % what)


SPAN = KVCO * (V_TOP - 0.3)


# ---------------------------------------------------------------- codes and grids

def test_code_bits():
    assert tuning.code_bits(0) == (0, 0, 0, 0, 0)
    assert tuning.code_bits(1) == (0, 0, 0, 0, 1)
    assert tuning.code_bits(2) == (1, 0, 0, 0, 0)
    assert tuning.code_bits(17) == (0, 0, 0, 1, 1)
    assert tuning.code_bits(31) == (1, 1, 1, 1, 1)
    raises(lambda: tuning.code_bits(32), "code 32")
    raises(lambda: tuning.code_bits(-1), "code -1")
    assert tuning.grid(4)[-1] >= 1.0, "an even code's grid runs to 1.0 V"
    assert tuning.grid(5) == tuning.VCTRL[:len(tuning.grid(5))], "an odd code's grid is the start"
    saved = tuning.corner_top
    try:
        tuning.corner_top = 0.8
        assert tuning.grid(4)[-1] == 0.8 and tuning.grid(5)[-1] == 0.8, "grids cut at the corner's top"
    finally:
        tuning.corner_top = saved


def test_first_pass_top():
    # linear to 0.7 V, flat above: a grid to 0.8 V holds two slopes above the span and
    # suffices, one to 0.75 V holds one and sends the code up to the corner's top
    f = linear_curves()
    saved = tuning.corner_top
    try:
        tuning.corner_top = 1.0
        for top, enough in ((0.8, True), (0.75, False), (0.7, False)):
            tuning.code_top[4] = top
            assert tuning.grid(4)[-1] == top, "code 4's own top %.2f V" % top
            assert tuning.grid(5)[-1] == tuning.VCTRL_ODD[-1], "code 5 keeps the corner's top"
            assert tuning.short_enough(f, 4) == enough, "code 4 to %.2f V" % top
        assert tuning.grid(4, 1.0)[-1] == 1.0, "an explicit top"
    finally:
        tuning.code_top.clear()
        tuning.corner_top = saved
    assert tuning.short_enough(f, 4), "code 4 on its whole grid"


def test_first_pass_runs_again():
    # main() with the simulations replaced: code 5 is linear up to 0.75 V, one slope below the
    # first pass's top, so it alone runs again up to GRID_TOP (1.0 V)
    def curve(c, v):
        top = 0.75 if c == 5 else 0.6
        return 4.0e9 - c * 0.05e9 + 1.5e9 * (min(v, top) - 0.5) + 0.02e9 * max(v - top, 0)

    calls = []

    def sweep(codes, levels, vdd, out, tag, tail=()):
        calls.append((tag, list(codes), max(levels(c)[-1] for c in codes)))
        return {(c, v): (curve(c, v), 0.25) for c in codes for v in levels(c)}

    def simulate(runs, vdd, out, tag):
        return {r: (curve(r[0], r[1]), 0.25) for r in runs}

    saved = (tuning.sweep, tuning.simulate, tuning.preset_vctrl, tuning.corner_top, dict(os.environ))
    text = io.StringIO()
    try:
        with tempfile.TemporaryDirectory() as folder:
            os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8", SIGNOFF_CORNER="typ")
            tuning.sweep, tuning.simulate = sweep, simulate
            tuning.preset_vctrl = lambda bench, out: 0.4798
            with contextlib.redirect_stdout(text), contextlib.redirect_stderr(io.StringIO()):
                tuning.main()
    finally:
        tuning.sweep, tuning.simulate, tuning.preset_vctrl, tuning.corner_top = saved[:4]
        os.environ.clear()
        os.environ.update(saved[4])
        tuning.code_top.clear()
    assert calls[0] == ("tune", list(range(tuning.CODES)), 0.8), "first pass: %r" % (calls[0],)
    assert calls[1] == ("full", [5], 1.0), "code 5 again up to 1.0 V: %r" % (calls[1],)
    assert "grid_levels = 388" in text.getvalue(), "levels: 32 x 12 and four more for code 5"
    assert "ring_top_ghz = %.4f" % (curve(0, tuning.TOP_VCTRL) / 1e9) in text.getvalue()
    assert "grid_codes_full = 1" in text.getvalue()


# ---------------------------------------------------------------- linear span

def test_linear_span_known():
    f = linear_curves()
    for c in (0, 7, 31):
        lo, hi, flo, fhi = tuning.linear_span(f, c)
        close(lo, 0.3, 1e-9, "code %d's span start" % c)
        close(hi, V_TOP, 1e-9, "code %d's span end" % c)
        close(fhi - flo, SPAN, 1e-9, "code %d's span" % c)


def test_linear_span_tolerance():
    # slopes 1.0 k up to 0.6 V, then 0.8 k from 0.6 to 0.7 V: with the 0.8 slope the mean is
    # 0.967 k and 0.8 lies 17 % below it, so the span stops at 0.6 V; at 0.9 k (7 %) it holds
    for low, end in ((0.8, 0.6), (0.9, 0.7)):
        f = linear_curves()
        for v in tuning.grid(6):
            base = F_TOP - 6 * STEP + KVCO * (min(v, 0.6) - V_MID)
            f[(6, v)] = base + low * KVCO * (min(max(v, 0.6), V_TOP) - 0.6)
        lo, hi, _, _ = tuning.linear_span(f, 6)
        close(hi, end, 1e-9, "span end with a last slope of %.1f k" % low)


def test_linear_span_at_grid_top_raises():
    f = linear_curves(v_top=2.0)
    raises(lambda: tuning.linear_span(f, 3), "odd code linear to its grid's top")
    raises(lambda: tuning.linear_span(f, 4), "even code linear to its grid's top")
    f = linear_curves(v_top=0.9)
    saved = tuning.corner_top
    try:
        tuning.corner_top = 0.85
        raises(lambda: tuning.linear_span(f, 3), "odd code linear past a grid cut at 0.85 V")
        tuning.corner_top = 1.0
        tuning.linear_span(f, 3)
        tuning.linear_span(f, 4)
    finally:
        tuning.corner_top = saved


def test_range_ends():
    lin = tuning.linear_spans(linear_curves())
    close(lin[31][2], F_TOP - 31 * STEP + KVCO * (0.3 - V_MID), 1e-12, "fmin: code 31's bottom")
    close(lin[0][3], F_TOP + KVCO * (V_TOP - V_MID), 1e-12, "fmax: code 0's top")


# ---------------------------------------------------------------- overlap and step

def test_overlap_known():
    ovl, _ = tuning.least_overlap(linear_curves())
    close(ovl, (SPAN - STEP) / SPAN * 100, 1e-9, "overlap of adjacent codes")
    ovl2, pair2 = tuning.least_overlap(linear_curves(), 2)
    close(ovl2, (SPAN - 2 * STEP) / SPAN * 100, 1e-9, "overlap of the coarse bands")
    assert pair2 % 2 == 0, "coarse pair %d is not even" % pair2
    assert len(tuning.overlaps(linear_curves(), 2)) == 15, "15 coarse pairs"
    assert len(tuning.overlaps(linear_curves())) == 31, "31 adjacent pairs"


def test_overlap_flat_top_not_counted():
    # the flat top adds nothing to a span, so the overlap stays that of the linear parts
    ovl, _ = tuning.least_overlap(linear_curves(v_top=0.6))
    span = KVCO * 0.3
    close(ovl, (span - STEP) / span * 100, 1e-9, "overlap with a shorter linear part")


def test_overlap_gap():
    step = 1.25 * SPAN
    ovl, _ = tuning.least_overlap(linear_curves(centres=[10e9 - c * step for c in range(tuning.CODES)]))
    close(ovl, -25.0, 1e-9, "overlap with a gap")


def test_overlap_swapped_codes():
    centres = [F_TOP - c * STEP for c in range(tuning.CODES)]
    centres[15], centres[16] = centres[16], centres[15]
    ovl = tuning.overlaps(linear_curves(centres=centres))
    close(ovl[15], -STEP / SPAN * 100, 1e-9, "pair 15 with codes 15 and 16 swapped")
    close(ovl[14], (SPAN - 2 * STEP) / SPAN * 100, 1e-9, "pair 14 with codes 15 and 16 swapped")
    worst, pair = tuning.least_overlap(linear_curves(centres=centres))
    assert pair == 15, "swapped codes 15 and 16: least pair %d, expected 15" % pair
    assert worst < 0, "swapped codes 15 and 16: least overlap %.2f %% is not negative" % worst


def test_msb_weight_gap():
    # the bank fault: the MSB half the range wider opens a gap between codes 15 and 16
    centres = [F_TOP - c * STEP - (4 * SPAN if c >= 16 else 0.0) for c in range(tuning.CODES)]
    ovl, pair = tuning.least_overlap(linear_curves(centres=centres))
    assert pair == 15 and ovl < 10, "MSB gap: least overlap %.2f %% at pair %d" % (ovl, pair)
    ovl2, pair2 = tuning.least_overlap(linear_curves(centres=centres), 2)
    assert pair2 == 14 and ovl2 < 10, "MSB gap, coarse: %.2f %% at pair %d" % (ovl2, pair2)


def test_step_of_span():
    share, _ = tuning.step_of_span(linear_curves())
    close(share, STEP / SPAN, 1e-9, "step of span")
    # a larger step on one pair, read against the smaller span of the two
    centres = [F_TOP - c * STEP - (0.02e9 if c >= 21 else 0.0) for c in range(tuning.CODES)]
    f = linear_curves(centres=centres)
    for v in tuning.grid(21):
        f[(21, v)] = centres[21] + 0.9 * KVCO * (min(v, V_TOP) - V_MID)
    share, pair = tuning.step_of_span(f)
    assert pair in (20, 21), "largest step at pair %d, expected 20 or 21" % pair
    steps = tuning.code_steps(f)
    close(steps[20][1], max(STEP + 0.02e9 + 0.1 * KVCO * (V_MID - 0.3), STEP + 0.02e9
                            - 0.1 * KVCO * (V_TOP - V_MID)) / (0.9 * SPAN), 1e-9,
          "pair 20's step over code 21's smaller span")


def test_windows():
    win, fc = tuning.windows(linear_curves())
    close(fc[5], F_TOP - 5 * STEP + KVCO * (0.5 - V_MID), 1e-12, "code 5's centre")
    close(win[5][1] - win[5][0], STEP, 1e-9, "code 5's window width")
    close(win[0][1] - win[0][0], STEP, 1e-9, "code 0's window width (one neighbour)")
    close(tuning.span_steps_min(linear_curves()), SPAN / STEP, 1e-9, "span in code steps")


# ---------------------------------------------------------------- K_vco

def test_kvco_linear():
    f = linear_curves()
    close(tuning.kvco_at(f, 6, 0.5, 0.05), KVCO, 1e-9, "K_vco of a straight code")


def test_kvco_curved():
    # f = a + k v + c v^2: the central difference gives k + 2 c v0 exactly
    k, c = 0.3e9, -0.1e9
    f = {(2, round(v, 6)): 3.0e9 + k * v + c * v * v for v in (0.68, 0.72, 1.18, 1.22)}
    close(tuning.kvco_at(f, 2, 0.7, 0.02), k + 2 * c * 0.7, 1e-9, "K_vco at 0.7 V")
    close(tuning.kvco_at(f, 2, 1.2, 0.02), k + 2 * c * 1.2, 1e-9, "K_vco at 1.2 V")


def test_window_slopes():
    f = linear_curves()
    fc = F_TOP - 8 * STEP
    sl = tuning.window_slopes(f, 8, fc - 0.03e9, fc + 0.03e9)
    # +-30 MHz on a 0.4 GHz/V line is 0.425 to 0.575 V: the four grid slopes that reach into it
    assert len(sl) == 4, "window of code 8: %d slopes, expected 4" % len(sl)
    for v, k in sl:
        close(k, KVCO, 1e-9, "slope at %.3f V" % v)
    sl = tuning.window_slopes(f, 9, fc - STEP - 0.03e9, fc - STEP + 0.03e9)
    assert len(sl) == 4, "window of odd code 9 on its own grid: %d slopes" % len(sl)


def test_kvco_spread_either_order():
    for ks in ([1.0e9, 1.0e9, 1.3e9], [1.3e9, 1.0e9, 1.0e9]):
        mean, spread = tuning.kvco_spread(ks)
        close(mean, 1.1e9, 1e-12, "mean of %s" % ks)
        close(spread, 0.2 / 1.1 * 100, 1e-9, "spread of %s" % ks)
    for ks in ([1.0e9, 1.3e9, 1.3e9], [1.3e9, 1.3e9, 1.0e9]):
        mean, spread = tuning.kvco_spread(ks)
        close(spread, 0.2 / 1.2 * 100, 1e-9, "spread of %s" % ks)


def test_choose_bands():
    f = linear_curves(step=0.1e9, centres=[3.5e9 - c * 0.1e9 for c in range(tuning.CODES)])
    vpre = 0.5
    lin = tuning.linear_spans(f)
    chosen = tuning.choose_bands(f, vpre, lin)
    # code c at 0.5 V reads 3.5 - 0.1 c GHz: 2.4 GHz is code 11, 2.8 code 7, 3.2 code 3
    assert chosen == {24: 11, 28: 7, 32: 3}, "chosen codes %r" % chosen
    # without the spans, the nearest at the preset among the codes measured there
    g = {(c, vpre): f[(c, vpre)] for c in (6, 8, 10, 12)}
    assert tuning.choose_bands(g, vpre) == {24: 10, 28: 6, 32: 6}


# ---------------------------------------------------------------- bad input

def test_missing_point_raises():
    f = linear_curves()
    del f[(9, 0.6)]
    raises(lambda: tuning.least_overlap(f), "code 9 at 0.6 V missing, overlap")
    raises(lambda: tuning.windows(f), "code 9 at 0.6 V missing, windows")
    f = linear_curves()
    del f[(20, 0.95)]
    raises(lambda: tuning.step_of_span(f), "code 20 at 0.95 V missing, step")
    f = linear_curves()
    raises(lambda: tuning.kvco_at(f, 3, 0.5, 0.02), "K_vco off the grid")


def test_garbled_input_raises():
    for bad in (float("nan"), -1.0e9, 0.0, "3.1e9", None):
        f = linear_curves()
        f[(12, 0.3)] = bad
        raises(lambda: tuning.least_overlap(f), "code 12 at 0.3 V reading %r" % (bad,))
    raises(lambda: tuning.least_overlap([]), "a list in place of the curves")
    f = linear_curves()
    for v in tuning.grid(5):
        f[(5, v)] = 3.0e9 - 1e6 * v
    raises(lambda: tuning.least_overlap(f), "code 5 falling with vctrl")
    raises(lambda: tuning.kvco_spread([1.0e9]), "one slope")
    raises(lambda: tuning.kvco_spread([1.0e9, float("nan")]), "a slope not a number")
    raises(lambda: tuning.kvco_at(linear_curves(), 6, 0.5, 0.0), "a zero half step")


# ---------------------------------------------------------------- the grid's staircase

def test_staircase_levels():
    saved = tuning.ring_top_hz
    try:
        for corner in (3.4e9, 4.2e9, 5.2e9):
            tuning.ring_top_hz = corner
            for band in (0, 15, 16, 31):
                steps = tuning.staircase(tuning.grid(band), band, tail=(0.5,))
                assert len(steps) == len(tuning.grid(band)) + 1, "one entry a level"
                end = 0.0
                for i, (t0, t1, tm) in enumerate(steps):
                    close(t0, end + (tuning.EDGE if i else 0.0), 1e-9, "level %d's start" % i)
                    end = t1
                for i, (t0, t1, tm) in enumerate(steps[:-1]):
                    close(tm - t0, tuning.SKIP + (tuning.START if i == 0 else 0.0), 1e-9,
                          "level %d's wait" % i)
                    close(t1 - tm, tuning.CYCLES / tuning.f_top(band), 1e-9, "level %d's window" % i)
                    assert (t1 - tm) * 0.63 * tuning.f_top(band) >= 5 - 1e-9, \
                        "%s code %d: fewer than 5 cycles at 0.63 of the top" % (corner, band)
                t0, t1, tm = steps[-1]
                close(t1 - t0, tuning.TAIL_HOLD, 1e-9, "the tail's hold")
                close(tm - t0, tuning.TAIL_SKIP, 1e-9, "the tail's wait")
    finally:
        tuning.ring_top_hz = saved
