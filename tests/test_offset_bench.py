"""benches/offset.sh's own logic, run on a stand-in ngspice (no simulation): the passes it runs and the
-D values it hands from one pass to the next, the worst of three figures, and a missing, garbled or
failed pass that must fail the bench."""
import os
import pathlib
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The stand-in: prints each pass's figures as benches/offset.sp would, writes the node sets that
# wrnodev would, and fails (exit 3) when a -D value the bench should have handed over is wrong.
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
p, ck, part = d.get("offset_pass"), d.get("offset_ck"), d.get("loop_part", "")
tag = "p%s_ck%s%s" % (p, ck, ("_part" + part) if part else "")
deck = os.path.basename(args[-1]) if args else ""
with open("standin_calls.txt", "a") as f:
    f.write(tag + " " + " ".join("%s=%s" % kv for kv in sorted(d.items())) + " deck=" + deck + "\n")
if tag == fail:
    print("Error: stand-in failure")
    sys.exit(1)
if tag == os.environ.get("STANDIN_TSTEP") and d.get("offset_robust") == "0":
    print("doAnalyses: TRAN:  Timestep too small; trouble with a stand-in")
    sys.exit(1)
if tag == os.environ.get("STANDIN_TSTEP_BOTH"):
    print("doAnalyses: TRAN:  Timestep too small; trouble with a stand-in, try %s" % d.get("offset_robust"))
    sys.exit(1)
if tag == os.environ.get("STANDIN_RERUN_DROP") and d.get("offset_robust") == "1":
    os.environ["STANDIN_DROP"] = os.environ["STANDIN_RERUN_DROP_NAME"]
if tag == os.environ.get("STANDIN_OPFAIL_BOTH") or (tag == os.environ.get("STANDIN_OPFAIL") and not deck.endswith("n.sp")):
    # benches/offset.sp ends a pass at its first failed operating point (quit 1)
    print("Error: The operating point could not be simulated successfully.")
    print("ERROR: no operating point with the pads at 0 V (slot 1, stage 3)")
    sys.exit(1)
if p == "4" and deck.endswith("n.sp"):
    os.environ["STANDIN_DROP"] = os.environ.get("STANDIN_NDECK_DROP", "")
if tag == os.environ.get("STANDIN_TRANOP"):
    print("Note: Transient op started")
if tag == os.environ.get("STANDIN_MSG_TAG"):
    # simulator messages the pass prints on its way (STANDIN_MSG, lines split at '|')
    print("\n".join(os.environ.get("STANDIN_MSG", "").split("|")))
drop = os.environ.get("STANDIN_DROP", "")
out = {}
def need(k, v):
    if d.get(k) != v:
        print("STANDIN: %s is %r, not %r" % (k, d.get(k), v))
        sys.exit(3)
if p == "1":
    open("offset_settle_ck%s.ic" % ck, "w").write(".ic v(a)=1\n.ic v(cmi)=0.5\n")
if p == "2" or (p == "3" and d.get("pretrim") == "1"):
    # the pretrim: pass 2, or the first loop part at each level (-D pretrim=1)
    if ck == "0":
        out = dict(gain_even=0.142, gain_err=0.147, pgain_even=0.28, pgain_err=0.29, pretrim_even_mv=fig.get("pe", 20.7),
                   pretrim_err_mv=fig.get("px", 28.3), pretrim_even_signed_mv=20.7, pretrim_err_signed_mv=-28.3,
                   preamp_pretrim_even_mv=0.4, preamp_pretrim_err_mv=22.3)
    else:
        out = dict(gain_odd=0.143, pgain_odd=0.281, pretrim_odd_mv=fig.get("po", 23.8), pretrim_odd_signed_mv=-23.8,
                   preamp_pretrim_odd_mv=0.01)
