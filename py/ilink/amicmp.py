"""The IBIS-AMI model's eye on the transistor lane's own pad waveform, against the lane's eye.

The lane's differential pad waveform vpad(t) = v(pad_p) - v(pad_n) (its transient, at the pads, the
aggressor's crosstalk in it) goes through the AMI library (ami/, built from the model's source) at the
lane's codes, and the two half-rate summers' eye heights of the AMI are set beside the transistors'.

- ``ami_summer_eyes(lib_path, params_path, codes, t, vpad, victim_bits, t_data0, ui, t_min, t_max, t_even)``:
  1. vpad is resampled (linear interpolation) onto a uniform grid of the AMI's sample interval ts (UI/32
     unless given) that starts on a bit boundary of the data, t0 = t_data0 + m UI, the first one inside
     the waveform;
  2. AMI_Init is given the parameter file (the model's format) and the codes, ctle1_code = c1rs + 8 c1cs,
     ctle2_code = c2rs + 8 c2cs, tap_code, os_code, trime_code, trimo_code, dfe_mode fixed, and as its
     impulse matrix the parameter file's victim and FEXT pad pulses (times tx_amp_v) turned into
     impulses (V/s: the derivative of the step response sum_k p(t - k UI)), the victim's row first;
  3. AMI_GetWave (one call on the whole grid) returns the input of the slicer of the nearest instant
     less its threshold, and its clock times c_j = t_j - UI/2: the AMI's instants are t0 + c_j + UI/2,
     and its value there is the returned wave linearly interpolated (both neighbours belong to instant j);
  4. the instants split into the AMI's two interleaved subsets, j even (the AMI's even summer) and j
     odd. Each subset is scored against the PRBS bits as lanemeas.summer_eye does: the bit decided at t
     is victim_bits[lanemeas.bit_index(t, t_data0, ui) - lag] (the subset's common phase taken out before
     rounding: an instant exactly half a UI after a bit boundary is not given either neighbour by rounding
     noise), lag (0 .. max_lag-1) the one of best agreement with
     the samples' signs (at least min_agree). The subset whose instants inside (t_min, t_max) lie nearer
     (median distance) to the lane's even instants t_even is named 'even'. When that is the AMI's odd
     summer, the grid is started one UI later and the AMI run again, so that the AMI's even summer (its
     trime and offset) is the one set beside the lane's even summer;
  5. each subset's eye height, min over the ones - max over the zeros (V) of the samples at the instants
     inside (t_min, t_max), with the lag and the counts.
- ``split_eyes(t_inst, v_inst, j_inst, ...)``: step 4 and 5 on given instants and samples.
- ``eye_error_pct(ami_heights, lane_heights)``: the worst over both summers of
  100 |h_ami - h_lane| / h_lane.

Everything raises on input it can't measure (ValueError: a missing or garbled file, NaN, an empty
waveform, too few instants, samples that do not follow the PRBS; RuntimeError: the AMI library returned
an error, with its message); nothing is returned as a silent zero. No noise or jitter is added (AMI_GetWave
adds none): the heights are the peak-distortion eyes of the waveforms, as the lane's are.
"""

import ctypes
import os
import re

import numpy as np

from . import charac, lanemeas

CODE_KEYS = ("c1rs", "c1cs", "c2rs", "c2cs", "tap", "os", "trime", "trimo")
CODE_RANGE = {"c1rs": 8, "c1cs": 8, "c2rs": 8, "c2cs": 8, "tap": 64, "os": 128, "trime": 128, "trimo": 128}
ROOT_NAME = "ilinkctlerx_rx"


_finite = lanemeas._finite      # raises on empty input and on NaN or infinity


def _file(path, what):
    if not path or not os.path.isfile(path):
        raise ValueError("%s %r: no such file" % (what, path))
    return path


