"""The characterisation's arithmetic and its parameter file (the model's input).

- ``environment()``: the signoff variables the characterisation needs, checked.
- ``integrate_noise(f, onoise, hs2)``: rms of an output noise density (V/sqrt(Hz)) referred to an
  input through the power gain hs2, trapezoid over f.
- ``pulse_from_slots(t, v, starts, amp, dt, length)``: a pulse response per unit amplitude from a
  positive and a negative pulse: (v(t0+ + x) - v(t0- + x)) / (2 amp), sampled every dt from each
  pulse's start, less the level just before each pulse.
- ``decisions(...)``: clock-to-q and settled level of each decision of a slicer run.
- ``dfe_loop(...)``: from a clock edge to a waveform settled within a fraction of its step.
- ``e_pos()``: which bit of each 8-bit group of q the error decision e_k is, from the
  deserialiser's header (no default: a header that does not say fails).
- ``h1_from_holds``, ``slicer_figures``, ``pulse_decayed``, ``worst_noise``, ``threshold_and_offset``: the
  figures of the characterisation's decks from their waveforms' readings (py/ilink/charac_meas.py reads each
  deck's tables with them for benches/charac.py).
- ``write_params`` / ``read_params``: the parameter file (keys, list lengths, numbers checked).
- ``dac_sweep(table, n, sign)``: a DAC's current per code from a DC sweep of its code (codes and
  monotonicity checked); ``scale_by_current(fig, cur, code)``: a figure proportional to that current at
  every code from its value at one code.
- ``servo_thresholds(table, n, gain, limit)``: a slicer's threshold at every code from a DC sweep with a
  threshold servo (the summer's output less the servo's residual over the stage's gain; codes, the servo's
  limit and monotonicity checked); ``own_noise(f, out, at_in, h2)``: a stage's own input-referred rms noise,
  its output noise less its input's noise carried through its gain.
"""

import os
import re
import subprocess

import numpy as np

# Physical floors. A figure that a fit, a slope or a ratio decides is refused below a stated floor, never by its sign
# (`> 0`): on exactly flat or noisy data a least-squares slope or a ratio of near-zeros comes out at the last bits of
# floating point, which differ between machines (flat clock-to-q rows fitted a slope of 1.05e-27 s on one machine and
# passed `> 0` there).
# The kit's npn13G2 has an fT of about 300 GHz: a latch of such devices cannot regenerate faster than about
# 1 / (2 pi fT) = 0.53 ps (the loop gain of its cross-coupled pair falls to one at fT at the most). A regeneration slope
# under half of that is a fit of noise, not of a latch (the slicers' own is about 5 ps).
F_T_HZ = 300e9
TAU_FLOOR_S = 0.5 / (2 * np.pi * F_T_HZ)
# every stage of the slice has a voltage gain between about 0.3 and 2 (epre_dummy's input stage 0.33, the summer 1.22,
# the buffer 1.07): a gain under 0.01 (-40 dB) is no stage of the chain, and a noise referred through it is meaningless
GAIN_FLOOR = 0.01
# a tenth of the 50 ohm termination's own thermal noise over the 20 GHz band (sqrt(4 k 300 K 50 ohm 20 GHz) = 0.13 mV
# rms): no input-referred noise of the chain is below it
NOISE_FLOOR_V = 1e-5
# ngspice's accuracy on a node near the 2.5 V supply is reltol x 2.5 V, 0.25 mV at the decks' reltol 1e-4: a step of a
# waveform under 1 mV is its error, not a step (the steps timed are 2 h1 at the loop's tap code, tens of mV)
STEP_FLOOR_V = 1e-3
# ngspice's vntol is 1 uV: a threshold's mean step per code under 10 uV is no DAC (the trim DACs step about 0.7 mV a
# code at d, the level DAC about 6 mV)
THR_STEP_FLOOR_V = 1e-5
# the DACs' LSBs are microamperes (the error slicer's trim DAC 320 uA over 128 codes, 2.5 uA): a current under 0.1 uA a
# code, or a full scale under 0.1 uA, is no DAC (ngspice's abstol is 1 pA)
CURRENT_FLOOR_A = 1e-7
# the channel's pulse response peaks at tenths of a V/V at the pads: under a thousandth the pads saw no pulse
PULSE_PEAK_FLOOR = 1e-3
# the slicer tests' smallest input is 1 mV at the pads (about 0.9 mV at the summer): an input under 10 uV at a
# decision is the waveform's error, and its sign decides nothing
D_FLOOR_V = 1e-5

# key -> list length (0: one number, -1: a word)
KEYS = {
    "corner": -1, "ui_s": 0, "tx_amp_v": 0,
    "pulse_dt_s": 0, "pulse_victim_v": None, "pulse_fext_v": None,
    "ctle1_k": 64, "ctle1_z_hz": 64, "ctle1_p1_hz": 64, "ctle1_p2_hz": 64, "ctle1_fit_err_db": 64,
    "ctle2_k": 64, "ctle2_z_hz": 64, "ctle2_p1_hz": 64, "ctle2_p2_hz": 64, "ctle2_fit_err_db": 64,
    "buf_k": 0, "buf_p_hz": 0, "sum_k": 0, "sum_p_hz": 0,
    "ctle1_delay_s": 64, "ctle2_delay_s": 64, "buf_delay_s": 0, "sum_delay_s": 0,
    "os_v": 128, "tap_v": 64, "trim_v": 128, "trimo_v": 128, "trimx_v": 128, "lvl_v": 64,
    "slicer_sens_v": 0, "slicer_ckq_s": 0, "slicer_tau_s": 0, "dfe_loop_s": 0,
    "noise_in_v_rms": 0, "slicer_noise_v_rms": 0, "jitter_rms_s": 0,
    "off_buf_v": 0, "off_even_v": 0, "off_odd_v": 0, "off_err_v": 0,
    "e_pos": 0, "agg_bit_phase": 0, "agg_edge_offset_s": 0,
}
ORDER = list(KEYS)
# every key but the chain's delays is required: the slicers' own noise too (a file that means none says
# slicer_noise_v_rms = 0, as the hand-written and recorded inputs under tests/cases do)
ABSENT_ALONE = ()
# the chain's excess delays (py/ilink/chaindelay.py) may be absent from a file written before they were measured:
# read_params then leaves them out of its dict (nothing stands for them; the model counts no delay and says so)
ABSENT_OK = ("ctle1_delay_s", "ctle2_delay_s", "buf_delay_s", "sum_delay_s")


