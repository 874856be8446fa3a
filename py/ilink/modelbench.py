"""The model bench's reading of rx_train's figures and its command line for rx_stateye (benches/model.py).

- ``number(figs, key, who)``: a figure of a tool's ``name = value`` lines as a float; a missing figure, or one
  that is not a plain number, raises ``BenchError``.
- ``training(figs)``: rx_train's status, its codes (each checked against its bus's width) and its times. A
  training that ended in ``status = done`` gives ``train_us``; one that ended in ``fail`` gives none (the row's
  figure is then missing, so it fails), and ``train_fail_at_us`` and ``train_limit_us`` instead.
- ``training_lines(tr)``: what the bench prints for it, in order.
- ``stateye_args(codes)``: rx_stateye's code options; a CTLE stage's code is rs + 8 * cs (the parameter file's
  lists are indexed so: the characterisation's ac deck sets rs = code mod 8, cs = code div 8).
- ``chain_delay(figs, codes, params)``: rx_stateye's chain_delay_ps, checked: counted (the characterisation's
  parameter file gives the chain's excess delays, py/ilink/chaindelay.py), a number, and the sum of the file's
  four delays at the codes (chaindelay.model_delay) within 0.01 ps. The model's pulse carries that delay, so
  sample_phase_ps (the lane's clocks, the AMI's GetWave) is the transistors' phase: one phase for all three.
- ``stateye_cmd(exe, params, codes, bathtub)``: rx_stateye's whole command line, AGG_EDGES aggressor edges.
- ``stateye_lines(figs, codes, params)``: what the bench prints of rx_stateye's figures, each checked, the slicers' own
  noise counted (slicer_noise_counted 1: a parameter file without it fails) and the chain delay checked.
- ``bench(rundir, root, python, environ, run, cpu_s, emit)``: the whole bench (benches/model.py): the
  characterisation, the builds, rx_train, rx_stateye, each step's exit code and output checked; ``run`` runs a step
  (the bench's subprocess runner, a stand-in in tests/test_modelbench.py) and ``emit`` prints a line.
"""

import os
import re
import shutil

