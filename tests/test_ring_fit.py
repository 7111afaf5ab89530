# ------------------------------------------------------------------------------------------
# test_ring_fit.py  the model's slice fit held at non-negative depths
# ------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import model_blocks as mb  # noqa: E402


def test_exact_solution_kept():
    # a period table built from known non-negative depths is fitted back exactly
    v = np.linspace(0.3, 1.5, 200)
    depths = np.zeros(len(mb.SLICE_V))
    depths[:8] = [5.5, 6.0, 5.9, 5.6, 5.0, 4.0, 2.0, 0.5]
    y = 300.0 + mb.slices(v) @ depths
    a = np.column_stack([np.ones_like(v), mb.slices(v)])
    q = mb.nonnegative_steps(a, y, 1)
    assert abs(q[0] - 300.0) < 1e-6, "offset %r" % q[0]
    assert np.abs(q[1:] - depths).max() < 1e-6, "depths %r" % q[1:]


def test_negative_depth_held_at_zero():
    # a 10 ps fall at 0.6 V, then a flat top with a small upward step at 1.2 V: a free fit
    # gives a slice there a negative depth, the constrained one holds every depth at or above
    # zero and keeps the fall
    v = np.linspace(0.3, 1.5, 200)
    y = 300.0 + 10.0 * (v < 0.6) + 0.05 * (v > 1.2)
    a = np.column_stack([np.ones_like(v), mb.slices(v)])
    free = np.linalg.lstsq(a, y, rcond=None)[0]
    assert (free[1:] < -1e-3).any(), "the case must give a free fit a negative depth"
    q = mb.nonnegative_steps(a, y, 1)
    assert (q[1:] >= 0).all(), "depths %r" % q[1:]
    grid = np.linspace(0.3, 1.5, 121)
    assert not np.any(np.diff(mb.pv(grid, q[1:])) > 0), "the fitted period rises with vctrl"
    assert abs(q[1:].sum() - 10.0) < 0.5, "the fall kept: %.3f ps" % q[1:].sum()


def test_free_columns_may_be_negative():
    # the band offsets (the first columns) are not held at zero
    v = np.linspace(0.3, 1.5, 50)
    a = np.column_stack([np.ones_like(v), mb.slices(v)])
    q = mb.nonnegative_steps(a, -5.0 + 0.0 * v, 1)
    assert abs(q[0] + 5.0) < 1e-9, "offset %r" % q[0]
