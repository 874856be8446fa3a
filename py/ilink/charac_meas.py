"""The characterisation's readings: from the tables of benches/charac.py's decks to the parameter file's figures.

benches/charac.py writes the decks, runs ngspice and reads its output tables; these functions turn the tables into
figures, with every check that decides one (tests/test_charac_meas.py). Each raises ValueError on an input that is
missing, garbled or fails its check; the bench reports it as the deck's failure.

- ``last_mean(t, v, t0, t1, frac)``: the mean of v over the last frac of a slot (5 ps short of its end).
- ``static_figures(t, w, slots, groups, reads, n_levels)``: the static deck (clocks held): the DACs' load voltages at
  its operating point, h1 at its tap code from the three holds (+1, -1, +1), each slicer's threshold at the codes run,
  the even preamplifier's gain (the slope of its output against the summer's).
- ``dac_slots(t, i, sign, n_codes, ...)``: a DAC's current per code from the dacs transient (a code every slot, or
  every two slots), each code's settling checked over its last DAC_SETTLE_FRAC.
- ``dc_currents(table, n, sign)``: a DAC's current per code from its DC sweep, monotonic within DAC_MONOTONIC_LSB.
- ``code_lists(cur, ...)``: os_v, tap_v (h1 at its code scaled by the tap DAC's current) and each slicer's threshold
  at every code (the run codes' figures through the DAC's current).
- ``slicer_lists(thr, sum_k, thr_dc, ...)``: trim_v, trimo_v, trimx_v, lvl_v and the slicers' offsets from their
  thresholds (trim_v the even slicer's), the error slicer's lists from deck errthr where it ran.
- ``noise_figures(tabs, f_fit)``: noise_in_v_rms (the worst CTLE code) and the buffer's and summers' one-pole fits.
- ``errthr_figures(...)``: deck errthr: the error slicer's threshold at every level and trim code, its own noise.
- ``pulse_figures(t, v, ...)``: the victim's and the aggressor's pulse responses, the victim's decay checked.
- ``slicer_sens_figures(t, ck, se, q, sens, t_ck)``: the sensitivity deck's decisions and figures.
- ``loop_figures(t, ck, se, loop, t_ck, step_min)``: the DFE loop time, the worst of the loop deck's changes.
"""

import numpy as np

from . import charac, fit

# a DAC's current may move by at most this much of an LSB over the last DAC_SETTLE_FRAC of a code's slot (the dacs
# transient: at ss_cold a level DAC's major carry still moved by 2.3 LSB, an os carry by 1.1 LSB, over the last 30 % of
# a 2.2 ns code); a code's figure is the mean of its slot's last DAC_MEAN_FRAC
DAC_SETTLE_LSB = 0.5
DAC_SETTLE_FRAC = 0.3
DAC_SETTLE_AT = 0.7                   # = 1 - DAC_SETTLE_FRAC: where in the slot the settling check reads the current
DAC_MEAN_FRAC = 0.1
# a DAC's DC sweep may fall from one code to the next by at most this much of an LSB (monotonic by construction)
DAC_MONOTONIC_LSB = 0.1
# each slicer list's mid code (its zero) and code count: the three 7-bit trims (offset binary, mid 64) and the 6-bit
# level (mid 32); the bench's codes (benches/charac.py MID, BUSES) are these
MID_CODES = {"trim": 64, "trimo": 64, "trimx": 64, "lvl": 32}
N_CODES = {"trim": 128, "trimo": 128, "trimx": 128, "lvl": 64}
# the static deck: the odd slicer's decision after its pulse and while held must be at least DEC_Q_MIN (V) the
# right way; a decision is read over its slot's last 20 %, a hold and a threshold level over the last 30 %
DEC_Q_MIN = 0.05
DEC_FRAC = 0.2
HOLD_FRAC = 0.3
HOLD_SIGNS = (1, -1, 1)               # the odd decision's holds for h1, in their order
# the static deck's waveforms that give the thresholds, in th's column order
TH_COLS = ("se", "ite", "itx", "so", "ito")
# the DACs' load voltages read at the static deck's operating point
VN_KEYS = ("itap", "ite_p", "ite_n", "itx_p", "itx_n")
# the pulse response must fall to PULSE_DECAY of its peak within its last PULSE_TAIL_N points
PULSE_DECAY = 0.02
PULSE_TAIL_N = 20
# the slicer deck: a clock crossing within EDGE_TOL_S of a scheduled edge; resolved right = q on the right side
# half a period after the edge and at SENS_Q_END of its swing by the period's end
EDGE_TOL_S = 40e-12
SENS_Q_END = 0.9
# the DFE loop time: from the clock edge to the even summer's output within LOOP_FRAC of its step
LOOP_FRAC = 0.10


