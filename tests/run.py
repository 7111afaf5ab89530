#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Runs the tests of the project's own measurements
# ---------------------------------------------------------------------------
import glob
import importlib.util
import inspect
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for folder in (HERE, os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")):
    sys.path.insert(0, folder)
import lockmeas  # noqa: E402
import pfd  # noqa: E402

MISSES = os.path.join(HERE, "misses.txt")


class CaseError(Exception):
    pass


# ---------------------------------------------------------------- case files

def read_case(path):
    keys, data = {}, {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            if "=" in s:
                k, v = (x.strip() for x in s.split("=", 1))
                keys[k] = v
                continue
            parts = s.split()
            if parts[0] not in ("edge_ps", "pulse_ps", "offset_ps"):
                raise CaseError("line %d not understood: %r" % (n, s))
            try:
                if parts[0] == "offset_ps":
                    if len(parts) != 4 or parts[1] not in ("up", "dn") or parts[3] not in ("0", "1"):
                        raise ValueError
                    data.setdefault("offset_ps", []).append((parts[1], float(parts[2]), parts[3] == "1"))
                else:
                    if len(parts) != 2:
                        raise ValueError
                    data.setdefault(parts[0], []).append(float(parts[1]))
            except ValueError:
                raise CaseError("line %d not understood: %r" % (n, s))
    return keys, data


def num(keys, k):
    if k not in keys:
        raise CaseError("no %s" % k)
    try:
        return float(keys[k])
    except ValueError:
        raise CaseError("%s = %r is not a number" % (k, keys[k]))


def check_range(misses, name, value, keys, lo_key, hi_key, scale=1.0):
    for key, ok in ((lo_key, lambda v, b: v >= b), (hi_key, lambda v, b: v <= b)):
        if key in keys:
            if value is None:
                misses.append("%s not measured (%s)" % (name, key))
            elif not ok(value * scale, num(keys, key)):
                misses.append("%s = %.4g against %s = %s" % (name, value * scale, key, keys[key]))


def lock_case(keys, data):
    edges = [x * 1e-12 for x in data.get("edge_ps", [])]
    if not edges:
        raise CaseError("no edge_ps lines")
    t_end, window = num(keys, "t_end_s"), num(keys, "window_s")
    r = lockmeas.lock(edges, num(keys, "period_s"), num(keys, "t_from_s"), t_end, window,
                      num(keys, "lock_ps"), num(keys, "max_ppm"))
    helper = lockmeas.in_window([x * 1e-12 for x in data.get("pulse_ps", [])], t_end, window)
    misses = []
    if int(r["locked"]) != int(num(keys, "expect_locked")):
        misses.append("locked = %d, expected %s (%s)" % (r["locked"], keys["expect_locked"],
                                                       r["reason"] or "no reason"))
    if "expect_slips" in keys and r["slips"] != int(num(keys, "expect_slips")):
        misses.append("slips = %d, expected %s" % (r["slips"], keys["expect_slips"]))
    if "expect_helper_pulses" in keys and helper != int(num(keys, "expect_helper_pulses")):
        misses.append("helper pulses = %d, expected %s" % (helper, keys["expect_helper_pulses"]))
    check_range(misses, "lock_us", r["lock_s"], keys, "expect_lock_us_min", "expect_lock_us_max", 1e6)
    check_range(misses, "ppm", r["ppm"], keys, "expect_ppm_min", "expect_ppm_max")
    if "expect_ppm_abs_max" in keys and (r["ppm"] is None or abs(r["ppm"]) > num(keys, "expect_ppm_abs_max")):
        misses.append("ppm = %s against expect_ppm_abs_max = %s" % (r["ppm"], keys["expect_ppm_abs_max"]))
    figs = "locked=%d lock_us=%s ppm=%s slips=%d helper=%d" % (
        r["locked"], "%.4f" % (r["lock_s"] * 1e6) if r["lock_s"] is not None else "-",
        "%.2f" % r["ppm"] if r["ppm"] is not None else "-", r["slips"], helper)
    return figs, misses


def pfd_case(keys, data):
    rows = data.get("offset_ps", [])
    if not rows:
        raise CaseError("no offset_ps lines")
    misses, figs = [], []
    mono = True
    for side in ("up", "dn"):
        dz, reason = pfd.judge([(d, ok) for s, d, ok in rows if s == side])
        mono = mono and dz is not None
        figs.append("dz_%s=%s" % (side, "-" if dz is None else "%.0f" % dz))
        k = "expect_dz_%s_ps" % side
        if k in keys and (dz is None or abs(dz - num(keys, k)) > 0.05):
            misses.append("dz_%s = %s, expected %s (%s)" % (side, dz, keys[k], reason or "monotonic"))
    if int(mono) != int(num(keys, "expect_monotonic")):
        misses.append("monotonic = %d, expected %s" % (mono, keys["expect_monotonic"]))
    return "monotonic=%d " % mono + " ".join(figs), misses


def run_case(path):
    """(figures, misses, why it can't run)"""
    name = os.path.basename(path)[:-4]
    try:
        keys, data = read_case(path)
        if name.startswith("lock_"):
            figs, misses = lock_case(keys, data)
        elif name.startswith("pfd_"):
            figs, misses = pfd_case(keys, data)
        else:
            raise CaseError("no kind for this name (lock_* or pfd_*)")
    except (CaseError, ValueError, KeyError) as e:
        return "", [], str(e)
    return figs, misses, ""


# ---------------------------------------------------------------- test files

def load_tests(path):
    """The module's test_* functions in file order; raises when the file can't be imported."""
    stem = os.path.basename(path)[:-3]
    spec = importlib.util.spec_from_file_location(stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = [f for name, f in inspect.getmembers(module, inspect.isfunction)
             if name.startswith("test_") and f.__module__ == stem]
    found.sort(key=lambda f: f.__code__.co_firstlineno)
    return stem, found


def run_test(function):
    """(message of a miss, why it can't run)"""
    if inspect.signature(function).parameters:
        return "", "takes arguments"
    try:
        function()
    except AssertionError as e:
        return str(e) or "assertion without a message", ""
    except Exception:
        kind, value = sys.exc_info()[:2]
        where = traceback.extract_tb(sys.exc_info()[2])[-1]
        return "", "%s: %s (%s line %d)" % (kind.__name__, value, os.path.basename(where.filename),
                                            where.lineno)
    except SystemExit as e:
        return "", "exited with status %s" % e.code
    return "", ""


# ---------------------------------------------------------------- listed misses

def read_misses(path):
    """{name: reason} from lines `NAME  REASON`; raises CaseError on a line without a reason."""
    listed = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = s.split(None, 1)
            if len(parts) != 2:
                raise CaseError("%s line %d names no reason: %r" % (os.path.basename(path), n, s))
            if parts[0] in listed:
                raise CaseError("%s line %d lists %s twice" % (os.path.basename(path), n, parts[0]))
            listed[parts[0]] = parts[1]
    return listed


# ---------------------------------------------------------------- main

def main():
    failures = 0
    listed_misses = 0
    seen = set()

    try:
        listed = read_misses(MISSES)
    except (OSError, CaseError) as e:
        print("FAIL tests/misses.txt: can't read: %s" % e)
        listed = {}
        failures += 1

    def report(name, figures, misses, cant_run):
        nonlocal failures, listed_misses
        seen.add(name)
        head = "%s: %s" % (name, figures) if figures else name
        if cant_run:
            failures += 1
            note = " (listed as a miss, but a test that can't run fails)" if name in listed else ""
            print("FAIL %s: can't run: %s%s" % (head, cant_run, note))
        elif misses and name in listed:
            listed_misses += 1
            print("MISS %s: %s (listed: %s)" % (head, "; ".join(misses), listed[name]))
        elif misses:
            failures += 1
            print("FAIL %s: %s" % (head, "; ".join(misses)))
        elif name in listed:
            print("PASS %s (listed as a miss in tests/misses.txt, now passes)" % head)
        else:
            print("PASS %s" % head)

    cases = sorted(glob.glob(os.path.join(HERE, "cases", "*.txt")))
    if not cases:
        print("FAIL tests/cases: no case file")
        failures += 1
    for path in cases:
        figures, misses, cant_run = run_case(path)
        report(os.path.basename(path)[:-4], figures, misses, cant_run)

    files = sorted(glob.glob(os.path.join(HERE, "test_*.py")))
    if not files:
        print("FAIL tests: no test_*.py file")
        failures += 1
    for path in files:
        try:
            stem, functions = load_tests(path)
        except Exception as e:
            failures += 1
            print("FAIL %s: can't import: %s: %s" % (os.path.basename(path), type(e).__name__, e))
            continue
        except SystemExit as e:
            failures += 1
            print("FAIL %s: can't import: it exits with status %s" % (os.path.basename(path), e.code))
            continue
        if not functions:
            failures += 1
            print("FAIL %s: holds no test_* function" % os.path.basename(path))
        for function in functions:
            misses, cant_run = run_test(function)
            report("%s.%s" % (stem, function.__name__), "", [misses] if misses else [], cant_run)

    for name in sorted(set(listed) - seen):
        failures += 1
        print("FAIL %s: listed in tests/misses.txt, but no such test or case" % name)

    print("failures = %d" % failures)
    print("listed_misses = %d" % listed_misses)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
