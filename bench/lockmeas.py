"""Lock figures of an output edge stream: the one measurement of lock that the loop bench and
the model bench share (numpy only, plain functions).

The rule (the plan, "Model and benches": lock time is the last moment the output phase error
exceeds 10 ps; the review of the first cut, F1 and F2):
  - the phase error of an edge is its time less its place on an ideal grid of the target
    period, the places counted from the real edges (edge k sits k periods after the first), so
    a slipped cycle shows as a step of one period and is never hidden by rounding;
  - the output is locked only if, in the final window (the last `window` seconds before
    t_end):
      1. the frequency error, from a least-squares line through the window's phase errors
         against time, is at most max_ppm;
      2. no cycle slipped: the phase error, in periods from the window's first edge, rounds to
         the same whole number at every edge of the window (a step of one or more periods, by a
         missing or an extra edge or by a gradual drift past half a period, counts each period
         it moves);
      3. every edge's phase error lies within lock_ps of the window's mean phase error (in lock
         the output keeps a fixed phase to the ideal grid; a line fitted to the window is used
         only for rule 1);
      4. the window holds at least half the edges the target period puts in it, and at least 3;
  - the lock moment is the last edge, from t_from on, whose phase error lies more than
    lock_ps from the window's mean; with rule 3 it lies before the window.
Helper pulses are counted over the same fixed final window (in_window), not after the lock
moment, so a helper pulse that moves the output cannot hide itself by moving the lock moment.
"""
import numpy as np


def phase_error(edges, period):
    """Each edge's time less its place on an ideal grid of `period` (s), counting the real
    edges (a slipped cycle shows as a jump of one period, never hidden by rounding): edge k's
    error is edges[k] - edges[0] - k * period (s)."""
    e = np.asarray(edges, dtype=float)
    return e - e[0] - np.arange(len(e)) * period if len(e) else e


def in_window(times, t_end, window):
    """How many of times (s) fall in the final window (t_end - window, t_end]."""
    x = np.asarray(times, dtype=float)
    return int(np.sum((x > t_end - window) & (x <= t_end)))


def lock(edges, period, t_from, t_end, window, lock_ps=10.0, max_ppm=10.0):
    """Lock figures of an edge stream (rising output edges, s) from t_from to t_end, judged over
    the final `window` seconds (rules 1 to 4 of this file's docstring). Returns a dict:
      locked     True only if rules 1 to 4 hold in the final window
      lock_s     the last moment (an edge time, s) the phase error lies more than lock_ps from
                 the window's mean, or the first edge if none does (None when not locked)
      ppm        the fitted frequency error in the final window (output over target, less 1,
                 in ppm; None with fewer than 3 edges there)
      slips      whole periods slipped in the final window
      spread_ps  peak-to-peak phase error in the final window (ps)
      dev_ps     the largest distance of an edge's phase error from the window's mean (ps)
      edges      edges in the final window
      reason     why not locked ('' when locked)
    Raises ValueError on bad input (a window that does not fit between t_from and t_end, a
    period that is not positive, no edge from t_from to t_end)."""
    if not period > 0:
        raise ValueError("period %r is not positive" % period)
    if not 0 < window < t_end - t_from:
        raise ValueError("the final window (%g s) does not fit between t_from %g s and t_end %g s"
                         % (window, t_from, t_end))
    e = np.sort(np.asarray(edges, dtype=float))
    e = e[(e >= t_from) & (e <= t_end)]
    if not len(e):
        raise ValueError("no edge between t_from %g s and t_end %g s" % (t_from, t_end))
    err = phase_error(e, period)
    tail = e > t_end - window
    nw = int(tail.sum())
    out = {"locked": False, "lock_s": None, "ppm": None, "slips": 0, "spread_ps": None,
           "dev_ps": None, "edges": nw, "reason": ""}
    need = max(3, int(0.5 * window / period))
    if nw < need:
        out["reason"] = "%d edges in the final window, fewer than %d" % (nw, need)
        return out
    tw, ew = e[tail], err[tail]
    slope = np.polyfit(tw - tw.mean(), ew, 1)[0]          # s of phase error per s
    ppm = -slope * 1e6                                     # faster output: error falls
    turns = np.rint((ew - ew[0]) / period)
    slips = int(np.sum(np.abs(np.diff(turns))))
    mean = ew.mean()
    dev = np.abs(err - mean)
    out.update(ppm=float(ppm), slips=slips, spread_ps=float(np.ptp(ew) * 1e12),
               dev_ps=float(dev[tail].max() * 1e12))
    why = []
    if abs(ppm) > max_ppm:
        why.append("frequency error %.1f ppm (limit %g)" % (ppm, max_ppm))
    if slips:
        why.append("%d period(s) slipped" % slips)
    if dev[tail].max() * 1e12 > lock_ps:
        why.append("phase error %.1f ps from its mean (limit %g)" % (dev[tail].max() * 1e12, lock_ps))
    if why:
        out["reason"] = "in the final %.3g us: " % (window * 1e6) + "; ".join(why)
        return out
    bad = np.nonzero(dev * 1e12 > lock_ps)[0]
    out["locked"] = True
    out["lock_s"] = float(e[bad[-1]] if len(bad) else e[0])
    return out
