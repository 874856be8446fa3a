"""The chain's excess delay: what the model's fits of the CTLE stages, ugbuf and the summer leave out.

The fits (py/ilink/fit.py) take the magnitude of each stage's AC response only; their phase is the one a
minimum-phase form of that magnitude has. The transistors' stages delay the signal a little more (their
internal nodes, the emitter followers, the wiring). That excess is measured here from the same AC runs as
the fits, as a group delay:

    phase(h_measured / h_fit) = phi0 - 2 pi f tau      (least squares over BAND, 1 to 5 GHz)

tau is the stage's excess delay (s, positive: the transistors lag their fit), phi0 a constant phase that a pure
delay does not have; more than MAX_PHI0_DEG of it means the ratio is not a delay (an inverted polarity, a
swapped or garbled column) and fails.

The parameter file gets ctle1_delay_s and ctle2_delay_s (64 each, by code rs + 8 cs, from the ac deck's
h1 and h2) and buf_delay_s and sum_delay_s (from the noise deck's AC at the mid CTLE codes). The model
(model/rx_model.cpp, Chain) delays its summer's main path by their sum at the codes in use, so that ONE
sampling phase serves the model, the AMI library and the lane: rx_stateye's sample_phase_ps, the AMI's
GetWave clock and the lane's ck5i (benches/lane.py, through the model bench's sample_phase_ps) all come from
the delayed chain, and the lane's clock conversion stays as it was. ``model_delay(params, c1, c2)`` is that
sum as the model takes it (a sum below 0, an advance the model's causal delay line can't make, counts as 0).

``from_run(rd, vals)`` reads the characterisation's run folder (ac_<code> with h1 and h2, nsum_mid with the
summer's and the buffer's AC) and the fits already in vals; every missing file, short or garbled table or
missing fit raises ValueError (no delay is ever a silent 0).
"""

import math
import os

import numpy as np

from . import fit

BAND = (1e9, 5e9)          # Hz: the band of the data's spectrum that matters at 10 GBd (Nyquist 5 GHz)
MAX_PHI0_DEG = 10.0        # a pure delay has no constant phase; the stages measured show under 1.1 degrees
MAX_DELAY_S = 25e-12       # a stage's excess beyond a quarter UI is not a stage's delay: garbled data
MIN_POINTS = 6             # points inside BAND (the decks give 14 at 20 a decade)
KEYS = ("ctle1_delay_s", "ctle2_delay_s", "buf_delay_s", "sum_delay_s")