def environment(dev_dir=None):
    """The signoff variables the characterisation needs, checked. dev_dir (development, outside a signed run only:
    signed_run_refusals refuses it under SIGNOFF_DIR) is the run folder when SIGNOFF_DIR is not set."""
    env = {}
    names = [("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")]
    if dev_dir and not os.environ.get("SIGNOFF_DIR"):
        os.makedirs(dev_dir, exist_ok=True)
        env["dir"] = os.path.abspath(dev_dir)
    else:
        names.append(("dir", "SIGNOFF_DIR"))
    for key, name in names:
        v = os.environ.get(name)
        if not v or not os.path.exists(v):
            raise SystemExit("charac: %s is missing or names nothing (%r)" % (name, v))
        env[key] = os.path.abspath(v)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(pdk):
        raise SystemExit("charac: PDK_ROOT is not set or names no folder (the kit's OSDI models are read from it)")
    env["pdk"] = pdk
    env["corner"] = os.environ.get("SIGNOFF_CORNER") or ""
    if not re.match(r"^[A-Za-z0-9_]+$", env["corner"]):
        raise SystemExit("charac: SIGNOFF_CORNER is missing or not a word (%r)" % env["corner"])
    for key, name in (("vdd", "SIGNOFF_VDD"), ("vddl", "SIGNOFF_VDDL")):
        try:
            env[key] = float(os.environ.get(name, ""))
        except ValueError:
            raise SystemExit("charac: %s is not a number" % name) from None
    return env


def integrate_noise(f, onoise, hs2):
    f = np.asarray(f, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    hs2 = np.asarray(hs2, dtype=float)
    if not (f.ndim == onoise.ndim == hs2.ndim == 1 and f.size == onoise.size == hs2.size and f.size >= 2):
        raise ValueError("noise: arrays of unequal length or too short")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ValueError("noise: frequencies must be positive and increasing")
    if not (np.all(np.isfinite(onoise)) and np.all(np.isfinite(hs2))) or np.any(onoise < 0):
        raise ValueError("noise: density must be finite and >= 0, the gain finite")
    if np.any(hs2 < GAIN_FLOOR ** 2):
        raise ValueError("noise: a power gain under the floor %.0e (a voltage gain under %g): no stage of the chain"
                         % (GAIN_FLOOR ** 2, GAIN_FLOOR))
    return float(np.sqrt(np.trapezoid(onoise ** 2 / hs2, f)))


def pulse_from_slots(t, v, t_pos, t_neg, amp, dt, length, pre=50e-12):
    """Pulse response per unit amplitude from a +amp pulse starting at t_pos and a -amp one at t_neg
    (t_neg None: the +amp pulse alone, less the level just before it)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 4 or np.any(np.diff(t) <= 0):
        raise ValueError("pulse: bad waveform")
    if not amp > 0 or not dt > 0 or not length > dt:
        raise ValueError("pulse: bad amplitude, step or length")
    n = int(round(length / dt))
    x = np.arange(n) * dt
    if t_neg is None:
        if t_pos - pre < t[0] or t_pos + x[-1] > t[-1]:
            raise ValueError("pulse: the slot at %.3e s is outside the waveform" % t_pos)
        return (np.interp(t_pos + x, t, v) - np.interp(t_pos - pre, t, v)) / amp
    for t0 in (t_pos, t_neg):
        if t0 - pre < t[0] or t0 + x[-1] > t[-1]:
            raise ValueError("pulse: the slot at %.3e s is outside the waveform" % t0)
    bp = np.interp(t_pos - pre, t, v)
    bn = np.interp(t_neg - pre, t, v)
    vp = np.interp(t_pos + x, t, v) - bp
    vn = np.interp(t_neg + x, t, v) - bn
    return (vp - vn) / (2 * amp)


def crossings(t, v, level=0.0, rising=True):
    s = np.asarray(v, dtype=float) - level
    t = np.asarray(t, dtype=float)
    if rising:
        idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    else:
        idx = np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def decisions(t, ck, d, q, t_edges, period, swing):
    """For each clock edge in t_edges: (d at the edge, clock-to-q, q at the end of the period).

    clock-to-q: from the edge to q's LAST zero crossing into the sign of d within the period (nan when q ends the
    period on the other side; None when q never crossed, already on the right side at the edge: no clock-to-q was
    measured, and slicer_figures refuses a figure taken from such a decision); q_end: q just before the next edge
    (edge + period - 5 ps), as a fraction of swing, signed by d (1: full swing the right way)."""
    t = np.asarray(t, dtype=float)
    out = []
    for te in t_edges:
        de = float(np.interp(te, t, d))
        sgn = 1.0 if de > 0 else -1.0
        w = (t >= te) & (t <= te + period)
        tw = t[w]
        qw = q[w] * sgn
        cr = crossings(tw, qw, 0.0, rising=True)
        if not qw.size or qw[-1] <= 0:
            ckq = float("nan")                 # q ends the period on the wrong side
        elif cr.size:
            ckq = float(cr[-1] - te)           # the last crossing into the right side
        else:
            ckq = None                         # no transition: q was already right, nothing timed
        q_end = float(np.interp(te + period - 5e-12, t, q)) * sgn / swing
        out.append((de, ckq, q_end))
    return out


def settle_time(t, v, t_edge, t_final0, t_final1, frac, min_step=STEP_FLOOR_V):
    """Time from t_edge until v stays within frac of its step (final: mean over [t_final0, t_final1]). Raises when the
    step is under min_step (V; STEP_FLOOR_V unless given: a smaller step is the waveform's error)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    v0 = float(np.interp(t_edge, t, v))
    w = (t >= t_final0) & (t <= t_final1)
    if not np.any(w):
        raise ValueError("settle: empty final window")
    vf = float(np.mean(v[w]))
    step = vf - v0
    if not abs(step) >= max(min_step, STEP_FLOOR_V):
        raise ValueError("settle: a step of %.3g V, under the floor %.3g V: no step" % (step, max(min_step, STEP_FLOOR_V)))
    m = (t >= t_edge) & (t <= t_final1)
    tm = t[m]
    out = np.abs(v[m] - vf) > frac * abs(step)
    if not np.any(out):
        return 0.0, step
    last = int(np.flatnonzero(out)[-1])
    if last + 1 >= tm.size:
        raise ValueError("settle: not settled within the window")
    # interpolate the crossing of the band between the last point outside and the next inside
    va, vb = abs(v[m][last] - vf), abs(v[m][last + 1] - vf)
    band = frac * abs(step)
    ta = tm[last] + (va - band) / (va - vb) * (tm[last + 1] - tm[last])
    return float(ta - t_edge), step


def e_pos(deser_path=None):
    """Which serial bit of each word's 8-bit group the error decision e_k is: e_k is bit 8k + e_pos.

    Read from the deserialiser's header ("... bit 8k+N ..."), the figure its start-up bench
    (benches/blocks/startup.sp, e_err_s: e_k against q[8k+N] of the same word) checks in simulation.
    Raises ValueError when the file is missing, or its header names no such bit or more than one: there is
    no default."""
    if deser_path is None:
        deser_path = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                  "parents", "deser.sp")
    if not os.path.isfile(deser_path):
        raise ValueError("e_pos: no deserialiser file %s" % deser_path)
    hdr = "\n".join(ln for ln in open(deser_path) if ln.startswith("*"))
    m = re.findall(r"bit\s+8k\s*\+\s*(\d+)", hdr)
    if not m:
        raise ValueError("e_pos: the deserialiser's header (%s) names no bit 8k+N for e_k" % deser_path)
    vals = sorted(set(int(x) for x in m))
    if len(vals) != 1:
        raise ValueError("the deserialiser's header names more than one e_pos: %s" % vals)
    return vals[0], ("e_pos: from the deserialiser's header (parents), which says e_k is the error slicer's "
                     "decision at bit 8k+%d of the word (its start-up bench compares e_k with q[8k+%d] in "
                     "simulation, e_err_s); not from a run of this characterisation" % (vals[0], vals[0]))


