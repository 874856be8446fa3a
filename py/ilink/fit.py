"""Fits of measured frequency responses to the model's forms (numpy only).

``fit_ctle(f, h)``: H(s) = k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), w = 2 pi f, fitted to the
magnitude of h in dB (the phase of such a minimum-phase form follows from its magnitude).
Returns a ``Fit`` with k, fz, fp1, fp2 (Hz, fp1 <= fp2) and err_db, the worst |dB| error over
the points given. ``fit_pole(f, h)``: H(s) = k / (1 + s/wp), returns k, fp (fz, fp2 = None).

Method: a linear least-squares start (Levy's form on |H|^2: |H|^2 (1 + a w^2 + b w^4) =
c + d w^2, weighted by 1/|H|^2), then Levenberg-Marquardt on the logarithms of the parameters
with the dB error as residual, from that start and from a few spread starts; the one with the
smallest worst error wins.
The zero and poles are bounded to 1/100 of the lowest and 10 times the highest frequency given: a
pole beyond the band is not seen by the data, and is reported at that bound (10 x 15 GHz for the
contract's band) rather than at an arbitrary value.

Input checks (ValueError): f and h 1-D of equal length, at least 8 points (3 for a pole), f
finite, positive and strictly increasing, h finite and non-zero; a fit whose worst error exceeds
``max_err_db`` (default 6 dB: the form does not describe the data, or the data are garbled)
raises too.
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Fit:
    k: float
    fz: float
    fp1: float
    fp2: float
    err_db: float


def _check(f, h, nmin):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or h.ndim != 1 or f.size != h.size:
        raise ValueError("f and h must be 1-D arrays of equal length")
    if f.size < nmin:
        raise ValueError("need at least %d points, got %d" % (nmin, f.size))
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be finite, positive and strictly increasing")
    if not np.all(np.isfinite(h)) or np.any(np.abs(h) == 0):
        raise ValueError("the response must be finite and non-zero")
    return f, h


def _db_ctle(p, w):
    k, wz, wp1, wp2 = np.exp(p)
    m2 = k * k * (1 + (w / wz) ** 2) / ((1 + (w / wp1) ** 2) * (1 + (w / wp2) ** 2))
    return 10 * np.log10(m2)


def _db_pole(p, w):
    k, wp = np.exp(p)
    return 10 * np.log10(k * k / (1 + (w / wp) ** 2))


_DB = 10.0 / np.log(10.0)


def _jac_ctle(p, w):
    k, wz, wp1, wp2 = np.exp(p)
    j = np.empty((w.size, 4))
    j[:, 0] = 2 * _DB
    for i, (wx, sg) in enumerate(((wz, 1.0), (wp1, -1.0), (wp2, -1.0)), 1):
        r2 = (w / wx) ** 2
        j[:, i] = -sg * 2 * _DB * r2 / (1 + r2)
    return j


def _jac_pole(p, w):
    k, wp = np.exp(p)
    r2 = (w / wp) ** 2
    return np.column_stack((np.full(w.size, 2 * _DB), 2 * _DB * r2 / (1 + r2)))


def _lm(model, jacf, p0, w, y, lo, hi, iters=50):
    p = np.clip(np.array(p0, dtype=float), lo, hi)
    r = model(p, w) - y
    cost = float(r @ r)
    lam = 1e-2
    for _ in range(iters):
        jac = jacf(p, w)
        g = jac.T @ r
        a = jac.T @ jac
        improved = False
        for _ in range(14):
            try:
                step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), -g)
            except np.linalg.LinAlgError:
                lam *= 10
                continue
            pn = np.clip(p + step, lo, hi)
            rn = model(pn, w) - y
            cn = float(rn @ rn)
            if np.isfinite(cn) and cn < cost:
                improved = cost - cn > 1e-13 * max(cost, 1e-30)
                p, r, cost = pn, rn, cn
                lam = max(lam / 3, 1e-9)
                break
            lam *= 10
        if not improved:
            break
    return p, cost


def _levy_start(w, mag):
    m2 = mag ** 2
    wt = 1.0 / m2
    # unknowns a, b, c, d: m2*a*w^2 + m2*b*w^4 - c - d*w^2 = -m2
    ws = w / np.median(w)
    A = np.column_stack((m2 * ws ** 2, m2 * ws ** 4, -np.ones_like(ws), -ws ** 2)) * wt[:, None]
    rhs = -m2 * wt
    sol, *_ = np.linalg.lstsq(A, rhs, rcond=None)
    a, b, c, d = sol
    wm = np.median(w)
    if c <= 0 or d <= 0 or b <= 0:
        return None
    disc = a * a - 4 * b
    if disc < 0:
        return None
    x1 = (a - np.sqrt(disc)) / 2
    x2 = (a + np.sqrt(disc)) / 2
    if x1 <= 0 or x2 <= 0:
        return None
    k = np.sqrt(c)
    wz = np.sqrt(c / d) * wm
    wp1 = wm / np.sqrt(x2)
    wp2 = wm / np.sqrt(x1)
    return np.log([k, wz, wp1, wp2])


def fit_ctle(f, h, max_err_db=6.0, start=None):
    """start: an earlier Fit (a neighbouring code's) tried first as well."""
    f, h = _check(f, h, 8)
    w = 2 * np.pi * f
    mag = np.abs(h)
    y = 20 * np.log10(mag)
    k0 = mag[0]
    starts = []
    if start is not None:
        starts.append(np.log([start.k, 2 * np.pi * start.fz, 2 * np.pi * start.fp1, 2 * np.pi * start.fp2]))
    lv = _levy_start(w, mag)
    if lv is not None:
        starts.append(lv)
    wlo, whi = w[0], w[-1]
    for fz_rel in (0.3, 0.55, 0.8, 0.95):
        for ratio in (1.5, 4.0):
            wz = wlo * (whi / wlo) ** fz_rel
            starts.append(np.log([k0, wz, wz * ratio, whi * 3]))
    lo = np.log([1e-6, wlo / 100, wlo / 100, wlo / 100])
    hi = np.log([1e6, whi * 10, whi * 10, whi * 10])
    best = None
    for p0 in starts:
        p, cost = _lm(_db_ctle, _jac_ctle, p0, w, y, lo, hi)
        err = float(np.max(np.abs(_db_ctle(p, w) - y)))
        if best is None or err < best[1]:
            best = (p, err)
    p = best[0]
    k, wz, wp1, wp2 = np.exp(p)
    if wp1 > wp2:
        wp1, wp2 = wp2, wp1
    err = float(np.max(np.abs(_db_ctle(p, w) - y)))
    if not np.isfinite(err) or err > max_err_db:
        raise ValueError("the zero-two-pole form does not fit: worst error %.2f dB" % err)
    tp = 2 * np.pi
    return Fit(float(k), float(wz / tp), float(wp1 / tp), float(wp2 / tp), err)


def fit_pole(f, h, max_err_db=6.0):
    f, h = _check(f, h, 3)
    w = 2 * np.pi * f
    mag = np.abs(h)
    y = 20 * np.log10(mag)
    best = None
    for fp_rel in (0.1, 0.5, 1.0, 3.0, 10.0):
        p, cost = _lm(_db_pole, _jac_pole, np.log([mag[0], w[-1] * fp_rel]), w, y,
                      np.log([1e-6, w[0] / 100]), np.log([1e6, w[-1] * 10]))
        if best is None or cost < best[1]:
            best = (p, cost)
    p = best[0]
    k, wp = np.exp(p)
    err = float(np.max(np.abs(_db_pole(p, w) - y)))
    if not np.isfinite(err) or err > max_err_db:
        raise ValueError("the one-pole form does not fit: worst error %.2f dB" % err)
    return Fit(float(k), None, float(wp / (2 * np.pi)), None, err)


def h_ctle(f, k, fz, fp1, fp2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return k * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def h_pole(f, k, fp):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return k / (1 + s / (2 * np.pi * fp))
