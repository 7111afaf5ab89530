#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# gen_cases.py  lock measurement test cases, generated
# ------------------------------------------------------------------------------------------
"""Writes the lock measurement's test cases (tests/cases/lock_*.txt): synthetic output edge
streams of the transistor loop at N = 32 (3.2 GHz from 100 MHz), T_END_US = 1.2 us from a
release at 20 ns, judged over the loop bench's final window, each with the verdict it must
get. The window and the lock limits are bench/loop.py's own constants.

Fixed seeds: every case draws its 0.3 ps rms edge jitter from numpy's default generator seeded
with the case's number, so a rerun writes the same files. Run: python3 tests/gen_cases.py
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import loop  # noqa: E402  (the bench's constants only; importing it runs nothing)
import pfd  # noqa: E402  (the pfd bench's sweep offsets)

PERIOD = 1.0 / (loop.N * loop.FREF)
T_FROM = loop.PRESET_NS * 1e-9
T_END_US = 1.2
T_END = T_END_US * 1e-6
WINDOW = loop.SETTLE_US * 1e-6
JITTER = 0.3e-12        # rms, each edge
OFFSET = 37e-12         # the locked phase offset to the ideal grid
ACQ_PS = 400.0          # phase error at the release, decaying with ACQ_TAU
ACQ_TAU = 80e-9         # within 10 ps at 0.02 + 0.08 ln 40 = 0.315 us


def acquisition(t):
    return ACQ_PS * 1e-12 * np.exp(-(t - T_FROM) / ACQ_TAU)


def stream(seed, phase, ppm=0.0, drop=None):
    """Edges k = 0, 1, ... at T_FROM + k T (1 - ppm) + phase(t) + jitter, up to T_END; with
    drop, the edge nearest that time is left out (an abrupt slip of one period)."""
    rng = np.random.default_rng(seed)
    n = int((T_END - T_FROM) / PERIOD)
    t = T_FROM + np.arange(n) * PERIOD * (1 - ppm * 1e-6)
    e = t + OFFSET + phase(t) + rng.normal(0.0, JITTER, n)
    if drop is not None:
        e = np.delete(e, np.argmin(np.abs(e - drop)))
    return e[e <= T_END]


def slip_at(t0, width=20e-9):
    """One ring period lost around t0: the phase error grows by one period over ~width."""
    return lambda t: acquisition(t) + PERIOD * 0.5 * (1 + np.tanh((t - t0) / (width / 4)))


def limit_cycle(pulses, step=40e-12, tau=15e-9):
    """A helper pulse at each time steps the phase by `step`; the sampler pulls it back with
    time constant tau."""
    def phase(t):
        p = acquisition(t)
        for tp in pulses:
            p = p + np.where(t >= tp, step * np.exp(-(t - tp) / tau), 0.0)
        return p
    return phase


CASES = [
    # name, seed, about, edges, helper pulse times, expected verdict
    ("lock_clean", 1, "acquisition from 400 ps, then a clean lock with 0.3 ps rms jitter",
     lambda s: stream(s, acquisition), [40e-9, 75e-9],
     {"locked": 1, "slips": 0, "helper_pulses": 0, "lock_us_min": 0.30, "lock_us_max": 0.34,
      "ppm_abs_max": 2.0}),
    ("lock_drift_50ppm", 2, "the review's F1 case: a steady 50 ppm frequency error after "
     "acquisition (one ring period every 6.25 us)",
     lambda s: stream(s, acquisition, ppm=50.0), [],
     {"locked": 0, "slips": 0, "ppm_min": 45.0, "ppm_max": 55.0}),
    ("lock_drift_12ppm", 3, "a steady 12 ppm frequency error: just over the 10 ppm limit",
     lambda s: stream(s, acquisition, ppm=12.0), [],
     {"locked": 0, "slips": 0, "ppm_min": 10.5, "ppm_max": 13.5}),
    ("lock_drift_5ppm", 4, "a steady 5 ppm frequency error: within the 10 ppm limit",
     lambda s: stream(s, acquisition, ppm=5.0), [],
     # lock moment: the acquisition's 6.5 ps at 0.35 us plus 5 ppm of 0.65 us (3.3 ps) to the
     # window's mean reach 10 ps there
     {"locked": 1, "slips": 0, "ppm_min": 3.5, "ppm_max": 6.5, "lock_us_max": 0.37}),
    ("lock_slip_0p9us", 5, "the review's F1 case: one ring period slipped (gradually, over "
     "about 20 ns) at 0.9 us after a clean lock",
     lambda s: stream(s, slip_at(0.9e-6)), [],
     {"locked": 0, "slips": 1}),
    ("lock_missing_edge_1p0us", 6, "one output edge missing at 1.0 us (an abrupt slip of "
     "one period)",
     lambda s: stream(s, acquisition, drop=1.0e-6), [],
     {"locked": 0, "slips": 1}),
    ("lock_late_limit_cycle", 7, "the review's F2 case: a helper and sampler limit cycle of "
     "period 0.32 us, helper pulses at 0.26, 0.58 and 0.90 us each stepping the output by "
     "40 ps, pulled back by the sampler within about 21 ns",
     lambda s: stream(s, limit_cycle([0.26e-6, 0.58e-6, 0.90e-6])), [0.26e-6, 0.58e-6, 0.90e-6],
     {"locked": 0, "helper_pulses": 1}),
]


# pfd sweeps: each side's offsets as the pfd bench sweeps them (run 1, then run 2's 1 ps steps
# below the first pass), passed or not by a rule of the case; no randomness
PFD_CASES = [
    ("pfd_monotonic", "a monotonic pfd: up passes from 75 ps, dn from 77 ps (the typical "
     "corner's sweep, 2026-12-22)",
     {"up": lambda d: d >= 75, "dn": lambda d: d >= 77},
     {"monotonic": 1, "dz_up_ps": 75, "dz_dn_ps": 77}),
    ("pfd_hole_80_120", "the review's F4 case: up passes at 70 ps, fails from 80 to 120 ps, "
     "passes again; dn monotonic from 70 ps",
     {"up": lambda d: d >= 70 and not 80 <= d <= 120, "dn": lambda d: d >= 70},
     {"monotonic": 0, "dz_dn_ps": 70}),
    ("pfd_hole_5ps", "a 5 ps gap the coarse sweep resolves: dn passes from 66 ps but not at "
     "130 ps (129 to 133 ps fail)",
     {"up": lambda d: d >= 66, "dn": lambda d: d >= 66 and not 129 <= d <= 133},
     {"monotonic": 0, "dz_up_ps": 66}),
]


def pfd_sweep(passes):
    """The offsets (ps) the pfd bench sweeps on one side, each with passes(offset)."""
    coarse = [round(d * 1e12, 1) for d in pfd.COARSE]
    first = min(d for d in coarse if passes(d))
    fine = [first - i for i in range(pfd.FINE_STEPS, 0, -1) if first - i > 0]
    return [(d, passes(d)) for d in coarse + fine]


def main():
    out = os.path.join(HERE, "cases")
    os.makedirs(out, exist_ok=True)
    for name, about, rule, expect in PFD_CASES:
        with open(os.path.join(out, name + ".txt"), "w") as fh:
            fh.write("# generated by tests/gen_cases.py (no randomness): rerun it to remake this file\n")
            fh.write("# %s\n" % about)
            fh.write("case = %s\n" % name)
            for k in sorted(expect):
                fh.write("expect_%s = %g\n" % (k, expect[k]))
            for side in ("up", "dn"):
                for d, ok in pfd_sweep(rule[side]):
                    fh.write("offset_ps %s %.1f %d\n" % (side, d, int(ok)))
        print("wrote tests/cases/%s.txt" % name)
    for name, seed, about, make, pulses, expect in CASES:
        edges = make(seed)
        with open(os.path.join(out, name + ".txt"), "w") as fh:
            fh.write("# generated by tests/gen_cases.py (seed %d): rerun it to remake this file\n" % seed)
            fh.write("# %s\n" % about)
            fh.write("case = %s\n" % name)
            fh.write("period_s = %.9e\n" % PERIOD)
            fh.write("t_from_s = %.9e\n" % T_FROM)
            fh.write("t_end_s = %.9e\n" % T_END)
            fh.write("window_s = %.9e\n" % WINDOW)
            fh.write("lock_ps = %g\n" % loop.LOCK_PS)
            fh.write("max_ppm = %g\n" % loop.MAX_PPM)
            for k in sorted(expect):
                fh.write("expect_%s = %g\n" % (k, expect[k]))
            # times in ps from 0, to 0.1 fs
            for tp in pulses:
                fh.write("pulse_ps %.4f\n" % (tp * 1e12))
            for e in edges:
                fh.write("edge_ps %.4f\n" % (e * 1e12))
        print("wrote tests/cases/%s.txt (%d edges, %d helper pulses)" % (name, len(edges), len(pulses)))


if __name__ == "__main__":
    main()
