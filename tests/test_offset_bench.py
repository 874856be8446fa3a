"""benches/offset.sh's own logic, run on a stand-in ngspice (no simulation): the three runs it makes and the
-D values it hands from one run to the next, the worst of three figures, the messages that void a run and those
that do not, and a missing, garbled or failed run that must fail the bench. The trained CTLE code comes from a
model step written beforehand in the run's model_steps folder (py/ilink/modelstep.py: the shared run a corner,
found done), so no characterisation runs here."""
import os
import pathlib
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))
from ilink import modelstep  # noqa: E402

HEADER = "* ss_cold sample 3\n.lib /k/cornerMOSlv.lib mos_ss_mismatch\n.option seed=3\n.temp -40\n"
NETLIST = "* The cells of bench offset\n.subckt a x y\nr1 x y 1k\n.ends a\n"
# the trained codes the step gives: ctle1 = 0 + 8 * 7 = 56, ctle2 = 2 + 8 * 7 = 58
MODEL_OUT = "train_us = 7.3\ncode_c1rs = 0\ncode_c1cs = 7\ncode_c2rs = 2\ncode_c2cs = 7\ncode_tap = 2\ncpu_s = 300\n"

# The stand-in: prints each run's figures as benches/offset.sp would, and fails (exit 3) when a -D value the
# bench should have handed over is wrong (the CTLE codes 56 / 58 of MODEL_OUT in every run).
STANDIN = r'''
import os, sys
args = sys.argv[1:]
d = {}
i = 0
while i < len(args):
    if args[i] == "-D":
        k, v = args[i + 1].split("=", 1)
        d[k] = v
        i += 2
    else:
        i += 1
fig = dict(os.environ.get("STANDIN_FIGS", "") and (kv.split(":") for kv in os.environ["STANDIN_FIGS"].split(",")))
fail = os.environ.get("STANDIN_FAIL", "")
run, ck, part = d.get("offset_run"), d.get("offset_ck"), d.get("loop_part", "")
tag = "r%s_ck%s_part%s" % (run, ck, part)
deck = os.path.basename(args[-1]) if args else ""
with open("standin_calls.txt", "a") as f:
    f.write(tag + " " + " ".join("%s=%s" % kv for kv in sorted(d.items())) + " deck=" + deck + "\n")
if tag == fail:
    print("Error: stand-in failure")
    sys.exit(1)
if tag == os.environ.get("STANDIN_TSTEP") and d.get("offset_robust") == "0":
    print("doAnalyses: TRAN:  Timestep too small; trouble with a stand-in")
    sys.exit(1)
if tag == os.environ.get("STANDIN_TSTEP1") and d.get("offset_robust") == "1":
    print("doAnalyses: TRAN:  Timestep too small; trouble with a stand-in, its second try")
    sys.exit(1)
if tag == os.environ.get("STANDIN_TSTEP_BOTH"):
    print("doAnalyses: TRAN:  Timestep too small; trouble with a stand-in, try %s" % d.get("offset_robust"))
    sys.exit(1)
if tag == os.environ.get("STANDIN_RERUN_DROP") and d.get("offset_robust") == "1":
    os.environ["STANDIN_DROP"] = os.environ["STANDIN_RERUN_DROP_NAME"]
if tag == os.environ.get("STANDIN_TRANOP"):
    print("Note: Transient op started")
if tag == os.environ.get("STANDIN_MSG_TAG"):
    # simulator messages the run prints on its way (STANDIN_MSG, lines split at '|')
    print("\n".join(os.environ.get("STANDIN_MSG", "").split("|")))
drop = os.environ.get("STANDIN_DROP", "")
def need(k, v):
    if d.get(k) != v:
        print("STANDIN: %s is %r, not %r" % (k, d.get(k), v))
        sys.exit(3)
need("ctle1", "56"); need("ctle2", "58")
railed = fig.get("st1") == "1"
loop = dict(loop_status=fig.get("st" + run, 0), dac_rails=0, loop_steps_simulated=6, loop_steps_cached=5,
            loop_steps=12, loop_min_margin_mv=0.5)
out = {}
if run == "1":
    # the pretrim of the even and error slicers, then the even os phase
    need("offset_ck", "0"); need("loop_part", "1"); need("code_os", "64")
    out = dict(gain_even=0.142, gain_err=0.147, pgain_even=0.28, pgain_err=0.29, pretrim_even_mv=fig.get("pe", 20.7),
               pretrim_err_mv=fig.get("px", 28.3), pretrim_even_signed_mv=20.7, pretrim_err_signed_mv=-28.3,
               preamp_pretrim_even_mv=0.4, preamp_pretrim_err_mv=22.3)
    out.update(loop, code_os_even=56, os_pol=0, os_flipped=0)
elif run == "2":
    # the odd slicer's pretrim, the odd os phase from os_e, the midpoint, the odd trim, its trimmed threshold
    need("offset_ck", "1"); need("code_os_even", "56"); need("os_pol", "0")
    need("gain_even", "0.142"); need("gain_err", "0.147"); need("pgain_err", "0.29")
    out = dict(gain_odd=0.143, pgain_odd=0.281, pretrim_odd_mv=fig.get("po", 23.8), pretrim_odd_signed_mv=-23.8,
               preamp_pretrim_odd_mv=0.01)
    out.update(loop)
    if railed:
        need("loop_part", "3"); need("trims_run", "0"); need("code_os", "56")
    else:
        need("loop_part", "2"); need("trims_run", "1"); need("code_os", "64")
        out.update(code_os_odd=72, code_os=64, code_trimo=44, loop_tran_odd_mv=1.4)
    out.update(trimmed_odd_mv=fig.get("to", 1.45), trimmed_odd_signed_mv=1.45, preamp_trimmed_odd_mv=25.2,
               reset_odd_signed_mv=fig.get("ro", 4.2), reset_odd_settle_uv=20)
elif run == "3":
    # the even and error trims at os, their trimmed thresholds
    need("offset_ck", "0"); need("loop_part", "3"); need("gain_odd", "0.143"); need("pgain_odd", "0.281")
    need("code_os", "56" if railed else "64"); need("trims_run", "0" if railed else "1")
    out = dict(loop, code_trime=64 if railed else 21, code_trimx=64 if railed else 46, loop_tran_even_mv=1.1,
               loop_tran_err_mv=0.5)
    out.update(trimmed_even_mv=fig.get("te", 1.16), trimmed_err_mv=fig.get("tx", 0.51), trimmed_even_signed_mv=-1.16,
               trimmed_err_signed_mv=0.51, preamp_trimmed_even_mv=22.3, preamp_trimmed_err_mv=6.5,
               reset_even_signed_mv=fig.get("re", -3.0), reset_err_signed_mv=fig.get("rx", 2.0),
               reset_even_settle_uv=20, reset_err_settle_uv=30)
else:
    print("STANDIN: no run %r" % run)
    sys.exit(3)
for k, v in out.items():
    if k == drop:
        continue
    # STANDIN_GLUE: ngspice's progress line (ended by a carriage return) just before this figure, on its line
    glue = " Reference value :  1.25403e-06\r" if k == os.environ.get("STANDIN_GLUE") else ""
    print("%s%s = %s" % (glue, k, "garbled" if k == os.environ.get("STANDIN_GARBLE") else v))
print("DONE")
'''