NUM = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
BUSES = ["c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]
WIDTH = {"c1rs": 3, "c1cs": 3, "c2rs": 3, "c2cs": 3, "os": 7, "tap": 6, "trime": 7, "trimo": 7, "trimx": 7,
         "lvl": 6}


class BenchError(RuntimeError):
    pass


SEED = 1
# The aggressor's edge offsets rx_stateye sweeps over one UI for the worst alignment (its default is 16, 6.25 ps
# apart): on the same parameter file and codes 16 edges missed the worst edge by up to 50 mV of eye_height_1e12_mv
# and moved sample_phase_ps by 2 to 3 ps against 64 edges (tt and ss_hot, docs/failures.md), as much as the
# chain's delay; 64 edges (1.56 ps apart) cost about 8 s of one core against 2.3 s
AGG_EDGES = 64
# rx_stateye's figures the bench prints, with their formats, in order: eye_height_1e12_mv is the least height over the
# aggressor's alignments, with its own alignment; the height at the least margin's alignment (agg_bit_phase,
# agg_edge_offset_ps) beside it; then the sampling phase (the centre of the statistical eye's opening common to both
# paths; the lane's clocks follow it), the height at the best phase, and the slicer's own noise beside the summer's
STATEYE_FIGS = (("margin_1e12_ui", "%.4f"), ("eye_height_1e12_mv", "%.3f"), ("assumed_noise_v_rms", "%.4e"),
                ("assumed_jitter_s_rms", "%.4e"), ("agg_bit_phase", "%d"), ("agg_edge_offset_ps", "%.3f"),
                ("eye_height_agg_edge_offset_ps", "%.3f"), ("eye_height_margin_alignment_1e12_mv", "%.3f"),
                ("sample_phase_ps", "%.3f"), ("best_phase_ps", "%.3f"), ("eye_height_best_1e12_mv", "%.3f"),
                ("assumed_slicer_noise_v_rms", "%.4e"), ("slicer_noise_counted", "%d"),
                ("noise_at_slicer_v_rms", "%.4e"))


def number(figs, key, who):
    v = figs.get(key)
    if v is None:
        raise BenchError("%s printed no '%s = ...'" % (who, key))
    if not isinstance(v, str) or not NUM.match(v.strip()):
        raise BenchError("%s printed %s = %r, not a number" % (who, key, v))
    return float(v)


def training(figs):
    """{status, done, codes, train_us (None unless done), fail_at_us (None when done), limit_us, fail_phase}."""
    status = figs.get("status")
    if status not in ("done", "fail"):
        raise BenchError("rx_train printed no status = done|fail (got %r)" % status)
    t_us = number(figs, "train_us", "rx_train")
    limit_us = number(figs, "train_limit_us", "rx_train")
    if not (t_us >= 0 and limit_us > 0):
        raise BenchError("rx_train: train_us %r and train_limit_us %r must be >= 0 and > 0" % (t_us, limit_us))
    codes = {}
    for bus in BUSES:
        v = number(figs, "code_%s" % bus, "rx_train")
        if not v.is_integer() or not 0 <= v < (1 << WIDTH[bus]):
            raise BenchError("rx_train: code_%s = %s is not a %d-bit code" % (bus, v, WIDTH[bus]))
        codes[bus] = int(v)
    done = status == "done"
    return {"status": status, "done": done, "codes": codes, "train_us": t_us if done else None,
            "fail_at_us": None if done else t_us, "limit_us": limit_us, "fail_phase": figs.get("fail_phase", "?")}


def training_lines(tr):
    """The bench's lines for a training: train_us only when it ended in done."""
    out = []
    if tr["done"]:
        out.append("train_us = %.4f" % tr["train_us"])
    else:
        out.append("# the training ended in status fail in phase %s at %.3f us (rx_train's run is %.3f us): the "
                   "offset loop and the tap's LMS never both finished, so there is no time to done and no "
                   "train_us" % (tr["fail_phase"], tr["fail_at_us"], tr["limit_us"]))
        out.append("train_fail_at_us = %.4f" % tr["fail_at_us"])
        out.append("train_limit_us = %.4f" % tr["limit_us"])
    out.append("train_done = %d" % (1 if tr["done"] else 0))
    for bus in BUSES:
        out.append("code_%s = %d" % (bus, tr["codes"][bus]))
    return out


def stateye_args(codes):
    """rx_stateye's options for the codes found: --c1 and --c2 (rs + 8 cs of each stage), then each DAC's code."""
    for bus in BUSES:
        if bus not in codes:
            raise BenchError("stateye: no code for %s" % bus)
    args = ["--c1", str(codes["c1rs"] + 8 * codes["c1cs"]), "--c2", str(codes["c2rs"] + 8 * codes["c2cs"])]
    for bus in ("tap", "lvl", "os", "trime", "trimo", "trimx"):
        args += ["--%s" % bus, str(codes[bus])]
    return args


def chain_delay(figs, codes, params):
    """The chain's excess delay (ps) that rx_stateye counted at the codes found; raises BenchError when it counted
    none (chain_delay_counted not 1: the parameter file has no delays, so the phase would be the fits' alone), when
    the figure is missing or not a number, or when it is not the parameter file's sum at these codes."""
    from . import chaindelay
    counted = number(figs, "chain_delay_counted", "rx_stateye")
    if counted != 1:
        raise BenchError("rx_stateye counted no chain delay (chain_delay_counted = %s): the parameter file gives none, "
                         "so its sampling phase would lack the stages' excess delay" % figs.get("chain_delay_counted"))
    d_ps = number(figs, "chain_delay_ps", "rx_stateye")
    for bus in ("c1rs", "c1cs", "c2rs", "c2cs"):
        if bus not in codes:
            raise BenchError("chain delay: no code for %s" % bus)
    try:
        want = chaindelay.model_delay(params, codes["c1rs"] + 8 * codes["c1cs"], codes["c2rs"] + 8 * codes["c2cs"])
    except ValueError as exc:
        raise BenchError("chain delay: %s" % exc) from None
    if abs(d_ps - want * 1e12) > 0.01:
        raise BenchError("rx_stateye's chain_delay_ps %.3f is not the parameter file's %.3f ps at these codes"
                         % (d_ps, want * 1e12))
    return d_ps


def stateye_cmd(exe, params, codes, bathtub):
    """rx_stateye's command line: the parameter file, the codes found, AGG_EDGES aggressor edges, the bathtub file."""
    return [exe, params] + stateye_args(codes) + ["--edges", str(AGG_EDGES), "--bathtub", bathtub]


def stateye_lines(figs, codes, params):
    """The bench's lines for rx_stateye's figures (STATEYE_FIGS, then chain_delay_ps). Raises BenchError when a figure
    is missing or not a number, when rx_stateye counted no slicer noise (slicer_noise_counted not 1: the parameter
    file gives none, and no figure stands for it) or when the chain delay is not counted or not the file's."""
    out = []
    for key, fmt in STATEYE_FIGS:
        out.append(("%s = " + fmt) % (key, number(figs, key, "rx_stateye")))
    if number(figs, "slicer_noise_counted", "rx_stateye") != 1:
        raise BenchError("rx_stateye counted no slicer noise (slicer_noise_counted = %s): the parameter file gives no "
                         "slicer_noise_v_rms, and none stands for it" % figs.get("slicer_noise_counted"))
    out.append("chain_delay_ps = %.3f" % chain_delay(figs, codes, params))
    return out


def _tail(text, n=20):
    return "\n".join(text.splitlines()[-n:])


def bench(rundir, root, python, environ, run, cpu_s, emit):
    """The model bench in rundir (benches/model.py's steps, in order): 1. benches/charac.py writes rundir/params.txt;
    2. make builds the model and the logic's bench from their sources into fresh folders of rundir; 3. rx_train PARAMS
    SEED trains the logic around the model; 4. rx_stateye at the codes found. run(step, cmd, cwd, log, env) runs a
    step and returns (exit code, output, wall s): the characterisation's output is its own (log None), the others' are
    written to log. cpu_s() is the CPU seconds of the steps so far. emit(line) prints a figure line. Raises BenchError
    when a step exits non-zero, writes nothing it should, or prints a figure that is missing, not a number or fails its
    check."""
    from . import charac, figlines
    params = os.path.join(rundir, "params.txt")

    # 1. characterisation
    env = dict(environ)
    rc, _, wall = run("charac", [python, os.path.join(root, "benches", "charac.py"), "--out", params, "--run-cmd",
                                 charac.signed_run_cmd(environ)], root, None, env)
    if rc != 0:
        raise BenchError("the characterisation failed (exit %d)" % rc)
    if not os.path.isfile(params):
        raise BenchError("the characterisation wrote no parameter file")
    emit("charac_s = %.1f" % wall)
    emit("charac_cpu_s = %.1f" % cpu_s())

    # 2. build the model and the logic's bench from their sources into the run folder (both Makefiles take an output
    #    folder: the model's B, the bench's OBJ and MODEL_B), so that nothing of an earlier build is used and the
    #    source tree is left untouched
    for d in ("model", "tb"):
        if not os.path.isfile(os.path.join(root, d, "Makefile")):
            raise BenchError("%s/ not built: %s/Makefile does not exist yet (the parameter file is %s)" % (d, d, params))
    mb = os.path.join(rundir, "model_build")
    tb = os.path.join(rundir, "tb_obj")
    for d in (mb, tb):
        if os.path.exists(d):
            shutil.rmtree(d)
    for d, cmd in (("model", ["make", "-C", os.path.join(root, "model"), "B=%s" % mb]),
                   ("tb", ["make", "-C", os.path.join(root, "tb"), "OBJ=%s" % tb, "MODEL_B=%s" % mb])):
        rc, out, wall = run("make_" + d, cmd, root, os.path.join(rundir, "make_%s.log" % d), None)
        if rc != 0:
            raise BenchError("make -C %s failed (exit %d), see make_%s.log:\n%s" % (d, rc, d, _tail(out)))
        emit("build_%s_s = %.1f" % (d, wall))
    stateye = os.path.join(mb, "rx_stateye")
    train = os.path.join(tb, "rx_train")
    for exe in (stateye, train):
        if not os.access(exe, os.X_OK):
            raise BenchError("%s was not built" % exe)

    # 3. training: the logic around the model from idle exit
    rc, out, wall = run("rx_train", [train, params, str(SEED), os.path.join(rundir, "rx_train_trace.txt")], rundir,
                        os.path.join(rundir, "rx_train.log"), None)
    if rc != 0:
        raise BenchError("rx_train failed (exit %d):\n%s" % (rc, _tail(out)))
    try:
        figs = figlines.parse(out)
    except ValueError as exc:
        raise BenchError("rx_train: %s" % exc) from None
    tr = training(figs)
    codes = tr["codes"]
    # a training that ended in fail prints no train_us (the row's figure is missing, so it fails), only the
    # instant of the fail status and rx_train's whole run beside train_done = 0
    for ln in training_lines(tr):
        emit(ln)
    emit("train_s = %.1f" % wall)

    # 4. statistical eye at the codes found
    cmd = stateye_cmd(stateye, params, codes, os.path.join(rundir, "bathtub.txt"))
    rc, out, wall = run("rx_stateye", cmd, rundir, os.path.join(rundir, "rx_stateye.log"), None)
    if rc != 0:
        raise BenchError("rx_stateye failed (exit %d):\n%s" % (rc, _tail(out)))
    try:
        figs = figlines.parse(out)
        pf = charac.read_params(params)
    except ValueError as exc:
        raise BenchError("rx_stateye: %s" % exc) from None
    # the chain's excess delay (the stages' delay beyond their magnitude fits, py/ilink/chaindelay.py): in the model's
    # pulse, so sample_phase_ps is the transistors' phase; one the bench's parameter file must give
    for ln in stateye_lines(figs, codes, pf):
        emit(ln)
    emit("stateye_s = %.1f" % wall)
