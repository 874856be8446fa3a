"""The lane bench's plan and its segment analysis: what benches/lane.py decides and measures, each part here
so that a test reaches it (tests/test_lanebench.py).

- ``code_pins(codes, order)``: the code pins of rx_slice, LSB first (bus0 is the code's bit 0);
- ``model_plan(fig, order, widths, ui)``: the codes, the aggressor's edge offset and the sampling phase that
  the model bench printed (benches/model.py), checked: every figure there and a number, the training done
  (train_done = 1: a failed training leaves no codes to run on), the codes within their widths, the offset
  within one UI;
- ``error_threshold(params, codes)``: the error slicer's threshold at the summer, lvl_v[lvl] + trimx_v[trimx]
  - sum_k off_err_v of the corner's parameter file, as the model decides e (a positive shift raises it);
- ``clock_delay_ps(phase_ps, ck_offset_ps, ui)``: the delay of the bench's clock source ck5i that puts the
  slicers' sampling instants at the model's sampling phase;
- ``tx_waves(nbits, vic_offset, agg_offset, agg_delay, t_data0, ui, vic_seed, agg_seed)``: the two
  transmitters' leg EMFs (victim PRBS7, aggressor PRBS9 delayed by agg_delay);
- ``e_before_window(first_sent, e_pos, lag_even, t_data0, ui, t_start)``: whether the first counted word's error decisions
  precede the error check's window (the word is then not counted);
- ``write_emf_pwl(path, t, v)``: a leg EMF's points as the arguments of a behavioural source's pwl(time, ...)
  (no breakpoints at its corners);
- ``summers(cols)``: the even and odd summers' differential waveforms from the saved columns;
- ``analyse_analog(t, cols, victim, ebits, e_threshold, t_data0, t_min, t_max, ui, period)``: both summers'
  eyes at their slicers' instants and the error check, on the EVEN summer (the error slicer loads it);
- ``worst_ami(results)`` and ``ami_lines(results)``: the AMI comparison of the segment whose eye error is the
  largest (the worse segment is the one printed).
- ``step_limit_s(slicer_tau_s)``: the lane transient's step limit from the slicers' regeneration time constant
  that the characterisation measured at the corner (tau / 2 within 3 to 5 ps), ``step_text``, ``slicer_tau``;
- ``clock_path_delays(t, src, pins, k5i, t_after, period)``: the clock path's delay from the clock path deck's run
  (the source's EMF and the pins to the slicers' clock k5i);
- ``segment_windows(t_data0, t_stop, rst_release, eye_after_data, t_open=...)``: a segment's eye and energy window;
- ``ami_figures(r_ami, lane_heights)``: a segment's AMI figures beside the lane's eye heights.

Every function raises ValueError on input it can't use; nothing is returned as a silent zero.
"""

import math

import numpy as np

from . import lanemeas, prbs, pwl

NUM_KEYS = ("margin_1e12_ui", "agg_edge_offset_ps", "train_us")


def code_pins(codes, order):
    """[(pin, bit)] of every code bus in order: codes[bus] = (width, value); pin "bus<k>" carries bit k of
    the value (LSB first, bus0 = bit 0). Raises on a bus missing or a value that does not fit its width."""
    pins = []
    for bus in order:
        if bus not in codes:
            raise ValueError("code %s missing" % bus)
        width, value = codes[bus]
        if not (isinstance(value, (int, np.integer)) and 0 <= value < (1 << width)):
            raise ValueError("code %s = %r does not fit %d bits" % (bus, value, width))
        for k in range(width):
            pins.append(("%s%d" % (bus, k), (int(value) >> k) & 1))
    return pins


def _number(fig, key):
    v = fig.get(key)
    if v is None:
        raise ValueError("the model bench printed no %s" % key)
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise ValueError("the model bench printed %s = %r, not a number" % (key, v)) from None
    if not math.isfinite(x):
        raise ValueError("the model bench printed %s = %r, not a finite number" % (key, v))
    return x