def _fmt(v):
    if isinstance(v, str):
        return v
    if np.isscalar(v):
        return "%.6e" % float(v) if not float(v).is_integer() or abs(v) > 1e6 else "%d" % int(v)
    return " ".join("%.6e" % float(x) for x in v)


def _timing(t):
    if len(t) == 2 or not np.isfinite(t[2]):
        return "%s %.0f s" % (t[0], t[1])
    return "%s %.0f s %.0f" % (t[0], t[1], t[2])


def signed_run_cmd(environ):
    """The run command a signed run's parameter file names: the model bench's, at SIGNOFF_CORNER."""
    return "signoff sim signoff/ilinkctlerx.toml model --corner %s" % environ.get("SIGNOFF_CORNER", "")


def signed_run_refusals(environ, only="", start="op", run_cmd=None, dev_dir=None):
    """The development settings that a signed run (SIGNOFF_DIR set) refuses, by name: CHARAC_RUN_CMD and
    CHARAC_JOBS in the environment (even empty), --only, --start ic, --dev-dir, and a --run-cmd other than the model
    bench's own (signed_run_cmd). [] when SIGNOFF_DIR is not set."""
    if not environ.get("SIGNOFF_DIR"):
        return []
    out = []
    for k in ("CHARAC_RUN_CMD", "CHARAC_JOBS"):
        if k in environ:
            out.append(k)
    if only:
        out.append("--only")
    if start != "op":
        out.append("--start")
    if run_cmd is not None and run_cmd != signed_run_cmd(environ):
        out.append("--run-cmd")
    if dev_dir:
        out.append("--dev-dir")
    return out


def write_params(path, env, vals, notes, timings, total_s, run_cmd=None, commit=None, cpu_s=None, jobs=1):
    """timings: (name, wall s) or (name, wall s, CPU s) a run; cpu_s: the CPU seconds of all runs (None: not
    known); jobs: ngspice runs at once."""
    vals = dict(vals)
    vals.setdefault("corner", env["corner"])
    vals.setdefault("ui_s", 100e-12)
    # the slicers' offsets are measured (no default); the buffer's is inside os_v; the aggressor's alignment is the
    # model's own (rx_stateye finds it)
    for k in ("off_buf_v", "agg_bit_phase", "agg_edge_offset_s"):
        vals.setdefault(k, 0)
    missing = [k for k in ORDER if k not in vals]
    if missing:
        raise ValueError("parameter file: no value for %s" % ", ".join(missing))
    extra = [k for k in vals if k not in KEYS]
    if extra:
        raise ValueError("parameter file: unknown keys %s" % ", ".join(extra))
    if commit is None:
        try:
            commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                                    cwd=os.path.dirname(os.path.dirname(os.path.dirname(
                                        os.path.abspath(__file__))))).stdout.strip() or "unknown"
            dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                                   cwd=os.path.dirname(os.path.dirname(os.path.dirname(
                                       os.path.abspath(__file__))))).stdout.strip()
            if dirty:
                commit = "uncommitted tree on top of %s" % commit
        except OSError:
            commit = "unknown"
    if run_cmd is None:
        run_cmd = "benches/charac.py at corner %s (SIGNOFF_* set by hand)" % env["corner"]
    lines = [
        "# run: %s" % run_cmd,
        "# corner: %s" % env["corner"],
        "# commit: %s" % commit,
        "# generated by benches/charac.py",
        "# schematic: every figure from ngspice runs of the leaf blocks as transistors at this corner",
        "# (vdd %.4g V, vddl %.4g V); decks and logs in the run folder; %.0f s in all%s, %d ngspice run%s at once "
        "(wall, CPU s: %s)"
        % (env["vdd"], env["vddl"], total_s, "" if cpu_s is None else " (%.0f CPU s)" % cpu_s, jobs,
           "" if jobs == 1 else "s", ", ".join(_timing(t) for t in timings)),
    ]
    lines += ["# " + n for n in notes]
    for k in ORDER:
        lines.append("%s = %s" % (k, _fmt(vals[k])))
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)