pre = out
if p == "3":
    # each level's first loop part measures its own gains (handed on as 1 before they are known), the
    # other level's come from -D
    if ck == "0" and part == "1":
        need("pretrim", "1"); need("gain_odd", "1")
    elif ck == "1":
        need("pretrim", "1"); need("gain_even", "0.142"); need("gain_err", "0.147"); need("gain_odd", "1")
    else:
        need("pretrim", "0"); need("gain_even", "0.142"); need("gain_err", "0.147"); need("gain_odd", "0.143")
    common = dict(pre, loop_status=fig.get("st" + part, 0), dac_rails=0, loop_steps_simulated=6,
                  loop_steps_cached=5, loop_steps=12, loop_min_margin_mv=0.5)
    if part == "1":
        need("offset_ck", "0")
        out = dict(common, code_os_even=56, os_pol=0, os_flipped=0)
    elif part == "2":
        need("offset_ck", "1"); need("code_os_even", "56"); need("os_pol", "0")
        out = dict(common, code_os_odd=72, code_os=64, code_trimo=44, loop_tran_odd_mv=1.4)
    else:
        if d.get("trims_run") == "0":
            need("code_os", d.get("code_os_even"))
        else:
            need("offset_ck", "0"); need("code_os", "64")
        out = dict(common, code_trime=32 if d.get("trims_run") == "0" else 21,
                   code_trimx=32 if d.get("trims_run") == "0" else 46, loop_tran_even_mv=1.1, loop_tran_err_mv=0.5)
    open("offset_loop_ck%s.ic" % ck, "w").write(".ic v(a)=1\n")
if p in ("4", "5"):
    need("gain_odd", "0.143"); need("pgain_even", "0.28")
    railed = fig.get("st1") == "1"
    need("code_os", "56" if railed else "64")
    if ck == "1":
        need("code_trime", "32"); need("code_trimx", "32"); need("code_trimo", "32" if railed else "44")
        out = dict(trimmed_odd_mv=fig.get("to", 1.45), trimmed_odd_signed_mv=1.45, preamp_trimmed_odd_mv=25.2)
        if deck.endswith("n.sp"):
            out["trimmed_odd_mv"] = fig.get("to_n", 1.45)
    else:
        need("code_trime", "32" if railed else "21"); need("code_trimx", "32" if railed else "46")
        need("code_trimo", "32")
        out = dict(trimmed_even_mv=fig.get("te", 1.16), trimmed_err_mv=fig.get("tx", 0.51), trimmed_even_signed_mv=-1.16,
                   trimmed_err_signed_mv=0.51, preamp_trimmed_even_mv=22.3, preamp_trimmed_err_mv=6.5)
if p == "5":
    # the resettling pass: a transient from the loop's end state (the deck's .ic lines), then wrnodev
    need("offset_robust", "0")
    src = [l for l in open(args[-1]).read().split("\n") if l.startswith(".include ic_loop_ck%s.inc" % ck)]
    if not src:
        print("STANDIN: deck %s does not start from ic_loop_ck%s.inc" % (deck, ck))
        sys.exit(3)
    if not os.environ.get("STANDIN_RESETTLE_NOIC"):
        open("offset_resettle_ck%s.ic" % ck, "w").write("* wrnodev\n.ic v(a) = 1.5\n.ic v(cmi) = 0.5\n")
    out = dict(resettle_end_s=6e-08)
for k, v in out.items():
    if k == drop:
        continue
    print("%s = %s" % (k, "garbled" if k == os.environ.get("STANDIN_GARBLE") else v))