def ami_codes(codes):
    """The AMI parameters of the lane's codes: {c1rs, c1cs, c2rs, c2cs, tap, os, trime, trimo} (ints) ->
    {ctle1_code, ctle2_code, tap_code, os_code, trime_code, trimo_code}."""
    missing = [k for k in CODE_KEYS if k not in codes]
    if missing:
        raise ValueError("codes missing: %s" % ", ".join(missing))
    c = {}
    for k in CODE_KEYS:
        v = codes[k]
        if isinstance(v, (bool, np.bool_)) or not isinstance(v, (int, np.integer)):
            raise ValueError("code %s = %r is not an integer" % (k, v))
        if not 0 <= int(v) < CODE_RANGE[k]:
            raise ValueError("code %s = %d is outside 0..%d" % (k, v, CODE_RANGE[k] - 1))
        c[k] = int(v)
    return {"ctle1_code": c["c1rs"] + 8 * c["c1cs"], "ctle2_code": c["c2rs"] + 8 * c["c2cs"],
            "tap_code": c["tap"], "os_code": c["os"], "trime_code": c["trime"], "trimo_code": c["trimo"]}


def pulse_impulses(params, ts):
    """The parameter file's victim and FEXT pad pulses (unit EMF, times tx_amp_v) as impulses in V/s at the
    sample interval ts: rows (2, row_size), the victim first. A pulse p (one UI of +1) is resampled onto ts
    (0 after its end), the step response s(t) = sum_k p(t - k UI) built over the row, and the impulse is
    its first difference / ts."""
    ui = float(params["ui_s"])
    spb = _samples_per_bit(ui, ts)
    pdt = float(params["pulse_dt_s"])
    span = params["pulse_victim_v"].size * pdt
    row = (int(np.ceil(span / ts / spb)) + 2) * spb
    tt = np.arange(row) * ts
    rows = []
    for key in ("pulse_victim_v", "pulse_fext_v"):
        v = np.asarray(params[key], dtype=float)
        p = float(params["tx_amp_v"]) * np.interp(tt, np.arange(v.size) * pdt, v, right=0.0)
        step = np.zeros(row)
        for k in range(0, row, spb):
            step[k:] += p[:row - k]
        rows.append(np.diff(np.concatenate(([0.0], step))) / ts)
    return np.array(rows)


def _samples_per_bit(ui, ts):
    if not (np.isfinite(ui) and np.isfinite(ts) and ui > 0 and ts > 0):
        raise ValueError("ui and ts must be finite and > 0")
    spb = ui / ts
    if spb < 2 or abs(spb - round(spb)) > 1e-6 * spb:
        raise ValueError("the UI (%.4e s) must be an integer number (>= 2) of sample intervals (%.4e s)" % (ui, ts))
    return int(round(spb))


def load_library(lib_path):
    """The AMI library through ctypes, its three entry points typed; a missing or foreign file raises ValueError."""
    _file(lib_path, "AMI library")
    try:
        L = ctypes.CDLL(os.path.abspath(lib_path))
    except OSError as exc:
        raise ValueError("AMI library %r does not load: %s" % (lib_path, exc)) from None
    for name in ("AMI_Init", "AMI_GetWave", "AMI_Close"):
        if not hasattr(L, name):
            raise ValueError("AMI library %r exports no %s" % (lib_path, name))
    L.AMI_Init.restype = ctypes.c_long
    L.AMI_Init.argtypes = [ctypes.c_void_p, ctypes.c_long, ctypes.c_long, ctypes.c_double, ctypes.c_double,
                           ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                           ctypes.POINTER(ctypes.c_char_p)]
    L.AMI_GetWave.restype = ctypes.c_long
    L.AMI_GetWave.argtypes = [ctypes.c_void_p, ctypes.c_long, ctypes.c_void_p, ctypes.POINTER(ctypes.c_char_p),
                              ctypes.c_void_p]
    L.AMI_Close.restype = ctypes.c_long
    L.AMI_Close.argtypes = [ctypes.c_void_p]
    return L


def parameter_string(params_path, amic, corner=None):
    """AMI_parameters_in for the parameter file and the AMI codes (ami_codes), dfe_mode fixed."""
    if '"' in params_path or not all(32 <= ord(ch) < 127 for ch in params_path):
        raise ValueError("parameter file path %r: only printable ASCII without '\"' passes to the AMI" % params_path)
    s = '(%s (params_file "%s")' % (ROOT_NAME, params_path)
    if corner is not None:
        if not re.match(r"^[A-Za-z0-9_]+$", str(corner)):
            raise ValueError("corner %r is not a word" % corner)
        s += "(corner %s)" % corner
    for k in ("ctle1_code", "ctle2_code", "tap_code", "os_code", "trime_code", "trimo_code"):
        s += "(%s %d)" % (k, amic[k])
    return s + "(dfe_mode fixed))"


