# ---------------------------------------------------------------------------
# test_monitor.py  Flag time and false flags of the model bench's monitor
# ---------------------------------------------------------------------------
import model_meas

ERROR_US = 43.4             # the forced error's start in the monitor run


def flag(rises_us, error_us=ERROR_US):
    flag_s, false = model_meas.flag_time([x * 1e-6 for x in rises_us], error_us * 1e-6)
    return (None if flag_s is None else round(flag_s * 1e6, 6)), false


def refused(rises, error):
    try:
        model_meas.flag_time(rises, error)
    except ValueError:
        return True
    return False


# ---------------------------------------------------------------- known answers

def test_flag_after_error():
    assert flag([ERROR_US + 7.5]) == (7.5, 0), "one rise 7.5 us after the error: %r" % (flag([ERROR_US + 7.5]),)


def test_no_flag():
    assert flag([]) == (None, 0), "no rise: %r" % (flag([]),)
    assert flag([10.0, 20.0]) == (None, 2), "two rises before the error only: %r" % (flag([10.0, 20.0]),)


def test_first_rise_after_error_either_order():
    rises = [ERROR_US + 12.8, ERROR_US + 6.4]
    for order in (rises, rises[::-1]):
        assert flag(order) == (6.4, 0), "rises %s: %r" % (order, flag(order))


def test_false_flags_before_error_either_order():
    rises = [5.0, 30.0, ERROR_US + 6.4, ERROR_US + 19.2]
    for order in (rises, rises[::-1]):
        assert flag(order) == (6.4, 2), "rises %s: %r" % (order, flag(order))


def test_rise_at_error_start_counts_once():
    flag_s, false = flag([ERROR_US])
    assert (flag_s is None) != (false == 0), "a rise at the error's start: flag %r, false %d" % (flag_s, false)
    assert (flag_s, false) == (None, 1), "a rise at the error's start: flag %r us, false %d" % (flag_s, false)


def test_rise_just_after_error_start():
    flag_s, false = model_meas.flag_time([ERROR_US * 1e-6 + 1e-12], ERROR_US * 1e-6)
    assert false == 0 and abs(flag_s - 1e-12) < 1e-18, "a rise 1 ps after the error: %r" % ((flag_s, false),)


# ---------------------------------------------------------------- garbled input

def test_missing_rises_raise():
    assert refused(None, ERROR_US * 1e-6), "no list of rises accepted"


def test_not_finite_raise():
    assert refused([1e-6, float("nan")], ERROR_US * 1e-6), "a NaN rise accepted"
    assert refused([1e-6], float("nan")), "a NaN error start accepted"
    assert refused([1e-6], None), "no error start accepted"


def test_not_times_raise():
    assert refused(["late"], ERROR_US * 1e-6), "a rise given as text accepted"
    assert refused([[1e-6, 2e-6]], ERROR_US * 1e-6), "rises as a table accepted"