def _run(tmp_path, **env_extra):
    bindir = tmp_path / "bin"
    bindir.mkdir(parents=True, exist_ok=True)
    ng = bindir / "ngspice"
    ng.write_text("#!" + sys.executable + "\n" + STANDIN)
    ng.chmod(ng.stat().st_mode | stat.S_IEXEC)
    top = tmp_path / "signoff"
    run = tmp_path / "run"
    if not run.exists():
        top.mkdir(exist_ok=True)
        (top / ".signoff").write_text("")
        (top / "run").mkdir()
        run.symlink_to(top / "run")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    step = top / "model_steps" / ("ss_cold_" + modelstep.step_key(HEADER, NETLIST, str(ROOT), "ss_cold"))
    step.mkdir(parents=True, exist_ok=True)
    (step / "model.out").write_text(env_extra.pop("MODEL_OUT", MODEL_OUT))
    (step / "status").write_text(env_extra.pop("MODEL_STATUS", "ok") + "\n")
    env = dict(os.environ, PATH=str(bindir) + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               PDK_ROOT=str(tmp_path / "pdk"), SIGNOFF_CORNER="ss_cold")
    env.pop("PY", None)
    env.update(env_extra)
    r = subprocess.run(["bash", "benches/offset.sh"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figs = {}
    for line in r.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            figs[parts[0]] = parts[2]
    calls = (run / "standin_calls.txt").read_text().splitlines() if (run / "standin_calls.txt").exists() else []
    return r, figs, calls


def test_runs_and_handover(tmp_path):
    r, figs, calls = _run(tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    assert [c.split()[0] for c in calls] == ["r1_ck0_part1", "r2_ck1_part2", "r3_ck0_part3"]
    assert figs["code_os"] == "64" and figs["code_trime"] == "21" and figs["code_trimo"] == "44"
    assert figs["code_trimx"] == "46" and figs["loop_status"] == "0"
    assert float(figs["trimmed_mv"]) == pytest.approx(1.45)
    assert float(figs["pretrim_mv"]) == pytest.approx(28.3)
    assert figs["offset_retries"] == "0"
    # every run starts from power-up: no deck includes a written state
    run = tmp_path / "run"
    for n in (1, 2, 3):
        text = (run / ("run%d.sp" % n)).read_text()
        assert ".include" in text and not any(w in text for w in (".ic", "nodeset", "ic_"))


def test_the_trained_code_and_the_shift_at_the_reset_code(tmp_path):
    r, figs, calls = _run(tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    assert figs["code_ctle1"] == "56" and figs["code_ctle2"] == "58"
    # |reset - trimmed| of each slicer: even |-3.0 - -1.16| = 1.84, err |2.0 - 0.51| = 1.49, odd |4.2 - 1.45| = 2.75
    assert float(figs["code_shift_mv"]) == pytest.approx(2.75)
    assert all("ctle1=56" in c and "ctle2=58" in c for c in calls)
    # the model step's outputs copied beside the run
    assert "code_c2rs = 2" in (tmp_path / "run" / "model" / "model.out").read_text()


@pytest.mark.parametrize("ro,re,rx,worst", [(4.2, -3.0, 2.0, 2.75), (1.45, -6.0, 2.0, 4.84), (1.45, -1.16, 9.51, 9.0),
                                            (-1.55, -1.16, 0.51, 3.0)])
def test_the_shift_is_the_worst_slicer_in_every_order(tmp_path, ro, re, rx, worst):
    r, figs, _ = _run(tmp_path, STANDIN_FIGS="ro:%s,re:%s,rx:%s" % (ro, re, rx))
    assert r.returncode == 0, r.stderr
    assert float(figs["code_shift_mv"]) == pytest.approx(worst)


def test_a_failed_or_codeless_model_step_fails_the_bench(tmp_path):
    r, figs, calls = _run(tmp_path, MODEL_STATUS="failed: exit 1")
    assert r.returncode != 0 and calls == [] and "trimmed_mv" not in figs
    r, figs, calls = _run(tmp_path / "b", MODEL_OUT="code_c1rs = 0\ncode_c1cs = 7\ncode_c2rs = 2\n")
    assert r.returncode != 0 and calls == [] and "code_c2cs" in r.stderr


@pytest.mark.parametrize("vals,worst", [((3.5, 1.0, 2.0), 3.5), ((1.0, 3.5, 2.0), 3.5), ((1.0, 2.0, 3.5), 3.5),
                                        ((10.5, 9.0, 2.0), 10.5)])
def test_worst_of_three_in_every_order(tmp_path, vals, worst):
    te, to, tx = vals
    r, figs, _ = _run(tmp_path, STANDIN_FIGS="te:%s,to:%s,tx:%s,pe:%s,po:%s,px:%s" % (te, to, tx, tx, te, to))
    assert r.returncode == 0, r.stderr
    assert float(figs["trimmed_mv"]) == pytest.approx(worst)
    assert float(figs["pretrim_mv"]) == pytest.approx(worst)


def test_railed_os_phase_skips_the_trims(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_FIGS="st1:1")
    # the even os phase railed: run 2 is not the odd phase (part 3 at ck 1 without trims, with the odd slicer's
    # pretrim and its threshold at mid codes), run 3 runs without trims at os_e
    assert [c.split()[0] for c in calls] == ["r1_ck0_part1", "r2_ck1_part3", "r3_ck0_part3"]
    assert "trims_run=0" in calls[1] and "trims_run=0" in calls[2]
    assert float(figs["pretrim_odd_mv"]) == pytest.approx(23.8)
    # the figures at the codes as they stand (os at os_e, trims at mid code), the loop's fail reported
    assert r.returncode == 0, r.stderr + r.stdout
    assert figs["loop_status"] == "1" and figs["code_os"] == "56" and figs["code_trimo"] == "64"


@pytest.mark.parametrize("name", ["code_os_even", "code_trimo", "trimmed_odd_mv", "pretrim_err_mv", "loop_status",
                                  "trimmed_err_mv", "gain_odd"])
def test_missing_figure_fails(tmp_path, name):
    r, figs, _ = _run(tmp_path, STANDIN_DROP=name)
    assert r.returncode != 0
    assert name in r.stderr
    assert "trimmed_mv" not in figs


@pytest.mark.parametrize("name", ["reset_even_signed_mv", "trimmed_odd_signed_mv", "code_os_even"])
def test_a_figure_after_a_progress_line_is_read(tmp_path, name):
    r, figs, _ = _run(tmp_path, STANDIN_GLUE=name)
    assert r.returncode == 0, r.stderr
    assert float(figs["code_shift_mv"]) == pytest.approx(2.75) and figs["code_os"] == "64"


def test_garbled_figure_fails(tmp_path):
    r, figs, _ = _run(tmp_path, STANDIN_GARBLE="code_trime")
    assert r.returncode != 0
    assert "code_trime" in r.stderr


def test_failed_run_fails(tmp_path):
    r, figs, _ = _run(tmp_path, STANDIN_FAIL="r2_ck1_part2")
    assert r.returncode != 0
    assert "trimmed_mv" not in figs


def test_transient_op_fails_the_run(tmp_path):
    # no run asks for an operating point; one that reports ngspice's transient op is not the bench's
    r, figs, _ = _run(tmp_path, STANDIN_TRANOP="r3_ck0_part3")
    assert r.returncode != 0
    assert "run3" in r.stderr and "trimmed_mv" not in figs


def test_a_run_whose_time_step_collapsed_is_rerun_once(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="r2_ck1_part2")
    assert r.returncode == 0, r.stderr
    assert figs["offset_retries"] == "1"
    tries = [c for c in calls if c.startswith("r2_ck1_part2 ")]
    # the second try is the trapezoidal rule's (robust 1); the sparse solver's (robust 2) comes third
    assert len(tries) == 2 and "offset_robust=0" in tries[0] and "offset_robust=1" in tries[1]


# what a simulator's failure looks like in the bench's output (signoff takes such a line as the run's failure)
SIM_MESSAGE = ("timestep too small", "time step too small", "doanalyses", "trouble with", "could not be simulated",
               "no threshold")


def _sim_messages(r):
    return [line for line in (r.stdout + r.stderr).splitlines() if any(m in line.lower() for m in SIM_MESSAGE)]


def test_a_rerun_prints_only_its_own_outcome(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="r1_ck0_part1")
    assert r.returncode == 0, r.stderr + r.stdout
    # the rerun's figures are used, and nothing of the first try reaches the output
    assert figs["offset_retries"] == "1" and float(figs["trimmed_mv"]) == pytest.approx(1.45)
    assert _sim_messages(r) == []
    assert "offset: run1 took" in r.stderr and "second try" in r.stderr
    # the first try is kept beside the run, its message in NAME.trap.txt
    run = tmp_path / "run"
    assert "Timestep too small" in (run / "run1.trap.log").read_text()
    assert "Timestep too small" in (run / "run1.trap.txt").read_text()
    assert "stand-in" not in (run / "run1.log").read_text()


def test_a_run_without_a_rerun_prints_no_second_try(tmp_path):
    r, figs, _ = _run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "second try" not in r.stderr and _sim_messages(r) == []
    assert not list((tmp_path / "run").glob("*.trap.*"))


def test_every_try_failing_fails_loudly(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP_BOTH="r3_ck0_part3")
    assert r.returncode != 0
    assert "trimmed_mv" not in figs and "code_trime" not in figs
    tries = [c for c in calls if c.startswith("r3_ck0_part3 ")]
    assert [t.split("offset_robust=")[1].split()[0] for t in tries] == ["0", "1", "2"]
    # every try's messages are printed: the first two from their kept logs, the last from its own
    assert "run3 failed at every try" in r.stderr
    assert "try 0" in r.stderr and "try 1" in r.stderr and "try 2" in r.stderr


def test_a_second_try_that_collapses_too_gets_a_third(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="r2_ck1_part2", STANDIN_TSTEP1="r2_ck1_part2")
    assert r.returncode == 0, r.stderr
    assert figs["offset_retries"] == "2" and float(figs["trimmed_mv"]) == pytest.approx(1.45)
    tries = [c for c in calls if c.startswith("r2_ck1_part2 ")]
    assert [t.split("offset_robust=")[1].split()[0] for t in tries] == ["0", "1", "2"]
    assert _sim_messages(r) == [] and "third try" in r.stderr
    run = tmp_path / "run"
    assert "Timestep too small" in (run / "run2.trap.txt").read_text()
    assert "Timestep too small" in (run / "run2.trap2.txt").read_text()


def test_a_rerun_that_misses_a_figure_fails(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="r2_ck1_part2", STANDIN_RERUN_DROP="r2_ck1_part2",
                          STANDIN_RERUN_DROP_NAME="code_trimo")
    assert r.returncode != 0
    assert "code_trimo" in r.stderr and "trimmed_mv" not in figs
    assert [c.split()[0] for c in calls].count("r2_ck1_part2") == 2


# A run takes no operating point: an iteration limit (even at a stop), a singular matrix, gmin stepping or an
# error line in its log voids it
@pytest.mark.parametrize("tag,msg", [
    ("r2_ck1_part2", "doAnalyses: Too many iterations without convergence|Doing analysis at TEMP = 125"),
    ("r2_ck1_part2", "doAnalyses: Too many iterations without convergence||tran simulation interrupted"),
    ("r1_ck0_part1", "Warning: singular matrix:  check node bo_p"),
    ("r3_ck0_part3", "Note: Starting dynamic gmin stepping|Note: Dynamic gmin stepping completed"),
    ("r3_ck0_part3", "Warning: True gmin stepping failed"),
    ("r1_ck0_part1", "Error: RHS \"time[n-1]\" invalid"),
])
def test_an_iteration_limit_a_singular_matrix_gmin_stepping_or_an_error_fails(tmp_path, tag, msg):
    r, figs, calls = _run(tmp_path, STANDIN_MSG_TAG=tag, STANDIN_MSG=msg)
    assert r.returncode != 0
    assert "reported" in r.stderr and "trimmed_mv" not in figs
