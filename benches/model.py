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
   the AMI's GetWave sample at the transistors' phase; a parameter file without those delays fails the bench, as does
   one without the slicers' own noise (rx_stateye's slicer_noise_counted must be 1).
A training that ends in the sequencer's fail status is not a crash: it prints no train_us (so the row's figure is
missing and the row fails), train_done = 0, train_fail_at_us and train_limit_us, and the statistical eye is taken
at the codes the failed training left (py/ilink/modelbench.py reads rx_train's lines).
Everything it prints is `name = value`. It exits non-zero when a step fails, or when a figure is
missing or not a number.

Shared (py/ilink/modelstep.py): in a sign-off run the lane and the offset bench need the same run at their
corners, so the steps above run once a corner and circuit, in the run's model_steps folder, for whichever of the
three benches asks first; the others wait for it and print its output (model.out there), and its parameter file,
bathtub and training trace are copied into their own $SIGNOFF_DIR. `--here` runs the steps in $SIGNOFF_DIR itself
(what the shared step runs; also a run outside signoff, where there is no run folder to share, runs so).
"""

import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
from ilink import figlines, modelbench, modelstep  # noqa: E402
# the steps, their checks and the figures' lines are py/ilink/modelbench.py's (bench): the seed, the aggressor's 64 edges
# (AGG_EDGES), what is printed and in which format; here only the runner and the exit code


def fail(msg, code=1):
    print("model: %s" % msg, file=sys.stderr)
    sys.exit(code)


def run(step, cmd, cwd, log, env):
    """cmd's exit code, output and wall seconds; log None (the characterisation): its output is passed through, not
    captured. No clock of the bench's own ends it: each step is bounded by what it counts (make by its sources,
    rx_train by its simulated microseconds, rx_stateye by its edges and grid), and the sign-off tool's minutes are
    the only clock."""
    t0 = time.time()
    try:
        if log is None:
            p = subprocess.run(cmd, cwd=cwd, env=env)
            return p.returncode, "", time.time() - t0
        p = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as exc:
        fail("%s could not start: %s" % (" ".join(cmd), exc))
    with open(log, "w") as f:
        f.write(p.stdout)
    return p.returncode, p.stdout, time.time() - t0


def cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)       # the steps so far and their ngspice runs
    return ru.ru_utime + ru.ru_stime


def start_here(d, env):
    """The shared step's run: this script with --here in d, its output in d/model.out (and d/model.err)."""
    with open(os.path.join(d, "model.out"), "w") as out, open(os.path.join(d, "model.err"), "w") as err:
        p = subprocess.run([sys.executable, os.path.abspath(__file__), "--here"], cwd=ROOT, env=env, stdout=out,
                           stderr=err)
    return p.returncode


def main():
    rundir = os.environ.get("SIGNOFF_DIR")
    if not rundir or not os.path.isdir(rundir):
        fail("SIGNOFF_DIR is not set or names no folder", 2)
    if "--here" not in sys.argv[1:] and modelstep.steps_root(rundir) is not None:
        t0 = time.time()
        try:
            d = modelstep.shared(rundir, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), ROOT,
                                 os.environ, start_here, log=lambda m: print("model: %s" % m, file=sys.stderr))
        except modelstep.StepError as exc:
            fail(str(exc))
        modelstep.copy_outputs(d, rundir)
        # the step's figures, but for its CPU: this bench's own is printed (the whole step where this bench ran it,
        # next to nothing where it waited), so that no CPU is counted twice
        for ln in open(os.path.join(d, "model.out"), errors="replace").read().splitlines():
            m = figlines.LINE.match(ln)
            if not (m and m.group(1) == "cpu_s"):
                print(ln)
        print("model_step_wait_s = %.1f" % (time.time() - t0))
        print("cpu_s = %.0f" % cpu_s())
        print("model: the shared step %s" % d, file=sys.stderr)
        return 0
    t_all = time.time()
    try:
        modelbench.bench(rundir, ROOT, sys.executable, os.environ, run, cpu_s, print)
    except modelbench.BenchError as exc:
        fail(str(exc))
    print("model_bench_s = %.1f" % (time.time() - t_all))
    print("cpu_s = %.0f" % cpu_s())                            # the characterisation, the builds, training, eye
    return 0


if __name__ == "__main__":
    sys.exit(main())