def excess_delay(f, h_meas, h_fit, band=BAND):
    """(tau_s, phi0_rad): the group delay of h_meas against h_fit over band (see the module docstring)."""
    f = np.asarray(f, dtype=float)
    hm = np.asarray(h_meas, dtype=complex)
    hf = np.asarray(h_fit, dtype=complex)
    if f.ndim != 1 or hm.shape != f.shape or hf.shape != f.shape:
        raise ValueError("excess_delay: f, h_meas and h_fit must be 1-D of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(hm)) and np.all(np.isfinite(hf))):
        raise ValueError("excess_delay: NaN or infinity in the input")
    if np.any(np.diff(f) <= 0):
        raise ValueError("excess_delay: the frequencies must increase")
    b = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if b.sum() < MIN_POINTS:
        raise ValueError("excess_delay: %d points within %.3g..%.3g Hz, %d needed" % (b.sum(), band[0], band[1],
                                                                                      MIN_POINTS))
    if np.any(np.abs(hm[b]) == 0) or np.any(np.abs(hf[b]) == 0):
        raise ValueError("excess_delay: a zero response in the band")
    dphi = np.unwrap(np.angle(hm[b] / hf[b]))
    # the unwrapped phase starts in (-pi, pi]: a constant phase beyond +-pi would be a polarity, caught below
    a = np.vstack([np.ones(b.sum()), -2 * np.pi * f[b]]).T
    (phi0, tau), *_ = np.linalg.lstsq(a, dphi, rcond=None)
    if abs(math.degrees(phi0)) > MAX_PHI0_DEG:
        raise ValueError("excess_delay: a constant phase of %.1f degrees against the fit (more than %.0f): not a "
                         "delay (polarity or columns?)" % (math.degrees(phi0), MAX_PHI0_DEG))
    if abs(tau) > MAX_DELAY_S:
        raise ValueError("excess_delay: %.3g s against the fit, more than %.3g s: not a stage's delay"
                         % (tau, MAX_DELAY_S))
    return float(tau), float(phi0)


def _table(path, ncol, nmin=20):
    if not os.path.isfile(path):
        raise ValueError("chain delay: %s does not exist" % path)
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError("chain delay: %s is not a table of numbers (%s)" % (path, exc)) from None
    if a.shape[1] != ncol or a.shape[0] < nmin:
        raise ValueError("chain delay: %s has %d x %d values, expected at least %d rows of %d"
                         % (path, a.shape[0], a.shape[1], nmin, ncol))
    return a


def _fit_at(vals, keys, i=None):
    out = []
    for k in keys:
        if k not in vals:
            raise ValueError("chain delay: the fit's %s is missing" % k)
        v = vals[k] if i is None else vals[k][i]
        out.append(float(v))
    return out


def from_run(rd, vals):
    """The four delay keys from the characterisation's run folder rd (ac_0 .. ac_63: f, h1 re/im, h2 re/im;
    nsum_mid: f, hs re/im, hb re/im, ho re/im) against the fits in vals. Returns (dict, note)."""
    out = {"ctle1_delay_s": [], "ctle2_delay_s": []}
    phis = []
    for code in range(64):
        a = _table(os.path.join(rd, "ac_%d" % code), 5)
        f = a[:, 0]
        for st, col in (("1", 1), ("2", 3)):
            k, fz, fp1, fp2 = _fit_at(vals, ["ctle%s_%s" % (st, x) for x in ("k", "z_hz", "p1_hz", "p2_hz")], code)
            try:
                tau, phi0 = excess_delay(f, a[:, col] + 1j * a[:, col + 1], fit.h_ctle(f, k, fz, fp1, fp2))
            except ValueError as exc:
                raise ValueError("ctle%s code %d: %s" % (st, code, exc)) from None
            out["ctle%s_delay_s" % st].append(tau)
            phis.append(phi0)
    a = _table(os.path.join(rd, "nsum_mid"), 7)
    f = a[:, 0]
    for key, col, fk in (("buf_delay_s", 3, ("buf_k", "buf_p_hz")), ("sum_delay_s", 1, ("sum_k", "sum_p_hz"))):
        k, fp = _fit_at(vals, fk)
        try:
            tau, phi0 = excess_delay(f, a[:, col] + 1j * a[:, col + 1], fit.h_pole(f, k, fp))
        except ValueError as exc:
            raise ValueError("%s: %s" % (key, exc)) from None
        out[key] = tau
        phis.append(phi0)
    c1, c2 = np.array(out["ctle1_delay_s"]), np.array(out["ctle2_delay_s"])
    note = ("ctle1_delay_s, ctle2_delay_s, buf_delay_s, sum_delay_s: each stage's excess delay against its fit (the "
            "fits take the magnitude only), the group delay of the measured AC over the fit's, least squares of the "
            "phase over %.0f..%.0f GHz (py/ilink/chaindelay.py; the same ac and noise decks): ctle1 %.2f .. %.2f ps, "
            "ctle2 %.2f .. %.2f ps over the 64 codes, ugbuf %.2f ps, summer %.2f ps (codes %d/%d); constant phase at "
            "most %.2f degrees; the model delays its summer's main path by their sum at the codes in use"
            % (BAND[0] / 1e9, BAND[1] / 1e9, c1.min() * 1e12, c1.max() * 1e12, c2.min() * 1e12, c2.max() * 1e12,
               out["buf_delay_s"] * 1e12, out["sum_delay_s"] * 1e12, 36, 36, max(abs(math.degrees(p)) for p in phis)))
    return out, note


def model_delay(params, c1, c2):
    """The model's chain delay (s) at stage codes c1, c2 (rs + 8 cs): ctle1_delay_s[c1] + ctle2_delay_s[c2] +
    buf_delay_s + sum_delay_s, 0 when that sum is negative (model/rx_model.cpp, Chain::set)."""
    for k in KEYS:
        if k not in params:
            raise ValueError("model_delay: the parameter file has no %s" % k)
    for c in (c1, c2):
        if not (isinstance(c, (int, np.integer)) and 0 <= c < 64):
            raise ValueError("model_delay: code %r is not 0..63" % (c,))
    d = (float(np.asarray(params["ctle1_delay_s"], dtype=float)[c1]) +
         float(np.asarray(params["ctle2_delay_s"], dtype=float)[c2]) +
         float(params["buf_delay_s"]) + float(params["sum_delay_s"]))
    if not math.isfinite(d):
        raise ValueError("model_delay: not a number")
    return max(0.0, d)
