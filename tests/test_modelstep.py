"""py/ilink/modelstep.py: one model bench run a corner and circuit, shared by the benches that ask for it."""
import os
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))

from ilink import modelstep as ms  # noqa: E402

HDR = """* ss_cold sample 7
.lib /k/models/cornerMOSlv.lib mos_ss_mismatch
.lib /k/models/cornerHBT.lib hbt_wcs_mismatch
.lib /k/models/cornerDIO.lib dio_ss
.option seed=7
.temp -40
.param vdd=2.375
"""
NOMINAL = """* ss_cold
.lib /k/models/cornerMOSlv.lib mos_ss
.lib /k/models/cornerHBT.lib hbt_wcs
.lib /k/models/cornerDIO.lib dio_ss
.option seed=1
.temp -40
.param vdd=2.375
"""
NET = "* The cells of bench offset\n.subckt a x y\nr1 x y 1k\n.ends a\n"


def test_nominal_header_drops_the_mismatch_suffix_and_the_title():
    h = ms.nominal_header(HDR)
    assert "mos_ss\n" in h and "hbt_wcs\n" in h and "_mismatch" not in h
    assert "dio_ss" in h and "* ss_cold" not in h and ".temp -40" in h


def test_the_key_is_the_same_for_a_sample_and_the_nominal_header_and_another_title():
    k1 = ms.step_key(HDR, NET, "/r", "ss_cold")
    k2 = ms.step_key(NOMINAL, NET.replace("offset", "lane"), "/r", "ss_cold")
    assert k1 == k2


@pytest.mark.parametrize("change", ["temp", "netlist", "root", "corner"])
def test_the_key_differs_for_another_circuit_corner_or_tree(change):
    h, n, r, c = HDR, NET, "/r", "ss_cold"
    if change == "temp":
        h = HDR.replace(".temp -40", ".temp 125")
    elif change == "netlist":
        n = NET.replace("1k", "2k")
    elif change == "root":
        r = "/r2"
    else:
        c = "ss_hot"
    assert ms.step_key(h, n, r, c) != ms.step_key(HDR, NET, "/r", "ss_cold")


def _tree(tmp_path, mark=True):
    top = tmp_path / "signoff" / "x"
    run = top / "spec" / "offset" / "ss_cold_sample_1"
    run.mkdir(parents=True)
    if mark:
        (top / ".signoff").write_text("")
    (run / "header.spice").write_text(HDR)
    (run / "cells.spice").write_text(NET)
    return top, run


def test_steps_root_is_beside_the_mark_or_none(tmp_path):
    top, run = _tree(tmp_path)
    assert ms.steps_root(str(run)) == os.path.join(os.path.realpath(str(top)), "model_steps")
    _, run2 = _tree(tmp_path / "b", mark=False)
    assert ms.steps_root(str(run2)) is None


def _env():
    return {"SIGNOFF_CORNER": "ss_cold", "PATH": os.environ.get("PATH", "")}


def test_one_run_for_two_callers_the_second_waits(tmp_path):
    top, run = _tree(tmp_path)
    calls = []

    def start(d, env):
        calls.append((d, env["SIGNOFF_DIR"], open(env["SIGNOFF_HEADER"]).read()))
        time.sleep(0.5)
        open(os.path.join(d, "model.out"), "w").write("code_c1rs = 0\n")
        open(os.path.join(d, "params.txt"), "w").write("ui_s = 1e-10\n")
        return 0

    got = []

    def caller():
        got.append(ms.shared(str(run), str(run / "header.spice"), str(run / "cells.spice"), "/r", _env(), start,
                             poll_s=0.05))

    ts = [threading.Thread(target=caller) for _ in range(2)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert len(calls) == 1 and len(got) == 2 and got[0] == got[1]
    d, sd, hdr = calls[0]
    assert sd == d and "_mismatch" not in hdr
    dest = tmp_path / "dest"
    ms.copy_outputs(got[0], str(dest))
    # the small outputs, not model.out (each bench's caller writes its own output there)
    assert (dest / "params.txt").read_text() == "ui_s = 1e-10\n" and not (dest / "model.out").exists()


def test_a_failed_run_fails_every_caller(tmp_path):
    top, run = _tree(tmp_path)

    def start(d, env):
        open(os.path.join(d, "model.out"), "w").write("model: the characterisation failed\n")
        return 3

    for _ in range(2):
        with pytest.raises(ms.StepError, match="exit 3"):
            ms.shared(str(run), str(run / "header.spice"), str(run / "cells.spice"), "/r", _env(), start,
                      poll_s=0.05)


def test_a_waiter_fails_when_the_owner_ended_without_a_status(tmp_path):
    top, run = _tree(tmp_path)
    key = ms.step_key(HDR, NET, "/r", "ss_cold")
    d = top / "model_steps" / ("ss_cold_" + key)
    d.mkdir(parents=True)
    p = subprocess.Popen([sys.executable, "-c", "pass"])
    p.wait()
    (d / "owner").write_text("%d x\n" % p.pid)
    with pytest.raises(ms.StepError, match="without a status"):
        ms.shared(str(run), str(run / "header.spice"), str(run / "cells.spice"), "/r", _env(),
                  lambda d, e: 0, poll_s=0.05)


def test_missing_input_or_no_run_folder_raises(tmp_path):
    top, run = _tree(tmp_path)
    with pytest.raises(ms.StepError, match="missing"):
        ms.shared(str(run), str(run / "nope.spice"), str(run / "cells.spice"), "/r", _env(), lambda d, e: 0)
    _, run2 = _tree(tmp_path / "b", mark=False)
    with pytest.raises(ms.StepError, match="no sign-off run folder"):
        ms.shared(str(run2), str(run2 / "header.spice"), str(run2 / "cells.spice"), "/r", _env(), lambda d, e: 0)
