"""scripts/ami_params.py: the AMI package's parameter files from a sign-off run, on a run tree this file makes
(a git repository with the model bench's params.txt and the lane's command.log where a sign-off writes them).

The file written starts with the header naming the run (command, corner, commit, the trained codes), keeps the
model bench's file unchanged after it, and is read by the model's reader (the AMI library's AMI_Init). A tree
with uncommitted changes, a file of another commit or corner, a missing file, a missing code, a code wider than its
bus and a file with 6-bit (64-entry) trim lists are refused.
"""
import ctypes
import os
import subprocess
import sys

import numpy as np
import pytest

from ilink import amicmp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ami_params.py")
STANDIN = os.path.join(ROOT, "tests", "cases", "model", "standin_tt.params")
LIB = os.path.join(ROOT, "ami", "build", "ilinkctlerx_rx.so")
SPEC = os.path.join("build", "signoff", "ilinkctlerx", "spec")
# the trims are 7-bit codes: 100 and 127 are past a 6-bit bus, 70 too
CODES = dict(c1rs=1, c1cs=6, c2rs=3, c2cs=5, os=60, tap=20, trime=100, trimo=70, trimx=127, lvl=50)


def git(repo, *args):
    return subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t"] + list(args),
                          check=True, capture_output=True, text=True).stdout.strip()


def make_run(tmp_path, corners=("tt",), commit=None, codes=CODES, where="lane", codes_in="lane"):
    repo = tmp_path / "clone"
    repo.mkdir()
    git(repo, "init", "-q")
    (repo / "a.txt").write_text("a\n")
    git(repo, "add", "a.txt")
    git(repo, "commit", "-q", "-m", "a")
    sha = git(repo, "rev-parse", "HEAD")
    body = open(STANDIN).read().split("corner = tt\n", 1)[1]
    for c in corners:
        d = repo / SPEC / ("lane/%s/model" % c if where == "lane" else "model/%s" % c)
        d.mkdir(parents=True)
        (d / "params.txt").write_text("# run: signoff sim signoff/ilinkctlerx.toml model --corner %s\n# corner: %s\n"
                                      "# commit: %s\ncorner = %s\n%s" % (c, c, commit or sha, c, body))
        lane = repo / SPEC / "lane" / c if codes_in == "lane" else d
        lane.mkdir(parents=True, exist_ok=True)
        (lane / "command.log").write_text("model_train_us = 7.1\n" + "".join(
            "code_%s = %d\n" % kv for kv in codes.items()) + "code_tap = 99\nsample_phase_ps = 300\n")
    return repo, sha


def run(repo, out, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(repo), ".ci/run", "--out", str(out)] + list(extra),
                          capture_output=True, text=True)


@pytest.mark.parametrize("where", ["lane", "model"])
def test_writes_the_header_and_the_file_unchanged(tmp_path, where):
    repo, sha = make_run(tmp_path, corners=("tt", "ss_hot"), where=where)
    out = tmp_path / "out"
    out.mkdir()
    r = run(repo, out, "--corners", "tt,ss_hot")
    assert r.returncode == 0, r.stderr
    for c in ("tt", "ss_hot"):
        text = (out / ("ilinkctlerx_%s.params" % c)).read_text()
        lines = text.splitlines()
        assert lines[0] == "# ilinkctlerx_rx AMI parameter file, corner %s, written by scripts/ami_params.py" % c
        src = "lane/%s/model/params.txt" % c if where == "lane" else "model/%s/params.txt" % c
        assert lines[1] == ("# run: .ci/run (the model bench's parameter file build/signoff/ilinkctlerx/spec/%s of "
                            "that run, copied unchanged below)" % src)
        assert lines[2] == "# corner: %s" % c and lines[3] == "# commit: %s (committed tree)" % sha
        # the first code line of each bus (the later code_tap = 99 is not the training's), ctle codes rs + 8 cs
        assert ("ctle1_code 49 (c1rs 1 c1cs 6), ctle2_code 43 (c2rs 3 c2cs 5), tap_code 20, os_code 60, "
                "trime_code 100, trimo_code 70 (trimx 127, lvl 50)") in lines[4]
        src_text = (repo / SPEC / src).read_text()
        assert text.endswith(src_text) and text.index(src_text) == len(text) - len(src_text)