def read_params(path):
    """Read and check a parameter file; returns {key: str | float | np.ndarray}."""
    out = {}
    with open(path) as f:
        for no, ln in enumerate(f, 1):
            s = ln.split("#", 1)[0].strip()
            if not s:
                continue
            if "=" not in s:
                raise ValueError("%s:%d: not 'key = value'" % (path, no))
            k, v = (x.strip() for x in s.split("=", 1))
            if k not in KEYS:
                raise ValueError("%s:%d: unknown key %s" % (path, no, k))
            if k in out:
                raise ValueError("%s:%d: key %s twice" % (path, no, k))
            n = KEYS[k]
            if n == -1:
                if not re.match(r"^[A-Za-z0-9_]+$", v):
                    raise ValueError("%s: %s must be a word" % (path, k))
                out[k] = v
                continue
            try:
                arr = np.array([float(x) for x in v.split()])
            except ValueError:
                raise ValueError("%s: %s holds a non-number" % (path, k)) from None
            if arr.size == 0 or not np.all(np.isfinite(arr)):
                raise ValueError("%s: %s is empty or not finite" % (path, k))
            if n == 0:
                if arr.size != 1:
                    raise ValueError("%s: %s must be one number" % (path, k))
                out[k] = float(arr[0])
            else:
                if n is not None and arr.size != n:
                    raise ValueError("%s: %s has %d values, expected %d" % (path, k, arr.size, n))
                out[k] = arr
    # each slicer's own trim transfer (trimo_v, trimx_v) is required: no other slicer's list stands for it
    missing = [k for k in KEYS if k not in out and k not in ABSENT_OK and k not in ABSENT_ALONE]
    if missing:
        raise ValueError("%s: missing %s" % (path, ", ".join(missing)))
    if 0 < sum(k in out for k in ABSENT_OK) < len(ABSENT_OK):
        raise ValueError("%s: the chain's delays are given in part (%s): all or none" % (path, ", ".join(ABSENT_OK)))
    if out["pulse_victim_v"].size != out["pulse_fext_v"].size:
        raise ValueError("%s: pulse_victim_v and pulse_fext_v differ in length" % path)
    return out