def run_ami(lib_path, params_string, rows, ts, ui, wave):
    """AMI_Init with the impulse rows (victim first) at ts, then one AMI_GetWave on wave (sample 0 at
    t = 0), then AMI_Close. Returns (output wave, clock times (t_j - UI/2, the -1 end mark removed),
    AMI_Init's parameters out)."""
    L = load_library(lib_path)
    rows = np.ascontiguousarray(np.atleast_2d(np.asarray(rows, dtype=float)))
    w = np.ascontiguousarray(np.array(wave, dtype=float))
    _finite("run_ami", rows, w)
    h = rows.ravel().copy()
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    rc = L.AMI_Init(h.ctypes.data_as(ctypes.c_void_p), rows.shape[1], rows.shape[0] - 1, ts, ui,
                    params_string.encode(), ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    if rc != 1 or not handle.value:
        raise RuntimeError("AMI_Init failed: %s" % (msg.value or b"no message").decode(errors="replace"))
    init_out = (out.value or b"").decode(errors="replace")
    try:
        nclk = int(np.ceil(w.size * ts / ui)) + 8
        clk = np.full(nclk, -2.0)
        gout = ctypes.c_char_p()
        rc = L.AMI_GetWave(w.ctypes.data_as(ctypes.c_void_p), w.size, clk.ctypes.data_as(ctypes.c_void_p),
                           ctypes.byref(gout), handle)
        if rc != 1:
            raise RuntimeError("AMI_GetWave failed: %s" % (gout.value or b"no message").decode(errors="replace"))
    finally:
        L.AMI_Close(handle)
    end = np.flatnonzero(clk == -1.0)
    if end.size == 0:
        raise RuntimeError("AMI_GetWave: the clock times carry no end mark (-1)")
    clk = clk[:end[0]]
    if not np.all(np.isfinite(w)):
        raise RuntimeError("AMI_GetWave returned a non-finite sample")
    return w, clk, init_out


def init_figures(init_out):
    """AMI_Init's `(ilinkctlerx_rx (name value) ...)` as {name: float}."""
    return {k: float(v) for k, v in re.findall(r"\((\w+) ([-+0-9.eE]+)\)", init_out)}


def _score(ts, v, bits, t_data0, ui, max_lag):
    n0 = lanemeas.bit_index(ts, t_data0, ui)     # the subset's common phase out before rounding
    best = None
    for lag in range(0, max_lag):
        idx = n0 - lag
        if idx.min() < 0 or idx.max() >= bits.size:
            continue
        agree = float(np.mean((v > 0) == (bits[idx] == 1)))
        if best is None or agree > best[0]:
            best = (agree, lag)
    return best, n0


def _nearest_offset(ts, t_ref):
    """Signed distance of each instant ts to the nearest of the sorted instants t_ref."""
    k = np.clip(np.searchsorted(t_ref, ts), 1, t_ref.size - 1) if t_ref.size > 1 else np.zeros(ts.size, int)
    if t_ref.size == 1:
        return ts - t_ref[0]
    d_lo = ts - t_ref[k - 1]
    d_hi = ts - t_ref[k]
    return np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)