def test_the_file_written_is_read_by_the_model(tmp_path):
    repo, sha = make_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert run(repo, out, "--corners", "tt").returncode == 0
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "ami")], check=True, capture_output=True)
    L = amicmp.load_library(LIB)
    h = np.zeros(800)
    h[40] = 0.4 / (100e-12 / 32)
    o, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    s = '(ilinkctlerx_rx (params_file "%s")(corner tt))' % (out / "ilinkctlerx_tt.params")
    rc = L.AMI_Init(h.ctypes.data_as(ctypes.c_void_p), 800, 0, 100e-12 / 32, 100e-12, s.encode(), ctypes.byref(o),
                    ctypes.byref(handle), ctypes.byref(msg))
    m = msg.value.decode()
    if rc:
        L.AMI_Close(handle)
    assert rc == 1, m
    # the header's first run and commit lines are the ones the library names
    assert "run: .ci/run (the model bench's" in m and "commit: %s (committed tree)" % sha in m


@pytest.mark.parametrize("case, word", [
    ("uncommitted", "not a committed tree"),
    ("other commit", "written at commit"),
    ("no file", "no model bench parameter file"),
    ("no code", "no code_trimo line"),
    ("bad code", "code_tap = 64 is not a 6-bit code"),
    ("bad trim code", "code_trimo = 128 is not a 7-bit code"),
    ("other corner", "expected tt"),
    ("6-bit trims", "trimx_v holds 64 values, expected 128"),
])
def test_refused(tmp_path, case, word):
    codes = dict(CODES)
    if case == "no code":
        del codes["trimo"]
    if case == "bad code":
        codes["tap"] = 64
    if case == "bad trim code":
        codes["trimo"] = 128
    repo, sha = make_run(tmp_path, commit="0" * 40 if case == "other commit" else None, codes=codes)
    if case == "uncommitted":
        (repo / "a.txt").write_text("b\n")
    if case == "no file":
        os.remove(repo / SPEC / "lane/tt/model/params.txt")
    if case == "other corner":
        p = repo / SPEC / "lane/tt/model/params.txt"
        p.write_text(p.read_text().replace("corner = tt", "corner = ss_hot"))
    if case == "6-bit trims":
        p = repo / SPEC / "lane/tt/model/params.txt"
        text = p.read_text()
        head, rest = text.split("\ntrimx_v = ", 1)
        vals, tail = rest.split("\n", 1)
        p.write_text(head + "\ntrimx_v = " + " ".join(vals.split()[32:96]) + "\n" + tail)
    out = tmp_path / "out"
    out.mkdir()
    r = run(repo, out, "--corners", "tt")
    assert r.returncode == 1 and word in r.stderr, r.stderr
    assert not list(out.iterdir())


def test_usage(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "usage" in r.stderr
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path), ".ci/run", "--corners", "typ"], capture_output=True,
                       text=True)
    assert r.returncode == 2 and "unknown corner" in r.stderr


def test_the_codes_from_the_model_benchs_own_log_where_the_run_has_no_lane(tmp_path):
    repo, sha = make_run(tmp_path, corners=("tt",), where="model", codes_in="model")
    assert not (repo / SPEC / "lane").exists()
    out = tmp_path / "out"
    out.mkdir()
    r = run(repo, out, "--corners", "tt")
    assert r.returncode == 0, r.stderr
    lines = (out / "ilinkctlerx_tt.params").read_text().splitlines()
    assert "(the logic's training on the model, build/signoff/ilinkctlerx/spec/model/tt/command.log)" in lines[4]
    assert "trime_code 100, trimo_code 70 (trimx 127, lvl 50)" in lines[4]
    # with neither a lane log nor the model bench's log beside its parameter file: refused
    tmp2 = tmp_path / "c"
    tmp2.mkdir()
    repo3, _ = make_run(tmp2, corners=("tt",), where="model", codes_in="model")
    os.remove(repo3 / SPEC / "model/tt/command.log")
    out3 = tmp2 / "out"
    out3.mkdir()
    r = run(repo3, out3, "--corners", "tt")
    assert r.returncode == 1 and "no command.log" in r.stderr