def zero_crossing(x, y):
    """x where y crosses zero, from points (x, y) ordered by x: a cubic through the four points
    around the (single) sign change, linear when fewer points; raises when y never changes sign."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size != y.size or x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("zero crossing: x must increase, equal lengths, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("zero crossing: non-finite input")
    sc = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if sc.size != 1:
        raise ValueError("zero crossing: y changes sign %d times" % sc.size)
    i = int(sc[0])
    xl = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    lo, hi = max(0, i - 1), min(x.size, i + 3)
    if hi - lo < 4:
        return float(xl)
    c = np.polyfit(x[lo:hi], y[lo:hi], 3)
    r = np.roots(c)
    r = r[np.isreal(r)].real
    r = r[(r >= x[i]) & (r <= x[i + 1])]
    return float(r[0]) if r.size == 1 else float(xl)


def through(x_run, y_run, x_all):
    """y at every x_all from a few runs (x_run, y_run): a polynomial of degree len - 1 in x.

    Used for a DAC's figure at every code from its output current (every code) and the figure of the
    real loads at a few codes. Raises when the run points do not spread in x or are not finite."""
    x_run = np.asarray(x_run, dtype=float)
    y_run = np.asarray(y_run, dtype=float)
    x_all = np.asarray(x_all, dtype=float)
    if x_run.ndim != 1 or x_run.size != y_run.size or x_run.size < 2:
        raise ValueError("through: need at least two run points of equal length")
    if not (np.all(np.isfinite(x_run)) and np.all(np.isfinite(y_run)) and np.all(np.isfinite(x_all))):
        raise ValueError("through: non-finite input")
    span = np.ptp(x_all) if x_all.size > 1 else abs(x_all[0])
    if np.min(np.abs(np.diff(np.sort(x_run)))) < 1e-3 * max(span, 1e-30):
        raise ValueError("through: the run points do not spread over the currents")
    c = np.polyfit(x_run, y_run, x_run.size - 1)
    return np.polyval(c, x_all)


def h1_from_runs(v_a, d_a, v_b, d_b):
    """h1 per code from two runs of the summer's output v with the other path's decision d (+1/-1).

    The output is v = m - h1 * d (a previous 1 lowers it; m the main path's part, the same in both
    runs). Where the two runs hold opposite decisions, h1 = (v(d=-1) - v(d=+1)) / 2; where they hold
    the same one, m is taken from the first code (tap code 0, no tap current: v = m there)."""
    v_a, d_a, v_b, d_b = (np.asarray(x, dtype=float) for x in (v_a, d_a, v_b, d_b))
    if not (v_a.shape == d_a.shape == v_b.shape == d_b.shape) or v_a.ndim != 1 or v_a.size < 2:
        raise ValueError("h1: runs of unequal length")
    if not np.all(np.isin(d_a, (-1, 1))) or not np.all(np.isin(d_b, (-1, 1))):
        raise ValueError("h1: decisions must be +1 or -1")
    m = (v_a[0] + v_b[0]) / 2
    v_minus = np.where(d_a < 0, v_a, v_b)
    v_plus = np.where(d_a < 0, v_b, v_a)
    opposite = (v_minus - v_plus) / 2
    same = -((v_a + v_b) / 2 - m) * d_a
    return np.where(d_a != d_b, opposite, same)


# the settling pass (a DC operating point of the whole dfe with its clocks held) ----------------

_SRC_WAVE = re.compile(r"^(\s*[vViI]\S*\s+\S+\s+\S+\s+)(pulse|pwl)\s*\(\s*([^\s)]+)\s+([^\s)]+)", re.I)


def settle_circuit(lines, supplies, ramp_s):
    """The circuit of a deck made a settling pass's: every pulse/pwl source held at its value at
    t = 0 (pulse: its first value; pwl: the value of its first point), and each supply source named in
    supplies ({element name: value expression}) ramped from 0 over ramp_s.

    lines: the deck's circuit lines (no control section). Raises when a supply is not found, or when
    a line names a control section (the pass adds its own)."""
    out = []
    seen = set()
    for ln in lines:
        if ln.strip().lower().startswith(".control"):
            raise ValueError("settle: the circuit holds a control section")
        f = ln.split()
        if f and f[0] in supplies:
            if len(f) < 3:
                raise ValueError("settle: supply line %r too short" % ln)
            out.append("%s %s %s pwl(0 0 %.4e %s)" % (f[0], f[1], f[2], ramp_s, supplies[f[0]]))
            seen.add(f[0])
            continue
        m = _SRC_WAVE.match(ln)
        if m:
            v0 = m.group(3) if m.group(2).lower() == "pulse" else m.group(4)
            out.append("%sdc %s" % (m.group(1), v0))
            continue
        out.append(ln)
    missing = sorted(set(supplies) - seen)
    if missing:
        raise ValueError("settle: supply %s not in the circuit" % ", ".join(missing))
    return out


_IC_LINE = re.compile(r"^\s*\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def nodeset_from_ic(text, skip=(), kind="nodeset"):
    """ngspice's wrnodev file (`.ic v(node) = value` lines, `*` comments) as `.nodeset` lines (kind "ic":
    `.ic` lines), one a node; nodes in skip (lower case) are left out. Raises on a garbled line, a
    non-finite value, a node given twice or an empty file."""
    if kind not in ("nodeset", "ic"):
        raise ValueError("nodeset: kind %r is neither nodeset nor ic" % kind)
    out = []
    seen = set()
    skip = set(s.lower() for s in skip)
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = _IC_LINE.match(s)
        if not m:
            raise ValueError("nodeset: garbled line %r" % ln)
        node = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            raise ValueError("nodeset: not a number in %r" % ln) from None
        if not np.isfinite(v):
            raise ValueError("nodeset: non-finite value in %r" % ln)
        if node in seen:
            raise ValueError("nodeset: node %s twice" % node)
        seen.add(node)
        if node in skip:
            continue
        out.append(".%s v(%s)=%.9g" % (kind, node, v))
    if not out:
        raise ValueError("nodeset: no node in the settling pass's file")
    return out


def thermal_nodes(text):
    """The kit devices' self-heating nodes in ngspice's wrnodev file (`.ic v(node) = value` lines): the
    thermal node t of each npn13G2 (its subcircuit's nodes s1 and t, both inside the instance) and the thermal
    node dt of each r3_cmc resistor (rsil, rppd, rhigh). A .nodeset on them is left out: with one, Newton from
    the nodeset met a NaN in an HBT's temperature limiting at ss_cold (the device's internal nodes start at
    zero while its thermal node is pinned), without one it converged in 11 s. Returns the nodes (lower case)."""
    nodes = set()
    for ln in text.splitlines():
        m = _IC_LINE.match(ln.strip())
        if m:
            nodes.add(m.group(1).lower())
    out = set()
    for n in nodes:
        head, _, last = n.rpartition(".")
        if not head:
            continue
        if last == "dt" or (last == "t" and head + ".s1" in nodes):
            out.add(n)
    return out


def dac_sweep(a, n, sign=1.0, monotonic_lsb=None):
    """A DAC's output current at codes 0..n-1 from a DC sweep of its code (rows: the swept value, the current,
    the code as the deck echoes it), times sign (the direction the DAC's figure takes as positive).

    Raises when the table is not n rows of three finite numbers with the codes 0..n-1 in order in both the
    first and the last column, or, with monotonic_lsb given, when the current falls from one code to the next
    by more than monotonic_lsb of an LSB (the span over n - 1 codes): a DAC monotonic by construction that is
    not points at a run that went wrong."""
    a = np.asarray(a, dtype=float)
    if a.ndim != 2 or a.shape != (n, 3):
        raise ValueError("DAC sweep: %s rows x columns, expected %d x 3" % ("x".join(map(str, a.shape)), n))
    if not np.all(np.isfinite(a)):
        raise ValueError("DAC sweep: a value is not finite")
    codes = np.arange(n)
    if not (np.allclose(a[:, 0], codes, atol=1e-6) and np.allclose(a[:, 2], codes, atol=1e-6)):
        raise ValueError("DAC sweep: the points are not the codes 0..%d in order" % (n - 1))
    if sign not in (1, -1):
        raise ValueError("DAC sweep: sign must be +1 or -1")
    cur = sign * a[:, 1]
    if monotonic_lsb is not None:
        lsb = (cur[-1] - cur[0]) / (n - 1)
        if not lsb >= CURRENT_FLOOR_A:
            raise ValueError("DAC sweep: the current does not rise by %.1e A a code from code 0 to code %d (%.4e to "
                             "%.4e A)" % (CURRENT_FLOOR_A, n - 1, cur[0], cur[-1]))
        d = np.diff(cur)
        k = int(np.argmin(d))
        if d[k] < -monotonic_lsb * lsb:
            raise ValueError("DAC sweep: the current falls by %.2f LSB from code %d to %d" % (-d[k] / lsb, k, k + 1))
    return cur


def scale_by_current(fig_at, cur, code):
    """A figure proportional to a DAC's current (h1 = the tap current times the summer's load and steering) at
    every code, from its value fig_at at one code: fig_at * cur / cur[code].

    Raises when the currents are not finite, the largest is under CURRENT_FLOOR_A, or the current at that code is not
    at least 10 % of the largest (a ratio to nearly nothing would scale noise)."""
    cur = np.asarray(cur, dtype=float)
    if cur.ndim != 1 or cur.size < 2 or not np.all(np.isfinite(cur)) or not np.isfinite(fig_at):
        raise ValueError("scale: currents must be a finite list, the figure finite")
    if not 0 <= code < cur.size:
        raise ValueError("scale: code %d is not among the %d codes" % (code, cur.size))
    if not np.max(np.abs(cur)) >= CURRENT_FLOOR_A:
        raise ValueError("scale: the largest current (%.4e A) is under the floor %.1e A: no DAC" % (
            np.max(np.abs(cur)), CURRENT_FLOOR_A))
    if not abs(cur[code]) >= 0.1 * np.max(np.abs(cur)):
        raise ValueError("scale: the current at code %d (%.4e A) is too small to scale by" % (code, cur[code]))
    return fig_at * cur / cur[code]


# the measurements' arithmetic (the bench's decks give the waveforms; these give the figures) ---------------

def h1_from_holds(v_plus_a, v_minus, v_plus_b):
    """h1 from the even summer's output held with the odd decision at +1, then -1, then +1 again.

    The output is v = m - h1 d (a previous 1 lowers it): h1 = (v(-1) - v(+1)) / 2, with v(+1) the mean of the
    two +1 holds (a slow drift cancels). Raises on a value that is not finite."""
    vals = np.array([v_plus_a, v_minus, v_plus_b], dtype=float)
    if vals.shape != (3,) or not np.all(np.isfinite(vals)):
        raise ValueError("h1: the three holds must be finite numbers")
    return float((vals[1] - (vals[0] + vals[2]) / 2) / 2)


def slicer_figures(rows):
    """The slicer's figures from its decisions: rows of (pad amplitude, |d| at the edge, clock-to-q, resolved right).

    The sensitivity is the smallest amplitude from which every larger one resolved right at every decision; its
    figures are the least |d| among that amplitude's decisions and the WORST (largest) clock-to-q among them. tau is
    the slope of clock-to-q against ln(1/|d|) over the decisions of the three smallest amplitudes from the largest
    down to the sensitivity's (every one of them passed).
    Returns (sens_v, ckq_s, tau_s, sens_amp, bound): bound is True when the sensitivity is the smallest amplitude
    tried. A decision whose clock-to-q is None (q never crossed: charac.decisions) may stand among the larger
    amplitudes' rows, which decide only whether they resolved right, and is left out of tau's fit (it times nothing);
    raises when such a decision is at the sensitivity's amplitude (its clock-to-q is a figure) or leaves an amplitude of
    the fit with no timed decision, when the largest amplitude failed, fewer than two amplitudes passed, a figure is not finite, an
    input at a decision is under D_FLOOR_V, or tau is under TAU_FLOOR_S (half of 1 / (2 pi fT): no latch of the kit's
    devices regenerates faster; a smaller slope is a fit of noise, flat rows among them)."""
    rows = [(float(a), float(d), None if c is None else float(c), bool(ok)) for a, d, c, ok in rows]
    if not rows:
        raise ValueError("slicer: no decisions")
    amps = sorted(set(r[0] for r in rows), reverse=True)
    passing = [a for a in amps if all(r[3] for r in rows if r[0] == a)]
    if not passing or passing[0] != amps[0]:
        raise ValueError("slicer: decisions wrong at the largest test input (%s)" % rows)
    sens_amp = amps[0]
    for am in amps:
        if am in passing:
            sens_amp = am
        else:
            break
    sel = [r for r in rows if r[0] == sens_amp]
    untimed = [r for r in sel if r[2] is None]
    if untimed:
        raise ValueError("slicer: a decision at the sensitivity's amplitude has no clock-to-q (q never crossed: it was "
                         "already on the right side at the edge): %s" % untimed)
    # the slope's rows: the timed decisions of the three smallest amplitudes that passed, from the largest down to the
    # sensitivity's (an amplitude that "passed" below one that failed is not among them: seen at ss_hot, a 3 mV
    # decision wrong and both 1 mV decisions on the side of a 0.7 mV residual offset, so q never moved). A decision
    # with no clock-to-q (q already on the right side at the edge: the run's first decision when the latch starts
    # there) times nothing and is left out of the fit, never counted as 0; each of those amplitudes must keep at least
    # one timed decision, or the fit fails below.
    small_amps = [a for a in amps if a >= sens_amp][-3:]
    small = [r for r in rows if r[0] in small_amps and r[2] is not None]
    bare = [a for a in small_amps if not any(r[0] == a for r in small)]
    if bare:
        raise ValueError("slicer: no timed decision at amplitude(s) %s of the regeneration slope" % bare)
    sens_v = min(r[1] for r in sel)
    ckq = max(r[2] for r in sel)
    if len(set(r[0] for r in small)) < 2:
        raise ValueError("slicer: fewer than two amplitudes passed, no regeneration slope")
    if min(r[1] for r in small) < D_FLOOR_V:
        raise ValueError("slicer: an input of %.3g V at a decision, under the floor %.0e V" % (
            min(r[1] for r in small), D_FLOOR_V))
    x = np.log(1.0 / np.array([r[1] for r in small]))
    y = np.array([r[2] for r in small])
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.isfinite(sens_v) and np.isfinite(ckq)):
        raise ValueError("slicer: a figure is not finite")
    tau = float(np.polyfit(x, y, 1)[0])
    if not tau >= TAU_FLOOR_S:
        raise ValueError("slicer: clock-to-q does not grow as the input falls: slope %.3g s, under the floor %.3g s "
                         "(half of 1 / (2 pi fT) at fT %.0f GHz)" % (tau, TAU_FLOOR_S, F_T_HZ / 1e9))
    return sens_v, ckq, tau, sens_amp, sens_amp == amps[-1]


def pulse_decayed(vic, frac=0.02, n_tail=20):
    """Checks that a pulse response has decayed: the largest |v| of its last n_tail points is at most frac of its
    peak |v|. Returns (peak, tail); raises ValueError otherwise, or on a list too short or not finite."""
    vic = np.asarray(vic, dtype=float)
    if vic.ndim != 1 or vic.size <= n_tail or not np.all(np.isfinite(vic)):
        raise ValueError("pulse: the response is too short or not finite")
    pk = float(np.max(np.abs(vic)))
    tail = float(np.max(np.abs(vic[-n_tail:])))
    if not pk >= PULSE_PEAK_FLOOR:
        raise ValueError("pulse: the response's peak %.3g V/V is under the floor %.0e V/V: no pulse" % (pk, PULSE_PEAK_FLOOR))
    if tail > frac * pk:
        raise ValueError("pulse: the response has not decayed by its end (%.3g of its peak)" % (tail / pk))
    return pk, tail


def worst_noise(vals):
    """The largest of the input-referred noise figures {tag: V rms} (the worst code), with its tag."""
    if not vals:
        raise ValueError("noise: no figures")
    for k, v in vals.items():
        if not (np.isfinite(v) and v >= NOISE_FLOOR_V):
            raise ValueError("noise: figure %s is %r, not a number at or above the floor %.0e V rms" % (k, v, NOISE_FLOOR_V))
    tag = max(vals, key=lambda k: vals[k])
    return float(vals[tag]), tag


def threshold_and_offset(thr, sum_k, mid):
    """A slicer's thresholds at d per code (thr, V at the summer output) as the model takes them: the shift from the
    mid code's threshold per code (thr - thr[mid]), and the mid code's threshold kept as the slicer's offset,
    referred to the summer input with the sign of the model's off_*_v (the slicer decides y + sum_k * off - shift,
    so off = -thr[mid] / sum_k). mid: the list's own mid code (the 7-bit trims' 64, the 6-bit level's 32). Raises on a
    non-finite threshold, a list that does not hold the mid code or a summer gain that is not positive."""
    thr = np.asarray(thr, dtype=float)
    if thr.ndim != 1 or not 0 <= mid < thr.size or not np.all(np.isfinite(thr)):
        raise ValueError("threshold: a list of finite thresholds holding the mid code is needed")
    if not (np.isfinite(sum_k) and sum_k >= GAIN_FLOOR):
        raise ValueError("threshold: the summer's gain %r is under the floor %g" % (sum_k, GAIN_FLOOR))
    return thr - thr[mid], float(-thr[mid] / sum_k)


def servo_thresholds(a, n, gain, limit, monotonic_lsb=0.5):
    """A slicer's threshold at d at codes 0..n-1 from a DC sweep of its code with a threshold servo on the pads (deck
    errthr): rows (the swept code, the summer's output d, the input stage's outputs o_p - o_n, the pads' differential
    voltage, the code as the deck echoes it). The threshold is d - (o_p - o_n) / gain: the servo's residual referred back
    by the stage's own gain. The pads are 2 x the servo's output, so a pad voltage at 98 % of 2 x limit or more is the
    servo at its limit (no threshold within its reach). Raises when the table is not n rows of five finite numbers with
    the codes 0..n-1 in order in both code columns, when gain or limit is not positive, when the servo is at its limit at
    any code, or when the threshold falls from one code to the next by more than monotonic_lsb of its mean step (the
    DACs are monotonic by construction)."""
    a = np.asarray(a, dtype=float)
    if a.ndim != 2 or a.shape != (n, 5):
        raise ValueError("servo sweep: %s rows x columns, expected %d x 5" % ("x".join(map(str, a.shape)), n))
    if not np.all(np.isfinite(a)):
        raise ValueError("servo sweep: a value is not finite")
    codes = np.arange(n)
    if not (np.allclose(a[:, 0], codes, atol=1e-6) and np.allclose(a[:, 4], codes, atol=1e-6)):
        raise ValueError("servo sweep: the points are not the codes 0..%d in order" % (n - 1))
    if not (np.isfinite(gain) and gain >= GAIN_FLOOR and np.isfinite(limit) and limit > 0):
        raise ValueError("servo sweep: the stage's gain must be at least %g and the servo's limit positive (%r, %r)"
                         % (GAIN_FLOOR, gain, limit))
    rail = np.flatnonzero(np.abs(a[:, 3]) >= 0.98 * 2 * limit)
    if rail.size:
        raise ValueError("servo sweep: the servo is at its limit at code %d (pads %.4f V): no threshold within its reach"
                         % (rail[0], a[rail[0], 3]))
    thr = a[:, 1] - a[:, 2] / gain
    step = (thr[-1] - thr[0]) / (n - 1)
    if not step >= THR_STEP_FLOOR_V:
        raise ValueError("servo sweep: the threshold does not rise by %.0e V a code from code 0 to code %d (%.4e to "
                         "%.4e V)" % (THR_STEP_FLOOR_V, n - 1, thr[0], thr[-1]))
    d = np.diff(thr)
    k = int(np.argmin(d))
    if d[k] < -monotonic_lsb * step:
        raise ValueError("servo sweep: the threshold falls by %.2f mean steps from code %d to %d" % (-d[k] / step, k, k + 1))
    return thr


def own_noise(f, out, at_in, h2, tol=1e-3):
    """A stage's own noise referred to its input (V rms): its output noise density out (V/sqrt(Hz)) less the noise at
    its input at_in carried through its power gain h2, referred back by h2 and integrated over f (integrate_noise):
    sqrt(integral (out^2 - h2 at_in^2) / h2 df). The input's noise (the summer's, with this stage as its load) is so left
    out. Raises on arrays of unequal length, a gain that is not positive, or where the input's part is more than the
    whole output noise by more than tol of it (the two runs then do not belong together); a smaller excess counts 0."""
    f, out, at_in, h2 = (np.asarray(x, dtype=float) for x in (f, out, at_in, h2))
    if not (f.ndim == out.ndim == at_in.ndim == h2.ndim == 1 and f.size == out.size == at_in.size == h2.size):
        raise ValueError("own noise: arrays of unequal length")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(at_in)) and np.all(np.isfinite(h2))):
        raise ValueError("own noise: a value is not finite")
    if np.any(h2 < GAIN_FLOOR ** 2) or np.any(out < 0) or np.any(at_in < 0):
        raise ValueError("own noise: densities must be >= 0 and the gain at least %g" % GAIN_FLOOR)
    own2 = out ** 2 - h2 * at_in ** 2
    k = int(np.argmin(own2 + tol * out ** 2))
    if own2[k] < -tol * out[k] ** 2:
        raise ValueError("own noise: the input's noise through the gain exceeds the output's at %.4g Hz (%.4g against "
                         "%.4g V/sqrt(Hz))" % (f[k], np.sqrt(h2[k]) * at_in[k], out[k]))
    return integrate_noise(f, np.sqrt(np.clip(own2, 0, None)), h2)


def hold_tables(t, a, holds, gain, mid, n, settle_lsb, back_tol, end=0.1, look=0.3):
    """The servo transient's holds as one table over codes 0..n-1 (deck errthr): a's rows are the transient's points
    (the summer's output d, the input stage's outputs o_p - o_n, the pads' differential voltage) at times t; holds is
    the list of (code, t0, t1), in the order run, of one code list: mid, mid - 1, .., 0, then mid again, mid + 1, ..,
    n - 1. Each hold's row is the mean of its last `end` fraction (at 11 even times, linear between points); its threshold is d - (o_p - o_n) / gain. A hold has
    settled when its threshold at t1 - look (t1 - t0) is within settle_lsb of the list's mean step (code 0 to n - 1) of
    its row's, and the mid code's second hold (after code 0) must give the first one's threshold within back_tol (V).
    Returns (rows (code, d, o_p - o_n, pads, code) for codes 0..n-1, the mid code's row from its first hold; the largest
    movement in mean steps and its code; the mid code's second threshold less its first). Raises on a garbled table or
    schedule, a gain that is not positive, a list that does not rise, a hold that has not settled or a mid code that
    does not come back."""
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    if t.ndim != 1 or a.ndim != 2 or a.shape != (t.size, 3) or t.size < 2:
        raise ValueError("servo holds: %s points against %s rows x columns, expected 3 columns"
                         % (t.size, "x".join(map(str, a.shape))))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(a)) and np.all(np.diff(t) > 0)):
        raise ValueError("servo holds: a value is not finite or the time does not rise")
    if not (np.isfinite(gain) and gain >= GAIN_FLOOR):
        raise ValueError("servo holds: the stage's gain %r is under the floor %g" % (gain, GAIN_FLOOR))
    want = list(range(mid, -1, -1)) + list(range(mid, n))
    if [int(h[0]) for h in holds] != want:
        raise ValueError("servo holds: the holds are not the codes %d .. 0, then %d .. %d" % (mid, mid, n - 1))
    rows, moved = [], []
    for code, t0, t1 in holds:
        if not (t[0] <= t0 < t1 <= t[-1]):
            raise ValueError("servo holds: code %d's hold %.4g .. %.4g s lies outside the run" % (code, t0, t1))
        if np.count_nonzero((t > t0) & (t <= t1)) < 2:
            raise ValueError("servo holds: code %d's hold has fewer than two points" % code)
        tw = np.linspace(t1 - end * (t1 - t0), t1, 11)
        r = np.array([np.mean(np.interp(tw, t, a[:, k])) for k in range(3)])
        x = np.array([np.interp(t1 - look * (t1 - t0), t, a[:, k]) for k in range(3)])
        rows.append([code, r[0], r[1], r[2], code])
        moved.append((r[0] - r[1] / gain) - (x[0] - x[1] / gain))
    rows = np.array(rows)
    thr = rows[:, 1] - rows[:, 2] / gain
    step = (thr[-1] - thr[mid]) / (n - 1)        # code 0 (the down list's last) is at index mid
    if not step >= THR_STEP_FLOOR_V:
        raise ValueError("servo holds: the threshold does not rise by %.0e V a code from code 0 to code %d (%.4e to "
                         "%.4e V)" % (THR_STEP_FLOOR_V, n - 1, thr[mid], thr[-1]))
    m = np.abs(np.array(moved)) / step
    k = int(np.argmax(m))
    if m[k] > settle_lsb:
        raise ValueError("servo holds: code %d has not settled: its threshold moved by %.3f of a mean step (%.3g V) over "
                         "the last %.0f %% of its hold (%.4g .. %.4g s)" % (want[k], m[k], moved[k], 100 * look,
                                                                             holds[k][1], holds[k][2]))
    back = float(thr[mid + 1] - thr[0])
    if not abs(back) <= back_tol:
        raise ValueError("servo holds: the mid code %d's threshold after code 0 is %.3f mV from its first (%.3f allowed)"
                         % (mid, back * 1e3, back_tol * 1e3))
    return np.vstack([rows[mid:0:-1], rows[:1], rows[mid + 2:]]), (float(m[k]), want[k]), back