def split_eyes(t_inst, v_inst, j_inst, victim_bits, t_data0, ui, t_min, t_max, t_even, max_lag=60,
               min_agree=0.9, min_instants=16):
    """Both summers' eyes from interleaved instants t_inst (s, one a UI), their samples v_inst (V, the
    slicer input less its threshold) and their indices j_inst (the subsets are j even and j odd). See the
    module docstring, step 4 and 5. Returns a dict: height_even, height_odd (V), lag_even, lag_odd,
    n_even, n_odd, n_ones_*, n_zeros_*, ones_min_*, zeros_max_*, agree_*, the AMI's parity of the subset
    named even (even_parity: 0 when it is the AMI's even summer) and offset_even_s (the median signed
    distance of its instants from the nearest lane even instant)."""
    t_inst = np.asarray(t_inst, dtype=float)
    v_inst = np.asarray(v_inst, dtype=float)
    j_inst = np.asarray(j_inst)
    t_even = np.sort(np.asarray(t_even, dtype=float).ravel())
    _finite("split_eyes", t_inst, v_inst, t_even, [t_data0, ui, t_min, t_max])
    bits = np.asarray(victim_bits)
    if bits.ndim != 1 or bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("split_eyes: victim_bits must be a non-empty 1-D array of 0/1")
    if t_inst.shape != v_inst.shape or t_inst.shape != j_inst.shape or t_inst.ndim != 1:
        raise ValueError("split_eyes: t_inst, v_inst and j_inst must be 1-D of equal length")
    if not (ui > 0 and t_max > t_min):
        raise ValueError("split_eyes: ui must be > 0 and t_max > t_min")
    inside = (t_inst > t_min) & (t_inst < t_max)
    if inside.sum() >= 2 and not np.allclose(np.diff(t_inst[inside]), ui, rtol=1e-3, atol=1e-3 * ui):
        raise ValueError("split_eyes: the instants are not one a UI")
    res = {}
    subsets = []
    for parity in (0, 1):
        sel = inside & (j_inst % 2 == parity)
        ts, v = t_inst[sel], v_inst[sel]
        if ts.size < min_instants:
            raise ValueError("split_eyes: %d instants of parity %d in the eye window, need %d"
                             % (ts.size, parity, min_instants))
        best, n0 = _score(ts, v, bits, t_data0, ui, max_lag)
        if best is None or best[0] < min_agree:
            raise ValueError("the AMI's samples (parity %d) do not follow the PRBS (best agreement %s)"
                             % (parity, None if best is None else "%.2f" % best[0]))
        d = bits[n0 - best[1]] == 1
        if not d.any() or d.all():
            raise ValueError("split_eyes: no one or no zero among the decisions of parity %d" % parity)
        off = _nearest_offset(ts, t_even)
        subsets.append({"height": float(v[d].min() - v[~d].max()), "lag": best[1], "agree": best[0],
                        "n": int(ts.size), "n_ones": int(d.sum()), "n_zeros": int((~d).sum()),
                        "ones_min": float(v[d].min()), "zeros_max": float(v[~d].max()),
                        "dist": float(np.median(np.abs(off))), "offset": float(np.median(off))})
    if min(s["dist"] for s in subsets) > ui:
        raise ValueError("split_eyes: the lane's even instants t_even are not beside the AMI's (nearest %.3e s)"
                         % min(s["dist"] for s in subsets))
    ev = 0 if subsets[0]["dist"] <= subsets[1]["dist"] else 1
    for name, s in (("even", subsets[ev]), ("odd", subsets[1 - ev])):
        res["height_" + name] = s["height"]
        res["lag_" + name] = s["lag"]
        res["agree_" + name] = s["agree"]
        res["n_" + name] = s["n"]
        res["n_ones_" + name] = s["n_ones"]
        res["n_zeros_" + name] = s["n_zeros"]
        res["ones_min_" + name] = s["ones_min"]
        res["zeros_max_" + name] = s["zeros_max"]
    res["even_parity"] = ev
    res["offset_even_s"] = subsets[ev]["offset"]
    return res


