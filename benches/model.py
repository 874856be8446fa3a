#!/usr/bin/env python3
"""The model bench: characterise the corner, build the model and the logic's bench, train, print.

Run by signoff as the command of bench `model` (benches/model.sh), once a corner, from the project's
root, in $SIGNOFF_DIR:
1. benches/charac.py writes the corner's parameter file ($SIGNOFF_DIR/params.txt) from short
   ngspice runs of the blocks ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
2. `make -C model B=$SIGNOFF_DIR/model_build` and `make -C tb OBJ=$SIGNOFF_DIR/tb_obj
   MODEL_B=$SIGNOFF_DIR/model_build` build the model and the logic's Verilator bench from their
   sources into fresh folders of the run: nothing is taken from an earlier build;
3. rx_train PARAMS SEED (the logic from idle exit around the model) gives train_us, status and
   the codes found (code_<bus>);
4. rx_stateye PARAMS with those codes (--c1 --c2 --tap --lvl --os --trime --trimo --trimx, --edges 64) gives margin_1e12_ui, eye_height_1e12_mv and the noise
   and jitter it assumed, and writes the bathtub ($SIGNOFF_DIR/bathtub.txt, for scripts/plot_bathtub.py);
   its sample_phase_ps includes the chain's excess delay at those codes (chain_delay_ps, the characterisation's
   ctle1_delay_s, ctle2_delay_s, buf_delay_s, sum_delay_s: py/ilink/chaindelay.py), so that the lane's clocks and
   the AMI's GetWave sample at the transistors' phase; a parameter file without those delays fails the bench.
A training that ends in the sequencer's fail status is not a crash: it prints no train_us (so the row's figure is
missing and the row fails), train_done = 0, train_fail_at_us and train_limit_us, and the statistical eye is taken
at the codes the failed training left (py/ilink/modelbench.py reads rx_train's lines).
Everything it prints is `name = value`. It exits non-zero when a step fails, or when a figure is
missing or not a number.
"""

import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
from ilink import charac, figlines, modelbench  # noqa: E402
SEED = 1
# The aggressor's edge offsets rx_stateye sweeps over one UI for the worst alignment (its default is 16, 6.25 ps
# apart): on the same parameter file and codes 16 edges missed the worst edge by up to 50 mV of eye_height_1e12_mv
# and moved sample_phase_ps by 2 to 3 ps against 64 edges (tt and ss_hot, docs/failures.md), as much as the
# chain's delay; 64 edges (1.56 ps apart) cost about 8 s of one core against 2.3 s
AGG_EDGES = 64


def fail(msg, code=1):
    print("model: %s" % msg, file=sys.stderr)
    sys.exit(code)


def number(figs, key, who):
    try:
        return modelbench.number(figs, key, who)
    except modelbench.BenchError as exc:
        fail(str(exc))


def run(cmd, cwd, log):
    """cmd's exit code, output and wall seconds. No clock of the bench's own ends it: each step is bounded by what it
    counts (make by its sources, rx_train by its simulated microseconds, rx_stateye by its edges and grid), and the
    sign-off tool's minutes are the only clock."""
    t0 = time.time()
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as exc:
            fail("%s could not start: %s" % (" ".join(cmd), exc))
        f.write(p.stdout)
    return p.returncode, p.stdout, time.time() - t0


def tail(text, n=20):
    return "\n".join(text.splitlines()[-n:])