print("DONE")
'''


def _run(tmp_path, **env_extra):
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    ng = bindir / "ngspice"
    ng.write_text("#!" + sys.executable + "\n" + STANDIN)
    ng.chmod(ng.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = dict(os.environ, PATH=str(bindir) + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               PDK_ROOT=str(tmp_path / "pdk"))
    env.update(env_extra)
    r = subprocess.run(["bash", "benches/offset.sh"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figs = {}
    for line in r.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            figs[parts[0]] = parts[2]
    calls = (run / "standin_calls.txt").read_text().splitlines() if (run / "standin_calls.txt").exists() else []
    return r, figs, calls


def test_passes_and_handover(tmp_path):
    r, figs, calls = _run(tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    assert [c.split()[0] for c in calls] == ["p1_ck0", "p1_ck1", "p3_ck0_part1", "p3_ck1_part2", "p3_ck0_part3",
                                             "p4_ck0", "p4_ck1"]
    # the pretrim in the first loop part at each level, none in part C
    assert "pretrim=1" in calls[2] and "pretrim=1" in calls[3] and "pretrim=0" in calls[4]
    assert figs["code_os"] == "64" and figs["code_trime"] == "21" and figs["code_trimo"] == "44"
    assert figs["code_trimx"] == "46" and figs["loop_status"] == "0"
    assert float(figs["trimmed_mv"]) == pytest.approx(1.45)
    assert float(figs["pretrim_mv"]) == pytest.approx(28.3)
    assert figs["offset_retries"] == "0"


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
    # the even os phase railed: part B is not run as the odd phase (part 3 at ck 1 without trims, with
    # the odd slicer's pretrim), part C runs without trims
    assert [c.split()[0] for c in calls][2:5] == ["p3_ck0_part1", "p3_ck1_part3", "p3_ck0_part3"]
    assert "trims_run=0" in calls[3] and "trims_run=0" in calls[4]
    assert "pretrim=1" in calls[3] and "pretrim=0" in calls[4]
    assert float(figs["pretrim_odd_mv"]) == pytest.approx(23.8)
    # the figures at the codes as they stand (os at os_e, trims at mid code), the loop's fail reported
    assert r.returncode == 0, r.stderr + r.stdout
    assert figs["loop_status"] == "1" and figs["code_os"] == "56" and figs["code_trimo"] == "32"


@pytest.mark.parametrize("name", ["code_os_even", "code_trimo", "trimmed_odd_mv", "pretrim_err_mv", "loop_status"])
def test_missing_figure_fails(tmp_path, name):
    r, figs, _ = _run(tmp_path, STANDIN_DROP=name)
    assert r.returncode != 0
    assert name in r.stderr
    assert "trimmed_mv" not in figs


def test_garbled_figure_fails(tmp_path):
    r, figs, _ = _run(tmp_path, STANDIN_GARBLE="code_trime")
    assert r.returncode != 0
    assert "code_trime" in r.stderr


def test_failed_pass_fails(tmp_path):
    r, figs, _ = _run(tmp_path, STANDIN_FAIL="p3_ck1_part2")
    assert r.returncode != 0
    assert "trimmed_mv" not in figs


def test_transient_op_fails_the_pass(tmp_path):
    # an operating point from ngspice's transient op is not a DC one: the bench must not take its figures
    r, figs, _ = _run(tmp_path, STANDIN_TRANOP="p4_ck1")
    assert r.returncode != 0
    assert "final1" in r.stderr and "trimmed_mv" not in figs


def test_a_transient_pass_is_rerun_once_an_operating_point_pass_is_not(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="p3_ck1_part2")
    assert r.returncode == 0, r.stderr
    assert figs["offset_retries"] == "1"
    assert sum(c.startswith("p3_ck1_part2 ") for c in calls) == 2
    r, figs, calls = _run(tmp_path / "b" if (tmp_path / "b").mkdir() is None else tmp_path, STANDIN_TSTEP="p4_ck1")
    assert r.returncode != 0 and "trimmed_mv" not in figs
    # a trimmed pass is not rerun with -D offset_robust=1: its second try is the same pass from the
    # resettling pass's node set, which fails here as well
    p4 = [c for c in calls if c.startswith("p4_ck1 ")]
    assert len(p4) == 2 and all("offset_robust=0" in c for c in p4)
    assert "final1 failed at both tries" in r.stderr


# what a simulator's failure looks like in the bench's output (signoff takes such a line as the run's failure)
SIM_MESSAGE = ("timestep too small", "time step too small", "doanalyses", "trouble with", "could not be simulated",
               "no threshold")


def _sim_messages(r):
    return [line for line in (r.stdout + r.stderr).splitlines() if any(m in line.lower() for m in SIM_MESSAGE)]


def test_a_rerun_pass_prints_only_its_own_outcome(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="p1_ck1")
    assert r.returncode == 0, r.stderr + r.stdout
    # the rerun's figures are used, and nothing of the first try reaches the output
    assert figs["offset_retries"] == "1" and float(figs["trimmed_mv"]) == pytest.approx(1.45)
    assert _sim_messages(r) == []
    assert "offset: settle1 took" in r.stderr and "second try" in r.stderr
    assert [c.split()[0] for c in calls].count("p1_ck1") == 2
    assert "offset_robust=0" in [c for c in calls if c.startswith("p1_ck1 ")][0]
    assert "offset_robust=1" in [c for c in calls if c.startswith("p1_ck1 ")][1]
    # the first try is kept beside the run, its message in NAME.trap.txt
    run = tmp_path / "run"
    assert "Timestep too small" in (run / "settle1.trap.log").read_text()
    assert "Timestep too small" in (run / "settle1.trap.txt").read_text()
    assert "stand-in" not in (run / "settle1.log").read_text()


def test_a_pass_without_a_rerun_prints_no_second_try(tmp_path):
    r, figs, _ = _run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "second try" not in r.stderr and _sim_messages(r) == []
    assert not list((tmp_path / "run").glob("*.trap.*"))


def test_both_tries_failing_fails_loudly(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP_BOTH="p3_ck0_part3")
    assert r.returncode != 0
    assert "trimmed_mv" not in figs and "code_trime" not in figs
    assert [c.split()[0] for c in calls].count("p3_ck0_part3") == 2
    # both tries' messages are printed: the first from its kept log, the second from the rerun's
    assert "loopc failed at both tries" in r.stderr
    assert "try 0" in r.stderr and "try 1" in r.stderr


def test_a_rerun_that_misses_a_figure_fails(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_TSTEP="p3_ck1_part2", STANDIN_RERUN_DROP="p3_ck1_part2",
                          STANDIN_RERUN_DROP_NAME="code_trimo")
    assert r.returncode != 0
    assert "code_trimo" in r.stderr and "trimmed_mv" not in figs
    assert [c.split()[0] for c in calls].count("p3_ck1_part2") == 2


def test_a_trimmed_pass_without_an_operating_point_runs_again_from_a_resettled_node_set(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_OPFAIL="p4_ck1", STANDIN_FIGS="to_n:2.75")
    assert r.returncode == 0, r.stderr + r.stdout
    # the second try's figure is the one used (a known answer unlike the first try's), counted as a retry
    assert float(figs["trimmed_odd_mv"]) == pytest.approx(2.75) and float(figs["trimmed_mv"]) == pytest.approx(2.75)
    assert figs["offset_retries"] == "1"
    tags = [(c.split()[0], c.split()[-1]) for c in calls]
    assert tags[-3:] == [("p4_ck1", "deck=final1.sp"), ("p5_ck1", "deck=final1r.sp"), ("p4_ck1", "deck=final1n.sp")]
    # the resettling pass and the second try at the first try's codes
    strip = lambda c: sorted(w for w in c.split()[1:] if not w.startswith(("deck=", "offset_pass=")))
    assert strip(calls[-1]) == strip(calls[-3]) == strip(calls[-2])
    assert "code_trimo=44" in calls[-2] and "offset_pass=5" in calls[-2]
    run = tmp_path / "run"
    # pass 5 starts from the loop's end state as .ic lines (no cmi), pass 4 again from pass 5's as .nodeset
    assert (run / "ic_loop_ck1.inc").read_text() == ".ic v(a)=1\n"
    assert (run / "nodeset_resettle_ck1.inc").read_text() == ".nodeset v(a) = 1.5\n"
    assert ".include nodeset_resettle_ck1.inc" in (run / "final1n.sp").read_text()
    # only the second try speaks; the first is kept beside the run
    assert _sim_messages(r) == []
    assert "offset: final1 took" in r.stderr and "second try, from the node set of final1r" in r.stderr
    assert "could not be simulated" in (run / "final1.trap.log").read_text()
    assert "could not be simulated" in (run / "final1.trap.txt").read_text()


def test_a_trimmed_pass_that_fails_from_both_starts_fails_loudly(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_OPFAIL_BOTH="p4_ck0")
    assert r.returncode != 0 and "trimmed_mv" not in figs and "trimmed_even_mv" not in figs
    assert [c.split()[0] for c in calls].count("p4_ck0") == 2 and [c.split()[0] for c in calls].count("p5_ck0") == 1
    assert "final0 failed at both tries" in r.stderr and "could not be simulated" in r.stderr


def test_a_failed_resettling_pass_fails_the_bench(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_OPFAIL="p4_ck1", STANDIN_FAIL="p5_ck1")
    assert r.returncode != 0 and "trimmed_mv" not in figs
    assert "resettling pass final1r" in r.stderr and "stand-in failure" in r.stderr
    assert [c.split()[0] for c in calls].count("p4_ck1") == 1


def test_a_resettling_pass_without_its_node_set_fails(tmp_path):
    r, figs, calls = _run(tmp_path, STANDIN_OPFAIL="p4_ck1", STANDIN_RESETTLE_NOIC="1")
    assert r.returncode != 0 and "trimmed_mv" not in figs
    assert "no node set offset_resettle_ck1.ic" in r.stderr


@pytest.mark.parametrize("name", ["trimmed_odd_mv", "trimmed_odd_signed_mv"])
def test_a_second_trimmed_try_that_misses_a_figure_fails(tmp_path, name):
    r, figs, calls = _run(tmp_path, STANDIN_OPFAIL="p4_ck1", STANDIN_NDECK_DROP=name)
    assert r.returncode != 0 and "trimmed_mv" not in figs
    assert name in r.stderr


# Messages that ngspice prints on a run that still ends in its figures, at the slow corners: none voids it
@pytest.mark.parametrize("tag,msg", [
    ("p3_ck0_part1", "Warning: singular matrix:  check node bo_p|Note: Dynamic gmin stepping completed"),
    ("p4_ck1", "Note: Starting dynamic gmin stepping|Warning: singular matrix:  check node xc1.rb2|"
               "Note: Dynamic gmin stepping completed"),
    # a stop of the loop's transient that ngspice reports as an iteration limit, then as an interruption
    ("p3_ck1_part2", " Reference value :  4.30960e-09 : condition met: stop  when time = 6e-09|"
                     "doAnalyses: Too many iterations without convergence||tran simulation interrupted"),
])
def test_messages_of_a_run_that_ends_in_its_figures_do_not_fail_it(tmp_path, tag, msg):
    r, figs, calls = _run(tmp_path, STANDIN_MSG_TAG=tag, STANDIN_MSG=msg)
    assert r.returncode == 0, r.stderr
    assert figs["trimmed_mv"] == "1.45"


# ... but an iteration limit that is no stop, or gmin stepping that fails, does
@pytest.mark.parametrize("tag,msg", [
    ("p3_ck1_part2", "doAnalyses: Too many iterations without convergence|Doing analysis at TEMP = 125"),
    ("p3_ck1_part2", "doAnalyses: Too many iterations without convergence"),
    ("p4_ck0", "Warning: True gmin stepping failed"),
])
def test_an_iteration_limit_or_failed_gmin_stepping_fails(tmp_path, tag, msg):
    r, figs, calls = _run(tmp_path, STANDIN_MSG_TAG=tag, STANDIN_MSG=msg)
    assert r.returncode != 0
    assert "reported" in r.stderr