def model_plan(fig, order, widths, ui):
    """The lane's plan from the model bench's figures (figlines.parse of its output).

    Returns {"codes": {bus: (width, code)}, "agg_delay_s", "sample_phase_ps"}. Raises ValueError on a figure
    missing or not a number, a training that ended in its fail status (train_done other than 1), a code that
    is not an integer within its width, an aggressor edge offset outside [0, UI) and a sampling phase that
    is negative."""
    if "train_done" not in fig:
        raise ValueError("the model bench printed no train_done")
    if fig["train_done"] != "1":
        # (a failed training prints no train_us: its time to done is not a number)
        raise ValueError("the model bench's training ended in its fail status (train_done = %s): no codes to run "
                         "the lane on" % fig["train_done"])
    missing = [k for k in ["code_" + b for b in order] + ["sample_phase_ps"] + list(NUM_KEYS) if k not in fig]
    if missing:
        raise ValueError("the model bench printed no %s" % ", ".join(missing))
    for k in NUM_KEYS:
        _number(fig, k)
    codes = {}
    for bus in order:
        v = _number(fig, "code_" + bus)
        if not v.is_integer() or not 0 <= v < (1 << widths[bus]):
            raise ValueError("the model bench's code_%s = %s is not a %d-bit code" % (bus, fig["code_" + bus],
                                                                                    widths[bus]))
        codes[bus] = (widths[bus], int(v))
    agg = _number(fig, "agg_edge_offset_ps") * 1e-12
    if not 0.0 <= agg < ui:
        raise ValueError("the model's worst aggressor edge offset %.4g s is not within one UI" % agg)
    phase = _number(fig, "sample_phase_ps")
    if phase < 0:
        raise ValueError("the model's sampling phase %.4g ps is negative" % phase)
    return {"codes": codes, "agg_delay_s": agg, "sample_phase_ps": phase}


def error_threshold(params, codes):
    """The error slicer's threshold at the summer's output (V), as the model decides e (model/README.md):
    lvl_v[lvl code] + trimx_v[trimx code] - sum_k * off_err_v of the parameter file (charac.read_params' dict,
    which requires trimx_v; off_err_v, the error slicer's threshold at its mid codes
    referred to the summer input, counts with the model's sign: the slicer decides y + sum_k off_err - shifts).
    codes[bus] = (width, value) or value."""
    def code(bus):
        c = codes[bus]
        return int(c[1] if isinstance(c, tuple) else c)
    lvl, trim = code("lvl"), code("trimx")
    for key, c in (("lvl_v", lvl), ("trimx_v", trim)):
        arr = np.asarray(params[key], dtype=float)
        if not 0 <= c < arr.size:
            raise ValueError("code %d is outside %s (%d codes)" % (c, key, arr.size))
    thr = float(np.asarray(params["lvl_v"], dtype=float)[lvl] + np.asarray(params["trimx_v"], dtype=float)[trim]
                - float(params["sum_k"]) * float(params["off_err_v"]))
    if not math.isfinite(thr):
        raise ValueError("the error threshold is not a number")
    return thr


def clock_delay_ps(phase_ps, ck_offset_ps, ui):
    """The ck5i source's delay (ps, in [0, 2 UI)) that puts the even slicers' instants at phase_ps (mod UI) from
    a bit's start at the transmitter: the sampling instant of a clock whose source rises at d is
    d + ck_offset_ps (ck_offset_ps: the source's rising crossing after its delay and the clock path's delay
    to the slicers' clock, k5i), and the even and odd slicers decide one UI apart, so any instant
    phase_ps + m UI is the phase. Returns d = (phase_ps - ck_offset_ps) mod UI."""
    for x in (phase_ps, ck_offset_ps, ui):
        if not math.isfinite(x):
            raise ValueError("clock_delay_ps: not a number")
    ui_ps = ui * 1e12
    if not ui_ps > 0:
        raise ValueError("clock_delay_ps: ui must be > 0")
    return (phase_ps - ck_offset_ps) % ui_ps