def ami_summer_eyes(lib_path, params_path, codes, t, vpad, victim_bits, t_data0, ui, t_min, t_max, t_even,
                    ts=None, corner=None, max_lag=60, min_agree=0.9):
    """The AMI's even and odd summer eye heights on the lane's pad waveform (see the module docstring).

    lib_path: the AMI library (ilinkctlerx_rx.so); params_path: the corner's parameter file; codes:
    {c1rs, c1cs, c2rs, c2cs, tap, os, trime, trimo} as ints; t, vpad: the lane's time points and
    v(pad_p) - v(pad_n); victim_bits: the PRBS sent from t_data0 (bit n leaves at t_data0 + n ui);
    (t_min, t_max): the eye window; t_even: the lane's even slicer instants (lanemeas.slicer_instants);
    ts: the AMI's sample interval (default ui/32); corner: passed to the AMI, which checks it against
    the file. Returns split_eyes' dict plus grid_t0 (s, the grid's start), ts, t_inst and v_inst (the
    AMI's instants in the lane's time and its samples there), init (AMI_Init's figures, the statistical
    eye) and codes (the AMI parameters)."""
    _file(lib_path, "AMI library")
    _file(params_path, "parameter file")
    t = np.asarray(t, dtype=float)
    vpad = np.asarray(vpad, dtype=float)
    _finite("ami_summer_eyes", t, vpad, [t_data0, ui, t_min, t_max])
    _finite("ami_summer_eyes (t_even)", t_even)
    if t.ndim != 1 or t.shape != vpad.shape or t.size < 2:
        raise ValueError("ami_summer_eyes: t and vpad must be 1-D of equal length, at least 2 points")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("ami_summer_eyes: t must not decrease and must span some time")
    params = charac.read_params(params_path)
    if abs(ui - params["ui_s"]) > 1e-6 * ui:
        raise ValueError("ui %.6e s is not the parameter file's ui_s %.6e s" % (ui, params["ui_s"]))
    ts = ui / 32 if ts is None else float(ts)
    _samples_per_bit(ui, ts)
    amic = ami_codes(codes)
    pstr = parameter_string(params_path, amic, corner)
    rows = pulse_impulses(params, ts)
    t0 = t_data0 + ui * np.ceil((t[0] - t_data0) / ui - 1e-9)
    if not (t_min >= t0 and t_max <= t[-1]):
        raise ValueError("the eye window (%.4e, %.4e) s is not inside the waveform (%.4e .. %.4e s)"
                         % (t_min, t_max, t0, t[-1]))
    for shift in (0, 1):
        g0 = t0 + shift * ui
        n = int(np.floor((t[-1] - g0) / ts + 1e-9)) + 1
        tg = g0 + ts * np.arange(n)
        out, clk, init_out = run_ami(lib_path, pstr, rows, ts, ui, np.interp(tg, t, vpad))
        t_inst = g0 + clk + ui / 2
        v_inst = np.interp(t_inst, tg, out)
        res = split_eyes(t_inst, v_inst, np.arange(t_inst.size), victim_bits, t_data0, ui, t_min, t_max, t_even,
                         max_lag=max_lag, min_agree=min_agree)
        if res["even_parity"] == 0:
            break
    else:
        raise RuntimeError("the AMI's even summer stays away from the lane's even instants one UI later too")
    res.update({"grid_t0": float(g0), "ts": ts, "t_inst": t_inst, "v_inst": v_inst,
                "init": init_figures(init_out), "codes": amic})
    return res


def _pair(x, what):
    if isinstance(x, dict):
        if "even" in x and "odd" in x:
            e, o = x["even"], x["odd"]
        elif "height_even" in x and "height_odd" in x:
            e, o = x["height_even"], x["height_odd"]
        else:
            raise ValueError("%s: a dict needs keys even and odd (or height_even and height_odd)" % what)
    else:
        try:
            e, o = x
        except (TypeError, ValueError):
            raise ValueError("%s: give (even, odd) or a dict" % what) from None
    try:
        e, o = float(e), float(o)
    except (TypeError, ValueError):
        raise ValueError("%s: the heights must be numbers" % what) from None
    if not (np.isfinite(e) and np.isfinite(o)):
        raise ValueError("%s: a height is not finite" % what)
    return e, o


def eye_error_pct(ami_heights, lane_heights):
    """The worst over both summers of 100 |h_ami - h_lane| / h_lane. Each argument is (even, odd) in
    volts or a dict with even/odd (or height_even/height_odd, as ami_summer_eyes returns). Raises on a
    lane height that is not finite or not > 0 (an error against a closed eye means nothing)."""
    ae, ao = _pair(ami_heights, "ami_heights")
    le, lo = _pair(lane_heights, "lane_heights")
    if not (le > 0 and lo > 0):
        raise ValueError("lane eye heights must be > 0 (even %.4g V, odd %.4g V)" % (le, lo))
    return float(max(100.0 * abs(ae - le) / le, 100.0 * abs(ao - lo) / lo))