def main():
    rundir = os.environ.get("SIGNOFF_DIR")
    if not rundir or not os.path.isdir(rundir):
        fail("SIGNOFF_DIR is not set or names no folder", 2)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    params = os.path.join(rundir, "params.txt")
    t_all = time.time()

    # 1. characterisation
    env = dict(os.environ)
    t0 = time.time()
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "charac.py"), "--out", params, "--run-cmd",
                        charac.signed_run_cmd(dict(os.environ, SIGNOFF_CORNER=corner))], cwd=ROOT, env=env)
    if p.returncode != 0:
        fail("the characterisation failed (exit %d)" % p.returncode)
    if not os.path.isfile(params):
        fail("the characterisation wrote no parameter file")
    t_charac = time.time() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)       # the characterisation and its ngspice runs
    print("charac_s = %.1f" % t_charac)
    print("charac_cpu_s = %.1f" % (ru.ru_utime + ru.ru_stime))

    # 2. build the model and the logic's bench from their sources into the run folder (both Makefiles take
    #    an output folder: the model's B, the bench's OBJ and MODEL_B), so that nothing of an earlier build
    #    is used and the source tree is left untouched
    for d in ("model", "tb"):
        if not os.path.isfile(os.path.join(ROOT, d, "Makefile")):
            fail("%s/ not built: %s/Makefile does not exist yet (the parameter file is %s)" % (d, d, params))
    mb = os.path.join(rundir, "model_build")
    tb = os.path.join(rundir, "tb_obj")
    for d in (mb, tb):
        if os.path.exists(d):
            shutil.rmtree(d)
    for d, cmd in (("model", ["make", "-C", os.path.join(ROOT, "model"), "B=%s" % mb]),
                   ("tb", ["make", "-C", os.path.join(ROOT, "tb"), "OBJ=%s" % tb, "MODEL_B=%s" % mb])):
        rc, out, wall = run(cmd, ROOT, os.path.join(rundir, "make_%s.log" % d))
        if rc != 0:
            fail("make -C %s failed (exit %d), see make_%s.log:\n%s" % (d, rc, d, tail(out)))
        print("build_%s_s = %.1f" % (d, wall))
    stateye = os.path.join(mb, "rx_stateye")
    train = os.path.join(tb, "rx_train")
    for exe in (stateye, train):
        if not os.access(exe, os.X_OK):
            fail("%s was not built" % exe)

    # 3. training: the logic around the model from idle exit
    rc, out, wall = run([train, params, str(SEED), os.path.join(rundir, "rx_train_trace.txt")], rundir,
                        os.path.join(rundir, "rx_train.log"))
    if rc != 0:
        fail("rx_train failed (exit %d):\n%s" % (rc, tail(out)))
    figs = figlines.parse(out)
    try:
        tr = modelbench.training(figs)
    except modelbench.BenchError as exc:
        fail(str(exc))
    codes = tr["codes"]
    # a training that ended in fail prints no train_us (the row's figure is missing, so it fails), only the
    # instant of the fail status and rx_train's whole run beside train_done = 0
    for ln in modelbench.training_lines(tr):
        print(ln)
    print("train_s = %.1f" % wall)

    # 4. statistical eye at the codes found
    cmd = [stateye, params] + modelbench.stateye_args(codes)
    cmd += ["--edges", str(AGG_EDGES), "--bathtub", os.path.join(rundir, "bathtub.txt")]
    rc, out, wall = run(cmd, rundir, os.path.join(rundir, "rx_stateye.log"))
    if rc != 0:
        fail("rx_stateye failed (exit %d):\n%s" % (rc, tail(out)))
    figs = figlines.parse(out)
    # eye_height_1e12_mv: the least height over the aggressor's alignments, with its own alignment; the height at
    # the least margin's alignment (agg_bit_phase, agg_edge_offset_ps) beside it
    for key, fmt in (("margin_1e12_ui", "%.4f"), ("eye_height_1e12_mv", "%.3f"), ("assumed_noise_v_rms", "%.4e"),
                     ("assumed_jitter_s_rms", "%.4e"), ("agg_bit_phase", "%d"), ("agg_edge_offset_ps", "%.3f"),
                     ("eye_height_agg_edge_offset_ps", "%.3f"), ("eye_height_margin_alignment_1e12_mv", "%.3f")):
        print(("%s = " + fmt) % (key, number(figs, key, "rx_stateye")))
    # the sampling phase (the centre of the statistical eye's opening common to both paths; the lane's clocks
    # follow it), the height at the best phase, and the slicer's own noise (counted only when the parameter file
    # gives it) beside the summer's
    for key, fmt in (("sample_phase_ps", "%.3f"), ("best_phase_ps", "%.3f"), ("eye_height_best_1e12_mv", "%.3f"),
                     ("assumed_slicer_noise_v_rms", "%.4e"), ("slicer_noise_counted", "%d"),
                     ("noise_at_slicer_v_rms", "%.4e")):
        print(("%s = " + fmt) % (key, number(figs, key, "rx_stateye")))
    # the chain's excess delay (the stages' delay beyond their magnitude fits, py/ilink/chaindelay.py): in the model's
    # pulse, so sample_phase_ps above is the transistors' phase; one the bench's parameter file must give
    try:
        d_ps = modelbench.chain_delay(figs, codes, charac.read_params(params))
    except (modelbench.BenchError, ValueError) as exc:
        fail(str(exc))
    print("chain_delay_ps = %.3f" % d_ps)
    print("stateye_s = %.1f" % wall)
    print("model_bench_s = %.1f" % (time.time() - t_all))
    ru_all = resource.getrusage(resource.RUSAGE_CHILDREN)   # the characterisation, the builds, training, eye
    print("cpu_s = %.0f" % (ru_all.ru_utime + ru_all.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(main())