def last_mean(t, v, t0, t1, frac=HOLD_FRAC):
    """The mean of v over the last frac of the slot t0..t1, 5 ps short of its end (v 10 ps before the end when no
    point falls there)."""
    w = (t >= t1 - frac * (t1 - t0)) & (t <= t1 - 5e-12)
    if not np.any(w):
        return float(np.interp(t1 - 10e-12, t, v))
    return float(np.mean(v[w]))


def _check_wave(t, w, keys, who):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("%s: the time does not rise or is not finite" % who)
    out = {}
    for k in keys:
        if k not in w:
            raise ValueError("%s: no waveform %s" % (who, k))
        v = np.asarray(w[k], dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError("%s: waveform %s is not finite or not as long as the time" % (who, k))
        out[k] = v
    return t, out


def static_figures(t, w, slots, groups, reads, n_levels):
    """The static deck's figures. w: {name: waveform at t} for TH_COLS, "qo" (the odd slicer's output), VN_KEYS;
    slots: benches/charac.py's static_schedule (kind, index, t0, t1, codes, pad level); groups: the threshold groups
    ({bus: code}); reads: (figure, the groups it is read in, the summer output's waveform, the slicer preamplifier's
    waveform, its bus). Returns {vn, h1, qswing, drift, thr_run, thr_codes, gain}."""
    t, w = _check_wave(t, w, TH_COLS + ("qo",) + VN_KEYS, "static")
    if not slots:
        raise ValueError("static: no slots")
    t_op = slots[0][2] - 10e-12           # before the first slot: the operating point
    vn = {k: float(np.interp(t_op, t, w[k])) for k in VN_KEYS}
    th = np.full((len(groups), n_levels, len(TH_COLS)), np.nan)
    holds = []
    decs = []
    for kind, idx, t0, t1, cset, lev in slots:
        if kind == "thr":
            th[idx[0], idx[1]] = [last_mean(t, w[k], t0, t1) for k in TH_COLS]
        elif kind == "dec":
            decs.append((idx[1], lev, last_mean(t, w["qo"], t0, t1, frac=DEC_FRAC)))
        elif kind == "tap":
            holds.append((idx[1], last_mean(t, w["se"], t0, t1), last_mean(t, w["qo"], t0, t1),
                          float(np.interp(t0 + 0.7 * (t1 - t0), t, w["se"]))))
        else:
            raise ValueError("static: a slot of kind %r" % (kind,))
    if not np.all(np.isfinite(th)):
        raise ValueError("static: a threshold level was not run")
    for sign, lev, q in decs:
        if abs(q) < DEC_Q_MIN or np.sign(q) != sign:
            raise ValueError("the odd slicer's decision after the %+.2f V pulse is %.3f V, not %+d" % (lev, q, sign))
    if tuple(h[0] for h in holds) != HOLD_SIGNS:
        raise ValueError("the holds for h1 are %s, not the odd decision at %s" % (
            [h[0] for h in holds], ", ".join("%+d" % s for s in HOLD_SIGNS)))
    q = np.array([h[2] for h in holds])
    if np.any(np.sign(q) != np.array([h[0] for h in holds])) or np.min(np.abs(q)) < DEC_Q_MIN:
        raise ValueError("the odd slicer's decision is not held (q %s V)" % ", ".join("%.3f" % x for x in q))
    qswing = float(np.min(np.abs(q)))
    # v = m - h1 d: the two +1 holds (before and after the -1 one) averaged, so a slow drift cancels
    h1 = charac.h1_from_holds(holds[0][1], holds[1][1], holds[2][1])
    drift = max(abs(h[1] - h[3]) for h in holds)
    thr_run = {}
    thr_codes = {}
    for key, grp, xname, yname, bus in reads:
        vals = []
        thr_codes[key] = [groups[g][bus] for g in grp]
        xcol, col = TH_COLS.index(xname), TH_COLS.index(yname)
        for j, cd in zip(grp, thr_codes[key]):
            x = th[j, :, xcol]
            o = np.argsort(x)
            try:
                vals.append(charac.zero_crossing(x[o], th[j, o, col]))
            except ValueError as exc:
                raise ValueError("%s code %d: %s" % (key, cd, exc)) from None
        thr_run[key] = np.array(vals)
    # the even preamplifier's gain: the slope of its outputs (its trim nodes) against the summer's output, mid codes
    gain = float(np.polyfit(th[1, :, 0], th[1, :, 1], 1)[0])
    return {"vn": vn, "h1": h1, "qswing": qswing, "drift": drift, "thr_run": thr_run, "thr_codes": thr_codes,
            "gain": gain}


def dac_slots(t, i, sign, n_codes, n_slots=128, t_first=0.2e-9, t_slot=2.8e-9, limit_lsb=DAC_SETTLE_LSB, name="DAC",
              lsb_codes=None):
    """A DAC's current per code from the dacs transient: slot j (t_first + j t_slot, t_slot long) of the first n_slots
    holds code j // (n_slots / n_codes) (the run may go on past them); each code's current (times sign) is the mean of
    its slots' last DAC_MEAN_FRAC, and may have moved by at most limit_lsb of an LSB (the largest current over
    lsb_codes, the DAC's own code count n_codes unless given) from DAC_SETTLE_AT of its slots to that. Returns
    (currents, (the largest movement in LSB, its code)). Raises on a garbled run, a largest current under lsb_codes x
    CURRENT_FLOOR_A, or a code that has not settled."""
    t, w = _check_wave(t, {"i": i}, ("i",), name)
    i = w["i"]
    if sign not in (1, -1):
        raise ValueError("%s: sign must be +1 or -1" % name)
    if not (isinstance(n_codes, int) and 0 < n_codes <= n_slots and n_slots % n_codes == 0):
        raise ValueError("%s: %r codes in %d slots" % (name, n_codes, n_slots))
    per = n_slots // n_codes                      # slots a code
    lsb_codes = n_codes if lsb_codes is None else lsb_codes
    if not (isinstance(lsb_codes, int) and lsb_codes > 0):
        raise ValueError("%s: the LSB's code count %r is not a positive whole number" % (name, lsb_codes))
    if t[0] > t_first or t[-1] < t_first + n_slots * t_slot - 5e-12:
        raise ValueError("%s: the run (%.4g .. %.4g s) does not hold the %d slots" % (name, t[0], t[-1], n_slots))
    w = t <= t_first + n_slots * t_slot
    lsb = np.max(np.abs(i[w])) / lsb_codes
    if not lsb >= charac.CURRENT_FLOOR_A:
        raise ValueError("%s's largest current %.4e A is under %d x the floor %.1e A: no DAC" % (
            name, lsb_codes * lsb, lsb_codes, charac.CURRENT_FLOOR_A))
    cur = []
    worst = (0.0, 0)
    for j in range(n_codes):
        t0 = t_first + j * per * t_slot
        t1 = t0 + per * t_slot
        v = sign * last_mean(t, i, t0, t1, frac=DAC_MEAN_FRAC)
        mid = sign * float(np.interp(t0 + DAC_SETTLE_AT * per * t_slot, t, i))
        m = abs(v - mid) / lsb
        if m > worst[0]:
            worst = (m, j)
        cur.append(v)
    if worst[0] > limit_lsb:
        raise ValueError("%s's current moved by %.2f of an LSB over the last %.0f %% of code %d's slot (%.1f ns)"
                         % (name, worst[0], 100 * DAC_SETTLE_FRAC, worst[1], t_slot * per * 1e9))
    return np.array(cur), worst


def dc_currents(table, n, sign):
    """A DAC's current per code from its DC sweep (charac.dac_sweep), monotonic within DAC_MONOTONIC_LSB."""
    return charac.dac_sweep(table, n, sign, monotonic_lsb=DAC_MONOTONIC_LSB)


# each slicer's threshold list and the DAC whose current carries it from the run codes to every code
THR_DAC = (("trim", "trim"), ("lvl", "lvl"), ("trimo", "trim"), ("trimx", "trimx"))


def code_lists(cur, os_codes, os_run, h1, tap_code, thr_codes, thr_run):
    """The per-code lists from the DACs' currents per code (cur: {os, tap, trim, lvl, trimx}): os_v through ugbuf's
    output at os_codes (os_run), tap_v = h1 at tap_code times the tap DAC's current over its current there, and each
    slicer's threshold at every code ("_thr_<key>") through its DAC's current from its run codes."""
    for k in ("os", "tap", "trim", "lvl", "trimx"):
        if k not in cur:
            raise ValueError("code lists: no currents of the %s DAC" % k)
    res = {"os_v": list(charac.through(cur["os"][list(os_codes)], os_run, cur["os"])),
           "tap_v": list(charac.scale_by_current(h1, cur["tap"], tap_code))}
    for key, dac in THR_DAC:
        if key not in thr_codes or key not in thr_run:
            raise ValueError("code lists: no thresholds of %s" % key)
        res["_thr_" + key] = charac.through(cur[dac][thr_codes[key]], thr_run[key], cur[dac])
    return res


def slicer_lists(thr, sum_k, thr_dc=None, lvl_codes=(), trimx_codes=()):
    """Each slicer's threshold at its mid code kept as its offset (off_*_v, at the summer input), the shift from it per
    code as its own list: trim_v the even slicer's (thr["trim"]), trimo_v the odd's, trimx_v the error slicer's, lvl_v
    the level's with the error slicer's trim at mid. thr_dc ({lvl, trimx}, deck errthr's thresholds at every code, or
    None): the error slicer's lists from it instead (off_err_v stays the static deck's). Returns (values, notes)."""
    for k in ("trim", "lvl", "trimo", "trimx"):
        if k not in thr:
            raise ValueError("slicer lists: no thresholds of %s" % k)
    vals = {}
    notes = []
    mc = MID_CODES
    vals["trim_v"], vals["off_even_v"] = charac.threshold_and_offset(thr["trim"], sum_k, mc["trim"])
    vals["lvl_v"], vals["off_err_v"] = charac.threshold_and_offset(thr["lvl"], sum_k, mc["lvl"])
    vals["trimo_v"], vals["off_odd_v"] = charac.threshold_and_offset(thr["trimo"], sum_k, mc["trimo"])
    vals["trimx_v"], _ = charac.threshold_and_offset(thr["trimx"], sum_k, mc["trimx"])
    # the error slicer's level and trim lists from deck errthr's thresholds at every code (their shifts from its
    # threshold at level 32, trim 64, as lvl_v and trimx_v are); off_err_v stays the static deck's, the error slicer
    # itself in the whole dfe
    if thr_dc is not None:
        thr_dc = {k: np.asarray(thr_dc[k]) for k in ("lvl", "trimx")}
        old = {"lvl": vals["lvl_v"], "trimx": vals["trimx_v"]}
        vals["lvl_v"], _ = charac.threshold_and_offset(thr_dc["lvl"], sum_k, mc["lvl"])
        vals["trimx_v"], _ = charac.threshold_and_offset(thr_dc["trimx"], sum_k, mc["trimx"])
        notes.append("lvl_v, trimx_v: from deck errthr at every code (above), not through the DAC's current from "
                     "the static deck's codes; against the static deck's thresholds at level codes %s: %s mV, at "
                     "trim codes %s: %s mV (errthr less static, each as its shift from the mid code's); against "
                     "the static codes' figures through the current at every code: level %+.2f .. %+.2f mV, "
                     "trim %+.2f .. %+.2f mV; errthr's threshold at mid %.4e V against the static deck's %.4e V "
                     "(off_err_v's)" % (
                         list(lvl_codes), ", ".join("%+.2f" % (((thr_dc["lvl"][c] - thr_dc["lvl"][mc["lvl"]]) -
                                                              (thr["lvl"][c] - thr["lvl"][mc["lvl"]])) * 1e3)
                                                    for c in lvl_codes),
                         list(trimx_codes),
                         ", ".join("%+.2f" % (((thr_dc["trimx"][c] - thr_dc["trimx"][mc["trimx"]]) -
                                               (thr["trimx"][c] - thr["trimx"][mc["trimx"]])) * 1e3)
                                   for c in trimx_codes),
                         np.min(vals["lvl_v"] - old["lvl"]) * 1e3, np.max(vals["lvl_v"] - old["lvl"]) * 1e3,
                         np.min(vals["trimx_v"] - old["trimx"]) * 1e3,
                         np.max(vals["trimx_v"] - old["trimx"]) * 1e3, thr_dc["lvl"][mc["lvl"]],
                         thr["lvl"][mc["lvl"]]))
    for k in ("trim_v", "lvl_v", "trimo_v", "trimx_v"):
        vals[k] = list(vals[k])
    notes.append("off_even_v, off_odd_v, off_err_v: each slicer's threshold at d at its mid code (trim %d; the "
                 "error slicer at level %d, trim %d), %.4e / %.4e / %.4e V at the summer output, kept as its "
                 "offset at the summer input (-threshold / sum_k); trim_v, trimo_v, trimx_v and lvl_v are the "
                 "shifts from the mid code's threshold (trimx_v's and lvl_v's both from the error slicer's "
                 "threshold at level %d, trim %d); off_buf_v 0: os_v is ugbuf's output itself, its own "
                 "offset included" % (mc["trim"], mc["lvl"], mc["trimx"], thr["trim"][mc["trim"]],
                                      thr["trimo"][mc["trimo"]], thr["lvl"][mc["lvl"]], mc["lvl"], mc["trimx"]))
    return vals, notes


def noise_figures(tabs, f_fit):
    """The noise deck's figures. tabs: {tag: (noise table (f, onoise), AC table (f, hs re, im, hb re, im, ho re, im))}
    for the CTLE codes "min", "mid", "max". The summer's power gain interpolated (log f) onto the noise grid refers each
    code's output noise to the summer input; noise_in_v_rms is the WORST (largest) of the three. At "mid" the buffer's
    and both summers' one-pole fits over f_fit (each gain at least GAIN_FLOOR, each pole at or above the band's lowest
    frequency). Returns {"vals": {tag: V rms}, "noise_in_v_rms", "worst": tag, "buf", "sum", "odd": fit results}."""
    vals = {}
    out = {}
    for tag in ("min", "mid", "max"):
        if tag not in tabs:
            raise ValueError("noise: no run at CTLE code %s" % tag)
        n, a = (np.asarray(x, dtype=float) for x in tabs[tag])
        if n.ndim != 2 or n.shape[1] < 2 or a.ndim != 2 or a.shape[1] < 7 or n.shape[0] < 2 or a.shape[0] < 2:
            raise ValueError("noise: the %s tables are %s and %s, expected 2 and 7 columns" % (tag, n.shape, a.shape))
        if abs(n[0, 0] / a[0, 0] - 1) > 0.01 or abs(n[-1, 0] / a[-1, 0] - 1) > 0.01:
            raise ValueError("noise and AC frequency ranges differ at %s" % tag)
        # ngspice's noise and AC grids differ slightly: the summer's power gain interpolated (log f)
        hs2 = np.interp(np.log(n[:, 0]), np.log(a[:, 0]), a[:, 1] ** 2 + a[:, 2] ** 2)
        vals[tag] = charac.integrate_noise(n[:, 0], n[:, 1], hs2)
        if tag == "mid":
            band = (a[:, 0] >= f_fit[0] * 0.999) & (a[:, 0] <= f_fit[1] * 1.001)
            fr = a[band, 0]
            rb = fit.fit_pole(fr, a[band, 3] + 1j * a[band, 4])
            rs = fit.fit_pole(fr, a[band, 1] + 1j * a[band, 2])
            ro = fit.fit_pole(fr, a[band, 5] + 1j * a[band, 6])
            for who, r in (("buffer", rb), ("even summer", rs), ("odd summer", ro)):
                # a gain under the floor is no stage (charac.GAIN_FLOOR); a pole under the band's lowest frequency was
                # not within the data's reach
                if not (r.k >= charac.GAIN_FLOOR and r.fp1 >= f_fit[0]):
                    raise ValueError("noise deck: the %s's one-pole fit gives k %.4g, pole %.4g Hz: a gain under %g or "
                                     "a pole under %.0e Hz" % (who, r.k, r.fp1, charac.GAIN_FLOOR, f_fit[0]))
            out["buf"], out["sum"], out["odd"] = rb, rs, ro
    out["noise_in_v_rms"], out["worst"] = charac.worst_noise(vals)
    out["vals"] = vals
    return out


def errthr_figures(h, a, n_o, n_s, holds, servo_limit, settle_lsb, back_v, mid=None, n=None):
    """Deck errthr's figures. h: the AC of the input stage's gain from d (f, re, im); a: the transient (t, d, o_p - o_n,
    pads); n_o, n_s: the noise at the stage's outputs and at the even summer's output (f, V/sqrt(Hz)); holds: {"lvl",
    "trimx"}: each bus's (code, t0, t1) list; mid, n: {bus: its mid code}, {bus: its code count} (MID_CODES, N_CODES
    unless given: the level 32 of 64, the error trim 64 of 128). Returns {"hp", "lvl", "trimx" (thresholds at every
    code), "<bus>_res", "<bus>_pads", "<bus>_settle", "<bus>_back", "sln" (the stage's own noise at d), "whole",
    "at_d"}."""
    h, a, n_o, n_s = (np.asarray(x, dtype=float) for x in (h, a, n_o, n_s))
    if h.ndim != 2 or h.shape[1] < 3 or h.shape[0] < 2 or a.ndim != 2 or a.shape[1] < 4:
        raise ValueError("errthr: the AC table is %s, the transient %s: expected 3 and 4 columns" % (h.shape, a.shape))
    hp = float(h[0, 1])               # the stage's gain from d to its outputs at the lowest frequency (real, > 0)
    if not (hp >= charac.GAIN_FLOOR and abs(h[0, 2]) < 0.05 * hp):
        raise ValueError("errthr: the input stage's gain at %.3g Hz is %.4g%+.4gj, not a real at or above the floor %g"
                         % (h[0, 0], h[0, 1], h[0, 2], charac.GAIN_FLOOR))
    out = {"hp": hp}
    mid = MID_CODES if mid is None else mid
    n = N_CODES if n is None else n
    for key in ("lvl", "trimx"):
        try:
            j, worst, back = charac.hold_tables(a[:, 0], a[:, 1:4], holds[key], hp, mid[key], n[key], settle_lsb,
                                                back_v)
            out[key] = charac.servo_thresholds(j, n[key], hp, servo_limit)
        except (KeyError, ValueError) as exc:
            raise ValueError("errthr: %s: %s" % (key, exc)) from None
        out[key + "_res"] = float(np.max(np.abs(j[:, 2])))
        out[key + "_pads"] = (float(np.min(j[:, 3])), float(np.max(j[:, 3])))
        out[key + "_settle"] = worst
        out[key + "_back"] = back
    if n_o.ndim != 2 or n_o.shape[1] < 2 or n_o.shape[0] < 2:
        raise ValueError("errthr: the noise table is %s, expected 2 columns" % (n_o.shape,))
    if n_o.shape != n_s.shape or not np.allclose(n_o[:, 0], n_s[:, 0], rtol=1e-6):
        raise ValueError("errthr: the two noise runs' frequencies differ")
    if abs(n_o[0, 0] / h[0, 0] - 1) > 0.01 or abs(n_o[-1, 0] / h[-1, 0] - 1) > 0.01:
        raise ValueError("errthr: noise and AC frequency ranges differ")
    h2 = np.interp(np.log(n_o[:, 0]), np.log(h[:, 0]), h[:, 1] ** 2 + h[:, 2] ** 2)
    try:
        out["sln"] = charac.own_noise(n_o[:, 0], n_o[:, 1], n_s[:, 1], h2)
        out["whole"] = charac.integrate_noise(n_o[:, 0], n_o[:, 1], h2)
        out["at_d"] = charac.integrate_noise(n_o[:, 0], n_s[:, 1], np.ones_like(h2))
    except ValueError as exc:
        raise ValueError("errthr: %s" % exc) from None
    return out


def pulse_figures(t, v, t_vic, t_agg, amp, dt, length):
    """The pulse deck's figures: the victim's and the aggressor's pulse responses per volt (charac.pulse_from_slots,
    each from its pulse's start less the level before it), the victim's decay checked (charac.pulse_decayed: its last
    PULSE_TAIL_N points within PULSE_DECAY of its peak). Returns (victim, fext, peak, tail)."""
    vic = charac.pulse_from_slots(t, v, t_vic, None, amp, dt, length)
    ext = charac.pulse_from_slots(t, v, t_agg, None, amp, dt, length)
    try:
        pk, tail = charac.pulse_decayed(vic, PULSE_DECAY, PULSE_TAIL_N)
    except ValueError as exc:
        raise ValueError("%s (victim, within %.1f ns)" % (exc, length * 1e9)) from None
    return vic, ext, pk, tail


def _nearest(arr, x):
    if not arr.size:
        raise ValueError("slicer: no clock crossing at all")
    i = int(np.argmin(np.abs(arr - x)))
    if abs(arr[i] - x) > EDGE_TOL_S:
        raise ValueError("slicer: no clock crossing near %.3e s" % x)
    return float(arr[i])


def slicer_sens_figures(t, ck, se, q, sens, t_ck):
    """The sensitivity deck's figures. sens: the scheduled (edge, pad amplitude) of each decision. Each edge is ck's
    rising crossing within EDGE_TOL_S of it; q's full swing is the median |q| at the end of the period after the
    largest amplitude's edges; a decision resolved right when q is on d's side half a period after its edge and at
    SENS_Q_END of the swing by the period's end, with its clock-to-q measured (charac.decisions). Returns (rows (amp,
    |d|, clock-to-q or None, right), charac.slicer_figures(rows))."""
    t, w = _check_wave(t, {"ck": ck, "se": se, "q": q}, ("ck", "se", "q"), "slicer")
    ck, se, q = w["ck"], w["se"], w["q"]
    if not sens:
        raise ValueError("slicer: no decisions scheduled")
    rising = charac.crossings(t, ck, 0.0, rising=True)
    edges = [_nearest(rising, te) for te, _ in sens]
    # the full swing: q settled at the end of the period after the largest inputs
    top = max(amp for _, amp in sens)
    big = [e for e, (te, amp) in zip(edges, sens) if amp == top]
    swing = float(np.median([abs(np.interp(e + t_ck - 5e-12, t, q)) for e in big]))
    dec = charac.decisions(t, ck, se, q, edges, t_ck, swing)
    rows = []
    for (te, amp), e, (d, ckq, q_end) in zip(sens, edges, dec):
        q_half = float(np.interp(e + t_ck / 2, t, q)) * (1 if d > 0 else -1)
        ok = bool(q_half > 0 and q_end >= SENS_Q_END and (ckq is None or np.isfinite(ckq)))
        rows.append((amp, abs(d), ckq, ok))
    return rows, charac.slicer_figures(rows)


def loop_figures(t, ck, se, loop, t_ck, step_min):
    """The DFE loop time. loop: the scheduled odd edges that decide each change of the input (each change just after
    the odd edge a period before, 50 ps after it). For each, the first clock edge (either polarity) after the input has
    reached the summer at which the summer's output steps by at least step_min (and had settled before it, and starts
    moving right after it) starts the loop time; the loop time is from that edge to the output within LOOP_FRAC of its
    step (charac.settle_time). Returns {"loops", "steps", "kinds", "dfe_loop_s": the WORST (largest) loop time}."""
    t, w = _check_wave(t, {"ck": ck, "se": se}, ("ck", "se"), "loop")
    ck, se = w["ck"], w["se"]
    if not loop:
        raise ValueError("loop: no changes scheduled")
    rising = charac.crossings(t, ck, 0.0, rising=True)
    falling = charac.crossings(t, ck, 0.0, rising=False)
    edges_all = np.sort(np.concatenate((rising, falling)))
    loops, steps, kinds = [], [], []
    for ev in loop:
        t_in = ev - t_ck + 50e-12           # the input's change at the pads
        found = None
        for e in edges_all[(edges_all > t_in + 30e-12) & (edges_all < ev + 10e-12)]:
            step0 = float(np.mean(se[(t >= e + 150e-12) & (t <= e + 230e-12)]) - np.interp(e, t, se))
            still = abs(np.interp(e, t, se) - np.interp(e - 20e-12, t, se)) < 0.25 * abs(step0)   # input settled
            starts = abs(np.interp(e + 40e-12, t, se) - np.interp(e, t, se)) >= 0.3 * abs(step0)  # right after it
            if abs(step0) >= step_min and still and starts:
                found = e
                break
        if found is None:
            raise ValueError("loop: no feedback step after the input change at %.3e s" % t_in)
        try:
            dt, step = charac.settle_time(t, se, found, found + 150e-12, found + 230e-12, LOOP_FRAC, min_step=step_min)
        except ValueError as exc:
            raise ValueError("loop: %s" % exc) from None
        loops.append(dt)
        steps.append(step)
        kinds.append("odd-slicer" if falling.size and np.min(np.abs(falling - found)) < 1e-15 else "even-slicer")
    return {"loops": loops, "steps": steps, "kinds": kinds, "dfe_loop_s": max(loops)}
