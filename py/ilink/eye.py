"""Eye height and eye width of a sampled decision path.

A decision path (for example one half-rate DFE summer output) is decided at
instants t_k = t_s + k*T, k = 0 .. N-1 (T = 200 ps for a half-rate path at
10 Gb/s), and the caller gives the bit d_k that the path must decide at
each instant (from the aligned PRBS).  v(t) is the differential waveform,
positive for a one.

Definitions
-----------
Height at a phase offset x:

    h(x) = min{ v(t_k + x) : d_k = 1 }  -  max{ v(t_k + x) : d_k = 0 }

(volts; negative when the eye is closed or the polarity is inverted).
The eye height is h(0), the height at the caller's sampling instant.

Width: x is scanned over -half_span .. +half_span (default 0.5 UI either
side of t_s) in steps of ``step`` (default 1 ps).  Starting at x = 0 the
scan walks outwards, on each side, while h > 0; each edge is the linear
interpolation of the zero of h between the last open step and the first
closed one, or the scan limit if h stays > 0 up to it (``clipped`` is then
True on that side).  The width is (right edge - left edge) / UI.  It is 0
when h(0) <= 0.  The whole scan (offsets, heights) is returned for plots.

v(t) between simulator points is linear interpolation.  Raises ValueError on
t and v of unequal length, NaN or infinity in t or v, fewer than ``min_samples`` decisions, no one or
no zero among the d_k, or a scanned instant outside the waveform.
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float           # V, h(0)
    width_ui: float         # UI
    left_ui: float          # UI, left edge (negative)
    right_ui: float         # UI, right edge
    clipped_left: bool
    clipped_right: bool
    ones_min: float         # V, at x = 0
    zeros_max: float        # V, at x = 0
    n_samples: int
    n_ones: int
    n_zeros: int
    offsets: np.ndarray     # s
    heights: np.ndarray     # V


def _prepare(t, v, bits, min_samples):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite (NaN or infinity in the waveform)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    d = np.asarray(bits)
    if d.ndim != 1:
        raise ValueError("bits must be 1-D")
    if np.any((d != 0) & (d != 1)):
        raise ValueError("bits must be 0 or 1")
    if d.size < min_samples:
        raise ValueError("%d decisions, need at least %d" % (d.size, min_samples))
    ones = d == 1
    if not ones.any() or ones.all():
        raise ValueError("need at least one 1 and one 0 among the decisions")
    return t, v, ones


def heights_at(t, v, t_s, period, bits, offsets, min_samples=8):
    """h(x) for each offset x (s): see the module docstring."""
    t, v, ones = _prepare(t, v, bits, min_samples)
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    tk = t_s + period * np.arange(ones.size)
    lo = tk[0] + offsets.min()
    hi = tk[-1] + offsets.max()
    if lo < t[0] or hi > t[-1]:
        raise ValueError("decision instants %.6e .. %.6e fall outside the waveform %.6e .. %.6e"
                         % (lo, hi, t[0], t[-1]))
    s = np.interp(tk[None, :] + offsets[:, None], t, v)   # (n_offsets, N)
    h = s[:, ones].min(axis=1) - s[:, ~ones].max(axis=1)
    return h, s


def eye(t, v, t_s, period, bits, ui, step=1e-12, half_span_ui=0.5, min_samples=8):
    """Eye height (V) at t_s and eye width (UI) around t_s; returns an Eye."""
    if not np.isfinite(t_s):
        raise ValueError("t_s must be finite")
    if not (period > 0 and ui > 0 and step > 0 and half_span_ui > 0):
        raise ValueError("period, ui, step and half_span_ui must be > 0")
    n_half = int(round(half_span_ui * ui / step))
    if n_half < 1:
        raise ValueError("step is larger than the scan span")
    offsets = step * np.arange(-n_half, n_half + 1)
    h, s = heights_at(t, v, t_s, period, bits, offsets, min_samples)
    ones = np.asarray(bits) == 1
    c = n_half
    s0 = s[c]
    ones_min = float(s0[ones].min())
    zeros_max = float(s0[~ones].max())
    height = float(h[c])
    if height <= 0:
        return Eye(height, 0.0, 0.0, 0.0, False, False, ones_min, zeros_max,
                   int(ones.size), int(ones.sum()), int((~ones).sum()), offsets, h)

    def edge(direction):
        i = c
        while 0 <= i + direction <= 2 * n_half and h[i + direction] > 0:
            i += direction
        j = i + direction
        if j < 0 or j > 2 * n_half:
            return offsets[i], True
        # zero of h between offsets[i] (open) and offsets[j] (closed)
        frac = h[i] / (h[i] - h[j])
        return offsets[i] + frac * (offsets[j] - offsets[i]), False

    right, clip_r = edge(+1)
    left, clip_l = edge(-1)
    return Eye(height, float((right - left) / ui), float(left / ui), float(right / ui),
               clip_l, clip_r, ones_min, zeros_max,
               int(ones.size), int(ones.sum()), int((~ones).sum()), offsets, h)