def tx_waves(nbits, vic_offset, agg_offset, agg_delay, t_data0, ui, vic_seed, agg_seed):
    """The transmitters' leg EMFs: {"vic": (t, e_p, e_n), "agg": (t, e_p, e_n)} from t = 0 (idle 0 V until
    t_data0), and the victim's bits. The victim sends PRBS7 from bit vic_offset on, bit n's edge centred at
    t_data0 + n ui; the aggressor PRBS9 from agg_offset on, its edges agg_delay (0 .. ui) later."""
    if not 0.0 <= agg_delay < ui:
        raise ValueError("the aggressor's delay %.4g s is not within one UI" % agg_delay)
    victim = prbs.prbs(7, nbits + vic_offset, vic_seed)[vic_offset:]
    aggressor = prbs.prbs(9, nbits + agg_offset, agg_seed)[agg_offset:]
    out = {}
    for name, bits, t0 in (("vic", victim, 0.0), ("agg", aggressor, agg_delay)):
        t, ep, en = pwl.transmitter_pwl(bits, t0=t0)
        out[name] = (np.concatenate(([0.0], t + t_data0)), np.concatenate(([0.0], ep)),
                     np.concatenate(([0.0], en)))
    return out, victim


def e_before_window(first_sent, e_pos, lag_even, t_data0, ui, t_start):
    """True when the first counted word's first error decision falls before t_start (the error check's window
    opens there). By the deserialiser's structure (e_alignment_ui), e0 of the word whose q0 is sent bit
    first_sent is the decision on sent bit first_sent + e_pos, made at the even instant near t_data0 +
    (first_sent + e_pos + lag_even) ui. A word decided before the window can't be aligned by the check (it
    would align its e bits on later instants); benches/lane.py counts from the first word for which this is
    False."""
    lanemeas._finite("e_before_window", [first_sent, e_pos, lag_even, t_data0, ui, t_start])
    if not ui > 0:
        raise ValueError("e_before_window: ui must be > 0")
    return bool(t_data0 + (first_sent + e_pos + lag_even) * ui < t_start)


def write_emf_pwl(path, t, v):
    """Write a transmitter leg's EMF points as the argument list of a behavioural source's pwl(time, ...):
    continuation lines ``+ t, v,`` and the last point ``+ t, v)``, which close the call. ngspice makes every
    corner of an independent source's PWL a breakpoint, at which it restarts its step small and at first
    order (about three more time points a corner, two corners a bit edge, two transmitters); the
    behavioural source's points are no breakpoints. Raises on unequal lengths, an empty set, a non-finite
    value or a time that does not increase strictly."""
    try:
        t, v = pwl.checked_points(t, v)
    except ValueError as exc:
        raise ValueError("write_emf_pwl: %s" % exc)
    if t.size < 2:
        raise ValueError("write_emf_pwl: fewer than two points")
    with open(path, "w") as f:
        for k in range(t.size):
            f.write("+ %.15e, %.15e%s\n" % (t[k], v[k], "," if k < t.size - 1 else ")"))


ANALOG = ("se_p", "se_n", "so_p", "so_n", "ck_p", "ck_n", "ivcc", "ivddl", "pad_p", "pad_n")


def summers(cols):
    """(se, so): the even summer's differential output (se_p - se_n) and the odd one's (so_p - so_n)."""
    missing = [k for k in ANALOG[:4] if k not in cols]
    if missing:
        raise ValueError("summers: columns missing: %s" % ", ".join(missing))
    return (np.asarray(cols["se_p"], dtype=float) - np.asarray(cols["se_n"], dtype=float),
            np.asarray(cols["so_p"], dtype=float) - np.asarray(cols["so_n"], dtype=float))


