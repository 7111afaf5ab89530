#!/usr/bin/env python3
"""The project's own tests: every case in tests/cases/ through the measurement it tests.

A case file holds `key = value` lines (its parameters and its expected verdict, expect_*),
data lines and `#` comments. Kinds:
  lock_*  edge_ps and pulse_ps lines (output edges and helper pulses, ps): bench/lockmeas.py's
          lock() over the final window, and in_window() for the helper pulses;
  pfd_*   offset_ps lines `offset_ps SIDE OFFSET PASSED` (a pfd sweep's result): bench/pfd.py's
          judge() on each side.
Prints one line a case (PASS or FAIL, the figures, and for a FAIL why) and `failures = N`;
exits non-zero when a case fails or can't run (an unreadable line, a missing figure or key),
or when there is no case. Run: python3 tests/run.py
"""
import glob
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import lockmeas  # noqa: E402
import pfd  # noqa: E402


class CaseError(Exception):
    pass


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


def main():
    paths = sorted(glob.glob(os.path.join(HERE, "cases", "*.txt")))
    if not paths:
        print("tests: no case in tests/cases")
        print("failures = 1")
        sys.exit(1)
    failures = 0
    for path in paths:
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
            failures += 1
            print("FAIL %s: can't run: %s" % (name, e))
            continue
        if misses:
            failures += 1
            print("FAIL %s: %s: %s" % (name, figs, "; ".join(misses)))
        else:
            print("PASS %s: %s" % (name, figs))
    print("failures = %d" % failures)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
