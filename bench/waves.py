"""Waveform helpers the benches share: interpolated level crossings and a reader of ngspice's
`wrdata` files.

Plain functions, numpy only. A bad file raises ValueError with the reason; a bench turns it
into its own failure (spicerun.fail), so a missing or short waveform is never read as a zero.
"""
import os

import numpy as np


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, rising (below, then at or above) or falling (above, then
    at or below), each interpolated linearly between the two samples that bracket it."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(v, dtype=float) - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def read_wrdata(path, nvec=None, min_rows=2):
    """Read an ngspice `wrdata` file: with or without `set wr_vecnames` (a header line of
    names), with or without `set wr_singlescale` (one time column, or a time column before
    each vector). Returns (t, values, names): t the first scale column, values an array of
    one column per vector (rows x vectors), names the vectors' names in lower case (None
    without a header). nvec, when given, is the number of vectors the caller wrote: without a
    header it tells one scale (nvec + 1 columns) from one scale a vector (2 nvec columns).
    Raises ValueError when the file is missing, holds fewer than min_rows rows, or its
    columns do not fit."""
    if not os.path.exists(path):
        raise ValueError("%s was not written" % path)
    with open(path) as src:
        first = src.readline().split()
    if not first:
        raise ValueError("%s is empty" % path)
    try:
        float(first[0])
        heads = None
    except ValueError:
        heads = [h.lower() for h in first]
    data = np.loadtxt(path, skiprows=0 if heads is None else 1, ndmin=2)
    if data.shape[0] < min_rows:
        raise ValueError("%s holds %d rows, fewer than %d" % (path, data.shape[0], min_rows))
    ncol = data.shape[1]
    if heads is not None and len(heads) != ncol:
        raise ValueError("%s: %d names for %d columns" % (path, len(heads), ncol))
    if heads is not None:
        paired = ncol >= 4 and ncol % 2 == 0 and all(h == heads[0] for h in heads[2::2])
    elif nvec is not None:
        if ncol == nvec + 1:
            paired = False
        elif ncol == 2 * nvec:
            paired = True
        else:
            raise ValueError("%s: %d columns for %d vectors" % (path, ncol, nvec))
    else:
        raise ValueError("%s has no header: give the number of vectors" % path)
    t = data[:, 0]
    values = data[:, 1::2] if paired else data[:, 1:]
    names = None if heads is None else (heads[1::2] if paired else heads[1:])
    if nvec is not None and values.shape[1] != nvec:
        raise ValueError("%s holds %d vectors, not %d" % (path, values.shape[1], nvec))
    return t, values, names


def read_named(path, min_rows=2):
    """A wrdata file written with `set wr_vecnames` as a dict of arrays by lower-case name,
    the scale under its own name (for a transient, "time")."""
    t, values, names = read_wrdata(path, min_rows=min_rows)
    if names is None:
        raise ValueError("%s has no header of names (set wr_vecnames)" % path)
    with open(path) as src:
        scale = src.readline().split()[0].lower()
    out = {scale: t}
    out.update({n: values[:, i] for i, n in enumerate(names)})
    return out