E_LEAD = 0.5e-9                    # the error check's window opens this much before the eye window


def analyse_analog(t, cols, victim, ebits, e_threshold, t_data0, t_min, t_max, ui, period, e_lead=E_LEAD,
                   e_struct=None):
    """Both summers' eyes at their slicers' instants (lanemeas.segment_eyes: even at the rising crossings of
    ck_p - ck_n, odd at the falling ones) and the error slicer's check against the EVEN summer's samples at
    the even instants, over (t_min - e_lead, t_max) (the error decisions of the first counted words were
    made before the eye window). e_struct = (first_sent, e_pos): the check judges the e bits at the structure's
    alignment (e_structure_j0) and searches none; None: at the alignment of best agreement. Returns {"even",
    "odd" (eye.Eye), "lag_even", "lag_odd", "t_even", "t_odd", "se", "so", "echeck" (lanemeas.error_check's
    dict; with e_struct, {"unjudged": reason, "j0"} when too few decisions are clear)}."""
    se, so = summers(cols)
    e_even, e_odd, lag_e, lag_o, t_even, t_odd = lanemeas.segment_eyes(
        t, cols["ck_p"], cols["ck_n"], se, so, victim, t_data0, t_min, t_max, ui, period)
    j0 = None if e_struct is None else e_structure_j0(t_even, e_struct[0], lag_e, e_struct[1], t_data0, ui)
    try:
        ec = lanemeas.error_check(t, se, t_even, ebits, e_threshold, t_min - e_lead, t_max, j0=j0)
    except lanemeas.TooFewDecisions as exc:
        # too few clear decisions at the structure's alignment (or at any, searched): no agreement, the reason
        # kept; input the check can't read still raises
        if j0 is None:
            raise
        ec = {"unjudged": str(exc), "j0": j0}
    return {"even": e_even, "odd": e_odd, "lag_even": lag_e, "lag_odd": lag_o, "t_even": t_even, "t_odd": t_odd,
            "se": se, "so": so, "echeck": ec}


def worst_ami(results):
    """Index of the segment whose AMI eye error (ami_eye_error_pct) is the largest; raises when a segment has
    none (not finite) or the list is empty."""
    if not results:
        raise ValueError("no segment results")
    errs = []
    for i, r in enumerate(results):
        x = float(r.get("ami_eye_error_pct", float("nan")))
        if not math.isfinite(x):
            raise ValueError("segment %d has no AMI comparison (%s)" % (i, r.get("ami_note", "no note")))
        errs.append(x)
    return max(range(len(errs)), key=lambda i: errs[i])


def ami_lines(results):
    """The AMI comparison's printed figures, from the segment of the largest eye error (worst_ami)."""
    r = results[worst_ami(results)]
    for k in ("ami_eye_height_even", "ami_eye_height_odd", "ami_offset_even_ps"):
        if not math.isfinite(float(r.get(k, float("nan")))):
            raise ValueError("the AMI comparison's %s is not a number" % k)
    return ["ami_eye_error_pct = %.2f" % r["ami_eye_error_pct"],
            "ami_eye_height_even_mv = %.2f" % (r["ami_eye_height_even"] * 1e3),
            "ami_eye_height_odd_mv = %.2f" % (r["ami_eye_height_odd"] * 1e3),
            "ami_offset_even_ps = %.1f" % r["ami_offset_even_ps"]]


