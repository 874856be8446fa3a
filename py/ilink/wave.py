"""Reading ngspice ``wrdata`` files and sampling waveforms.

``wrdata FILE v1 v2 ... vk`` (ascii, real vectors) writes one row per time
point with 2k columns: ``t v1 t v2 ... t vk``.  With ``set wr_singlescale``
it writes k + 1 columns, ``t v1 ... vk``; pass ``single_scale=True`` then.
An optional header line (``set wr_vecnames``) is accepted when
``header=True``.

``read_wrdata(path, names)`` returns a dict with key ``"t"`` (the time
column) and one array per caller-given name, in the order written.  It
raises (ValueError, or FileNotFoundError for a missing file) on:
an empty file, a row whose column count is not 2k (or k + 1), a field that
is not a finite number, time columns that differ between vectors, and
time that does not increase strictly.
"""

import os

import numpy as np


def read_wrdata(path, names, single_scale=False, header=False):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "t" in names:
        raise ValueError("names must be distinct and must not be 't'")
    if not os.path.isfile(path):
        raise FileNotFoundError("no wrdata file %s" % path)
    k = len(names)
    ncol = k + 1 if single_scale else 2 * k
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    first = True
    for lineno, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if first and header:
            first = False
            continue
        first = False
        fields = line.split()
        if len(fields) != ncol:
            raise ValueError("%s:%d: %d columns, expected %d for %d vectors"
                             % (path, lineno, len(fields), ncol, k))
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise ValueError("%s:%d: not a number: %r" % (path, lineno, line)) from None
        if not all(np.isfinite(vals)):
            raise ValueError("%s:%d: non-finite value" % (path, lineno))
        rows.append(vals)
    if not rows:
        raise ValueError("%s holds no data" % path)
    a = np.array(rows)
    if single_scale:
        t = a[:, 0]
        cols = [a[:, 1 + j] for j in range(k)]
    else:
        t = a[:, 0]
        for j in range(1, k):
            if not np.array_equal(a[:, 2 * j], t):
                raise ValueError("%s: time column of %s differs from the first"
                                 % (path, names[j]))
        cols = [a[:, 2 * j + 1] for j in range(k)]
    if t.size > 1 and np.any(np.diff(t) <= 0):
        i = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise ValueError("%s: time does not increase at row %d (%.6e after %.6e)"
                         % (path, i + 2, t[i + 1], t[i]))
    out = {"t": t}
    for name, c in zip(names, cols):
        out[name] = c
    return out


def sample(t, v, times):
    """Linear interpolation of v(t) at ``times`` (scalar or array).

    Raises on unequal lengths, fewer than two points, non-increasing t, or a
    time outside [t[0], t[-1]].
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("need at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    x = np.asarray(times, dtype=float)
    if x.size and (np.min(x) < t[0] or np.max(x) > t[-1]):
        raise ValueError("sample time outside [%.6e, %.6e]" % (t[0], t[-1]))
    return np.interp(x, t, v)