def _wrap(x, period):
    """x wrapped into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


def sampling_phase(t, ck_p, ck_n, t_even, t_data0, ui, phase_ps, t_min, t_max):
    """Where the lane's even slicers sampled, against the phase the lane was asked for.

    t, ck_p, ck_n: the clock at the slice's ck5i pins; t_even: the even slicers' instants (rising crossings of
    their clock, k5i); phase_ps: the sampling phase asked for, ps after a bit's start at the transmitter (the
    model's, modulo UI). Over the instants inside (t_min, t_max) returns {"ck_path_ps": the median delay from
    the pins' rising crossing to the next even instant (the clock path's), "phase_ps": the median phase of the
    even instants, ps after a bit's start modulo UI, "phase_error_ps": its median distance from phase_ps,
    wrapped into [-UI/2, UI/2)}."""
    lanemeas._finite("sampling_phase", t, ck_p, ck_n, t_even, [t_data0, ui, phase_ps, t_min, t_max])
    t_even = np.asarray(t_even, dtype=float)
    ts = t_even[(t_even > t_min) & (t_even < t_max)]
    if ts.size < 4:
        raise ValueError("sampling_phase: %d even instants in the window" % ts.size)
    tc = lanemeas.crossings(t, np.asarray(ck_p, dtype=float) - np.asarray(ck_n, dtype=float), 0.0, rising=True)
    k = np.searchsorted(tc, ts) - 1
    if tc.size == 0 or np.any(k < 0):
        raise ValueError("sampling_phase: an even instant has no rising clock crossing at the pins before it")
    path = ts - tc[k]
    err = _wrap(ts - t_data0 - phase_ps * 1e-12, ui)
    e = float(np.median(err))
    return {"ck_path_ps": float(np.median(path)) * 1e12, "phase_error_ps": e * 1e12,
            "phase_ps": float((phase_ps * 1e-12 + e) % ui) * 1e12}


def phase_lines(results):
    """The sampling phase's printed figures, from the segment whose even instants lie farthest from the phase
    asked for: lane_phase_ps (where its even slicers sampled, ps after a bit's start modulo UI),
    lane_phase_error_ps (their distance from the phase asked for, signed), ck_path_ps (the clock path's delay
    from the ck5i pins to the slicers' clock)."""
    if not results:
        raise ValueError("no segment results")
    for k in ("phase_ps", "phase_error_ps", "ck_path_ps"):
        for r in results:
            if not math.isfinite(float(r.get(k, float("nan")))):
                raise ValueError("segment figure %s missing or not a number" % k)
    w = max(range(len(results)), key=lambda i: abs(results[i]["phase_error_ps"]))
    r = results[w]
    return ["lane_phase_ps = %.2f" % r["phase_ps"], "lane_phase_error_ps = %.2f" % r["phase_error_ps"],
            "ck_path_ps = %.2f" % r["ck_path_ps"]]


# What a development run may set and a signed run (SIGNOFF_DIR set) may not.
DEV_ENV = ("LANE_TAP", "LANE_PHASE_PS", "LANE_BITS", "LANE_SEGMENTS")
DEV_OPTIONS = ("dev_dir", "bits", "segments", "phase_ps", "tap", "fixed_codes", "model_dir", "extra_include")


def signed_run_refusals(environ, options):
    """What a signed run must refuse: with SIGNOFF_DIR set (non-empty) in environ, each of DEV_ENV present
    in it (even empty) and each of DEV_OPTIONS given in options (argparse's vars(); None, False and [] are
    not given, 0 is). Returns their names (empty: nothing refused)."""
    if not environ.get("SIGNOFF_DIR"):
        return []
    out = [k for k in DEV_ENV if k in environ]
    def given(v):
        return not (v is None or v is False or (isinstance(v, list) and not v))
    out += ["--" + k.replace("_", "-") for k in DEV_OPTIONS if given(options.get(k))]
    return out


def dev_setting(option, env_name, default, kind, environ=None):
    """A development run's setting: the option when given, else the environment's env_name when set, else the
    default. kind converts (int, float); a value it can't read raises ValueError naming it."""
    import os
    environ = os.environ if environ is None else environ
    if option is not None:
        return option
    v = environ.get(env_name)
    if v is None or v == "":
        return default
    try:
        return kind(v)
    except ValueError:
        raise ValueError("%s = %r is not a%s %s" % (env_name, v, "n" if kind is int else "", kind.__name__)) from None


def e_alignment_ui(t_even, j0, first_sent, lag_even, e_pos, t_data0, ui):
    """How far (UI) the error check's alignment lies from the one the deserialiser's structure gives.

    The error check (lanemeas.error_check) aligns the e bits on the even instants where they agree best: its
    first decision at t_even[j0]. By the structure, e0 of the first counted word is the error slicer's decision
    on sent bit first_sent + e_pos (first_sent: that word's q0, lanemeas.compare_stream; e_pos: e_k is bit
    8k + e_pos of the word), and the even summer decides sent bit m at the instant near t_data0 + (m + lag_even)
    ui (lanemeas.summer_eye's lag). Returns (t_even[j0] - that instant) / ui: 0 when the search found the
    structure's alignment, a multiple of 2 for another even instant."""
    t_even = np.asarray(t_even, dtype=float)
    lanemeas._finite("e_alignment_ui", t_even, [t_data0, ui])
    if not 0 <= j0 < t_even.size:
        raise ValueError("e_alignment_ui: j0 %d outside the %d even instants" % (j0, t_even.size))
    return float((t_even[j0] - (t_data0 + (first_sent + e_pos + lag_even) * ui)) / ui)


def e_structure_j0(t_even, first_sent, lag_even, e_pos, t_data0, ui):
    """The even instant at which, by the deserialiser's structure, the error slicer made e0 of the first counted
    word: its decision on sent bit first_sent + e_pos (e_alignment_ui), which the even summer shows near
    t_data0 + (first_sent + e_pos + lag_even) ui. Returns the index of the one even instant within -1 .. +1 UI
    of that time (they lie 2 UI apart). Raises ValueError when there is none (the instants don't reach it)."""
    t_even = np.asarray(t_even, dtype=float)
    lanemeas._finite("e_structure_j0", t_even, [first_sent, lag_even, e_pos, t_data0, ui])
    if not ui > 0:
        raise ValueError("e_structure_j0: ui must be > 0")
    ts = t_data0 + (first_sent + e_pos + lag_even) * ui
    cand = np.flatnonzero((t_even - ts >= -ui) & (t_even - ts < ui))
    if cand.size != 1:
        raise ValueError("e_structure_j0: %d even instants within 1 UI of the structure's e0 instant %.4e s"
                         % (cand.size, ts))
    return int(cand[0])


def e_alignment_lines(results):
    """e_align_ui of the segment farthest from the structure's alignment (e_alignment_ui)."""
    if not results:
        raise ValueError("no segment results")
    for r in results:
        if not math.isfinite(float(r.get("e_align_ui", float("nan")))):
            raise ValueError("segment figure e_align_ui missing or not a number")
    w = max(range(len(results)), key=lambda i: abs(results[i]["e_align_ui"]))
    return ["e_align_ui = %.2f" % results[w]["e_align_ui"]]


# ---- The lane's step limit, from the slicers' regeneration ----
# ngspice's Newton fails on a step that spans a slicer's regeneration: at the step across a latch's clock
# crossing it oscillates on the hold and slave pairs' internal collector nodes, and self-heating turns that into
# the NaN that every retried step carries (docs/failures.md, "The lane's NaN at larger step limits: its source
# found"). So the step is bound by the slicers' regeneration time constant, the characterisation's slicer_tau_s
# at the corner (the model bench's parameter file, measured at that corner): half of it, kept within
# [STEP_MIN_S, STEP_MAX_S]:
# - STEP_MAX_S 5 ps: the largest limit that has held at any corner (ss_hot, slicer_tau_s 12.1 ps: both segments,
#   the eyes of 3 ps within 0.4 mV, "The lane's step limit by corner"); nothing above it has run through a lane
#   (6 and 8 ps were run at tt only, and stopped there);
# - STEP_MIN_S 3 ps: the step that held at every corner whose slicers regenerate fastest (tt 2.1 to 2.3 ps,
#   ss_cold 2.0 ps, ff_cold 1.2 ps); 4.5 ps and more stop at tt, where tau / 2 is about 1.1 ps, so the floor is
#   the evidence's, not tau / 2's; below it every segment costs more points;
# - under TAU_FLOOR_S (1 ps: faster than ff_cold's 1.18 to 1.22 ps, the fastest corner of the specification's
#   range, where 3 ps held at 2.5 times tau and 4 ps ran once at 3.3 times) the step falls with tau, at most
#   STEP_MIN_S / TAU_FLOOR_S = 3 times it: no lane has run there.
# The limit is rounded down to 0.1 ps (the deck writes it in ps with one decimal).
STEP_MIN_S = 3e-12
STEP_MAX_S = 5e-12
TAU_FLOOR_S = 1e-12


def step_limit_s(slicer_tau_s):
    """The lane transient's step limit (s) from the slicers' regeneration time constant slicer_tau_s (s): tau / 2
    within [STEP_MIN_S, STEP_MAX_S], and STEP_MIN_S * tau / TAU_FLOOR_S under TAU_FLOOR_S; rounded down to 0.1 ps.
    Raises ValueError on a tau that is not a finite number > 0, or over 50 ps (half a UI: no latch's regeneration)."""
    try:
        tau = float(slicer_tau_s)
    except (TypeError, ValueError):
        raise ValueError("step_limit_s: slicer_tau_s %r is not a number" % (slicer_tau_s,)) from None
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError("step_limit_s: slicer_tau_s %r is not a finite number > 0" % (slicer_tau_s,))
    if tau > 50e-12:
        raise ValueError("step_limit_s: slicer_tau_s %.4g s is over half a UI: not a latch's regeneration" % tau)
    if tau < TAU_FLOOR_S:
        s = STEP_MIN_S * tau / TAU_FLOOR_S
    else:
        s = min(STEP_MAX_S, max(STEP_MIN_S, tau / 2))
    # rounded down to 0.1 ps (a hair of slack so that 3.0 ps computed as 2.9999999 ps stays 3.0)
    return math.floor(s * 1e13 + 1e-6) / 1e13


def step_text(step_s):
    """The step limit as the deck writes it: picoseconds, one decimal ("3.0p")."""
    if not (math.isfinite(step_s) and step_s > 0):
        raise ValueError("step_text: %r is not a step" % (step_s,))
    return "%.1fp" % (step_s * 1e12)


def slicer_tau(params):
    """slicer_tau_s of a parameter file (charac.read_params' dict), checked (step_limit_s's range)."""
    if "slicer_tau_s" not in params:
        raise ValueError("the parameter file holds no slicer_tau_s")
    step_limit_s(params["slicer_tau_s"])
    return float(params["slicer_tau_s"])


# ---- The clock path's delay, measured at the corner before the lane runs ----
CK_PATH_MAX_SPREAD_PS = 0.2        # the delays over the measured edges: more is no steady state
CK_PATH_MIN_EDGES = 4


def clock_path_delays(t, src, pins, k5i, t_after, period, max_spread_ps=CK_PATH_MAX_SPREAD_PS,
                      min_edges=CK_PATH_MIN_EDGES):
    """The clock path's delays from the clock path deck's run (benches/lane.py, write_ck_deck): src, pins and k5i
    are the differential waveforms (p - n) on the time points t of the source's EMF, the slice's ck5i pins and the
    slicers' clock at the buffer's outputs. For every rising crossing of k5i after t_after, the delay from the
    latest rising crossing of src (and of pins) before it. Returns {"src_ps": median delay from the source's EMF,
    "pins_ps": median delay from the pins (the lane's own ck_path_ps), "src_pins_ps": their difference, "edges",
    "spread_ps": max - min of the delays from the source}. Raises ValueError on input it can't measure (NaN,
    unequal lengths), fewer than min_edges k5i crossings after t_after, a k5i crossing with no source or pin
    crossing before it within one period, or delays that spread over max_spread_ps (the path not in its steady
    state)."""
    t = np.asarray(t, dtype=float)
    arrs = [np.asarray(x, dtype=float) for x in (src, pins, k5i)]
    lanemeas._finite("clock_path_delays", t, *arrs, [t_after, period])
    if any(a.shape != t.shape for a in arrs) or t.ndim != 1:
        raise ValueError("clock_path_delays: t, src, pins and k5i must be 1-D of equal length")
    if not period > 0:
        raise ValueError("clock_path_delays: period must be > 0")
    ts, tp, tk = (lanemeas.crossings(t, a, 0.0, rising=True) for a in arrs)
    tk = tk[tk > t_after]
    if tk.size < min_edges:
        raise ValueError("clock_path_delays: %d rising crossings of k5i after %.4e s (at least %d)"
                         % (tk.size, t_after, min_edges))
    out = {}
    for name, tc in (("src", ts), ("pins", tp)):
        k = np.searchsorted(tc, tk) - 1
        if np.any(k < 0):
            raise ValueError("clock_path_delays: a k5i crossing has no %s crossing before it" % name)
        d = tk - tc[k]
        if np.any(d >= period):
            raise ValueError("clock_path_delays: a k5i crossing is %.4g s after the last %s crossing (more than "
                             "a period)" % (float(d.max()), name))
        out[name] = d
    spread = float(out["src"].max() - out["src"].min()) * 1e12
    if spread > max_spread_ps:
        raise ValueError("clock_path_delays: the delays spread %.3f ps over %d edges (at most %.2f): no steady state"
                         % (spread, tk.size, max_spread_ps))
    src_ps = float(np.median(out["src"])) * 1e12
    pins_ps = float(np.median(out["pins"])) * 1e12
    return {"src_ps": src_ps, "pins_ps": pins_ps, "src_pins_ps": src_ps - pins_ps, "edges": int(tk.size),
            "spread_ps": spread}


# ---- The segment's windows and the AMI figures beside the lane's ----
def segment_windows(t_data0, t_stop, rst_release, eye_after_data, reset_margin=3e-9, end_margin=1e-9, t_open=0.0):
    """The eye and energy window of a segment: (t_min, t_max), opening eye_after_data after the first bit,
    reset_margin after the reset release and not before t_open (the slice's start: the tap DAC's current from
    power-up), whichever is latest, and closing end_margin before the run's end. Raises ValueError when the
    window is empty or a value is not finite."""
    lanemeas._finite("segment_windows", [t_data0, t_stop, rst_release, eye_after_data, reset_margin, end_margin,
                                         t_open])
    t_min = max(rst_release + reset_margin, t_data0 + eye_after_data, t_open)
    t_max = t_stop - end_margin
    if not t_max > t_min:
        raise ValueError("segment_windows: the window %.4e .. %.4e s is empty" % (t_min, t_max))
    return t_min, t_max


def ami_figures(r_ami, lane_heights):
    """The segment's AMI figures from amicmp.ami_summer_eyes' result beside the lane's (even, odd) eye heights:
    {"ami_eye_height_even", "ami_eye_height_odd" (V, the AMI's even summer beside the lane's even one),
    "ami_eye_error_pct" (amicmp.eye_error_pct), "ami_offset_even_ps", "ami_note": "ok"}."""
    from . import amicmp
    for k in ("height_even", "height_odd", "offset_even_s"):
        if k not in r_ami:
            raise ValueError("the AMI comparison returned no %s" % k)
    return {"ami_eye_height_even": float(r_ami["height_even"]), "ami_eye_height_odd": float(r_ami["height_odd"]),
            "ami_eye_error_pct": amicmp.eye_error_pct(r_ami, lane_heights),
            "ami_offset_even_ps": float(r_ami["offset_even_s"]) * 1e12, "ami_note": "ok"}
