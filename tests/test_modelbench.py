"""Tests of the model bench's reading of rx_train and its rx_stateye command (py/ilink/modelbench.py)."""

import pytest

from ilink import modelbench as mb

# the trims are 7-bit codes (0..127, mid 64): 94 and 100 are past a 6-bit code
CODES = {"c1rs": 2, "c1cs": 7, "c2rs": 3, "c2cs": 5, "os": 65, "tap": 2, "trime": 94, "trimo": 63, "trimx": 100,
         "lvl": 53}


def figs(status="done", **over):
    f = {"status": status, "train_us": "6.4960", "train_limit_us": "40.0000", "fail_phase": "lms"}
    f.update({"code_%s" % k: str(v) for k, v in CODES.items()})
    f.update({k: v for k, v in over.items()})
    return f


def test_number():
    assert mb.number({"x": "1.5e-3"}, "x", "t") == pytest.approx(1.5e-3)
    assert mb.number({"x": "-2"}, "x", "t") == -2.0
    for bad in ({}, {"x": "abc"}, {"x": "nan"}, {"x": "1.0.0"}, {"x": ""}, {"x": "inf"}):
        with pytest.raises(mb.BenchError):
            mb.number(bad, "x", "t")


def test_training_done_gives_its_time():
    tr = mb.training(figs())
    assert tr["done"] and tr["train_us"] == pytest.approx(6.496) and tr["fail_at_us"] is None
    lines = mb.training_lines(tr)
    assert lines[0] == "train_us = 6.4960" and "train_done = 1" in lines
    assert "code_c1cs = 7" in lines and "code_lvl = 53" in lines


def test_failed_training_prints_no_train_us():
    tr = mb.training(figs("fail", train_us="12.5000"))
    assert not tr["done"] and tr["train_us"] is None
    assert tr["fail_at_us"] == pytest.approx(12.5) and tr["limit_us"] == pytest.approx(40.0)
    lines = mb.training_lines(tr)
    assert not any(ln.startswith("train_us =") for ln in lines)        # neither the time-out nor the fail instant
    assert "train_done = 0" in lines and "train_fail_at_us = 12.5000" in lines and "train_limit_us = 40.0000" in lines


def test_training_inputs_checked():
    for bad in (figs(status=None), figs(status="maybe"), figs(train_us="x"), figs(train_limit_us="0"),
                {k: v for k, v in figs().items() if k != "train_limit_us"},
                {k: v for k, v in figs().items() if k != "code_trimo"}):
        with pytest.raises(mb.BenchError):
            mb.training(bad)


@pytest.mark.parametrize("bus,good,bad", [("c1rs", 7, 8), ("c2cs", 0, -1), ("os", 127, 128), ("tap", 63, 64),
                                          ("lvl", 63, 64), ("trime", 127, 128), ("trimo", 64, -1),
                                          ("trimx", 100, 128)])
def test_code_range(bus, good, bad):
    assert mb.training(figs(**{"code_" + bus: str(good)}))["codes"][bus] == good
    with pytest.raises(mb.BenchError):
        mb.training(figs(**{"code_" + bus: str(bad)}))
    with pytest.raises(mb.BenchError):
        mb.training(figs(**{"code_" + bus: "2.5"}))


def test_stateye_args_rs_and_cs_in_order():
    a = mb.stateye_args(CODES)
    assert a[:4] == ["--c1", "58", "--c2", "43"]                       # rs + 8 cs: 2 + 56, 3 + 40 (not 23, 29)
    d = dict(zip(a[::2], a[1::2]))
    assert d == {"--c1": "58", "--c2": "43", "--tap": "2", "--lvl": "53", "--os": "65", "--trime": "94",
                 "--trimo": "63", "--trimx": "100"}
    with pytest.raises(mb.BenchError):
        mb.stateye_args({k: v for k, v in CODES.items() if k != "tap"})


# ---- the chain's excess delay that rx_stateye counted ----------------------------------------------------------
def delay_params():
    c1 = [1e-12 + 0.01e-12 * i for i in range(64)]
    c2 = [2e-12 - 0.02e-12 * i for i in range(64)]
    return {"ctle1_delay_s": c1, "ctle2_delay_s": c2, "buf_delay_s": 0.25e-12, "sum_delay_s": 0.5e-12}


def test_chain_delay_is_the_files_sum_at_the_codes():
    # CODES: ctle1 2 + 8*7 = 58, ctle2 3 + 8*5 = 43
    want = (1e-12 + 0.58e-12) + (2e-12 - 0.86e-12) + 0.75e-12
    f = {"chain_delay_counted": "1", "chain_delay_ps": "%.3f" % (want * 1e12)}
    assert mb.chain_delay(f, CODES, delay_params()) == pytest.approx(want * 1e12, abs=1e-3)
    # the sum at the stages' codes swapped (43 into ctle1, 58 into ctle2) is another figure: refused
    swapped = (1e-12 + 0.43e-12) + (2e-12 - 1.16e-12) + 0.75e-12
    with pytest.raises(mb.BenchError, match="not the parameter file"):
        mb.chain_delay({"chain_delay_counted": "1", "chain_delay_ps": "%.3f" % (swapped * 1e12)}, CODES,
                       delay_params())


def test_chain_delay_not_counted_or_garbled_fails():
    good = {"chain_delay_counted": "1", "chain_delay_ps": "2.470"}
    for bad in ({"chain_delay_counted": "0", "chain_delay_ps": "0.000"}, {"chain_delay_ps": "2.470"},
                {"chain_delay_counted": "1"}, {"chain_delay_counted": "1", "chain_delay_ps": "nan"}):
        with pytest.raises(mb.BenchError):
            mb.chain_delay(bad, CODES, delay_params())
    p = delay_params()
    del p["sum_delay_s"]
    with pytest.raises(mb.BenchError, match="sum_delay_s"):
        mb.chain_delay(good, CODES, p)
    with pytest.raises(mb.BenchError, match="c2cs"):
        mb.chain_delay(good, {k: v for k, v in CODES.items() if k != "c2cs"}, delay_params())



# ---- the whole bench (modelbench.bench, benches/model.py's steps) on stand-in steps ----------------------------------
import os  # noqa: E402
import stat  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402

import numpy as np  # noqa: E402

from ilink import chaindelay, charac  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRAIN_OUT = ("status = done\ntrain_us = 6.3940\ntrain_limit_us = 40.0000\n" +
             "".join("code_%s = %d\n" % kv for kv in CODES.items()))
STATEYE = {"margin_1e12_ui": "0.49223", "eye_height_1e12_mv": "74.5951", "assumed_noise_v_rms": "0.001515",
           "assumed_jitter_s_rms": "3e-13", "agg_bit_phase": "0", "agg_edge_offset_ps": "54.6875",
           "eye_height_agg_edge_offset_ps": "56.25", "eye_height_margin_alignment_1e12_mv": "74.689",
           "sample_phase_ps": "346.0904", "best_phase_ps": "347.66", "eye_height_best_1e12_mv": "74.881",
           "assumed_slicer_noise_v_rms": "0.001216", "slicer_noise_counted": "1", "noise_at_slicer_v_rms": "0.002218",
           "chain_delay_counted": "1"}


def _params(path):
    vals = {k: (0.5 if n == 0 else list(np.linspace(0, 1, n or 10))) for k, n in charac.KEYS.items() if n != -1}
    vals.update(corner="tt", e_pos=10, ctle1_delay_s=list(1e-12 + 0.01e-12 * np.arange(64)),
                ctle2_delay_s=list(2e-12 - 0.02e-12 * np.arange(64)), buf_delay_s=0.25e-12, sum_delay_s=0.5e-12)
    charac.write_params(path, {"corner": "tt", "vdd": 2.5, "vddl": 1.2}, vals, [], [], 0, run_cmd="x", commit="abc")
    return charac.read_params(path)


def _stand_in(tmp_path, rc=None, stateye=None, no_params=False):
    """A model bench's folders and a stand-in for its steps: the characterisation writes a parameter file, make
    writes the two executables, rx_train and rx_stateye print their figures; rc: {step: exit code}."""
    root = tmp_path / "root"
    for d in ("model", "tb"):
        (root / d).mkdir(parents=True)
        (root / d / "Makefile").write_text("")
    rundir = tmp_path / "run"
    rundir.mkdir()
    calls = []
    figs = dict(STATEYE, **(stateye or {}))

    def exe(path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        open(path, "w").write("")
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)

    def run(step, cmd, cwd, log, env):
        calls.append((step, cmd, cwd, log))
        code = (rc or {}).get(step, 0)
        out = ""
        if step == "charac" and not no_params:
            p = _params(cmd[cmd.index("--out") + 1])
            want = chaindelay.model_delay(p, CODES["c1rs"] + 8 * CODES["c1cs"], CODES["c2rs"] + 8 * CODES["c2cs"])
            figs.setdefault("chain_delay_ps", "%.4f" % (want * 1e12))
        elif step == "make_model":
            exe(str(rundir / "model_build" / "rx_stateye"))
        elif step == "make_tb":
            exe(str(rundir / "tb_obj" / "rx_train"))
        elif step == "rx_train":
            out = TRAIN_OUT
        elif step == "rx_stateye":
            out = "".join("%s = %s\n" % kv for kv in figs.items())
        return code, out, 1.25
    return str(root), str(rundir), run, calls


def _bench(tmp_path, **kw):
    root, rundir, run, calls = _stand_in(tmp_path, **kw)
    lines = []
    mb.bench(rundir, root, "py", {"SIGNOFF_CORNER": "tt"}, run, lambda: 12.0, lines.append)
    return lines, calls, rundir


def test_bench_prints_its_figures_in_order_and_format(tmp_path):
    lines, calls, rundir = _bench(tmp_path)
    want = (["charac_s = 1.2", "charac_cpu_s = 12.0", "build_model_s = 1.2", "build_tb_s = 1.2", "train_us = 6.3940",
             "train_done = 1"] + ["code_%s = %d" % (b, CODES[b]) for b in mb.BUSES] +
            ["train_s = 1.2", "margin_1e12_ui = 0.4922", "eye_height_1e12_mv = 74.595",
             "assumed_noise_v_rms = 1.5150e-03", "assumed_jitter_s_rms = 3.0000e-13", "agg_bit_phase = 0",
             "agg_edge_offset_ps = 54.688", "eye_height_agg_edge_offset_ps = 56.250",
             "eye_height_margin_alignment_1e12_mv = 74.689", "sample_phase_ps = 346.090", "best_phase_ps = 347.660",
             "eye_height_best_1e12_mv = 74.881", "assumed_slicer_noise_v_rms = 1.2160e-03",
             "slicer_noise_counted = 1", "noise_at_slicer_v_rms = 2.2180e-03"])
    assert lines[:-2] == want
    assert lines[-2].startswith("chain_delay_ps = ") and lines[-1] == "stateye_s = 1.2"
    steps = [c[0] for c in calls]
    assert steps == ["charac", "make_model", "make_tb", "rx_train", "rx_stateye"]
    charac_cmd = calls[0][1]
    assert charac_cmd[1].endswith(os.path.join("benches", "charac.py")) and calls[0][3] is None
    assert charac_cmd[charac_cmd.index("--run-cmd") + 1] == "signoff sim signoff/ilinkctlerx.toml model --corner tt"
    train = calls[3][1]
    assert train[1] == os.path.join(rundir, "params.txt") and train[2] == str(mb.SEED) == "1"
    eye = calls[4][1]
    assert eye[eye.index("--edges") + 1] == "64" and mb.AGG_EDGES == 64          # the aggressor's 64 edges
    assert eye[1] == os.path.join(rundir, "params.txt") and eye[2:18] == mb.stateye_args(CODES)


@pytest.mark.parametrize("step", ["charac", "make_model", "make_tb", "rx_train", "rx_stateye"])
def test_bench_fails_when_a_step_exits_non_zero(tmp_path, step):
    with pytest.raises(mb.BenchError, match="fail"):
        _bench(tmp_path, rc={step: 1})


def test_bench_fails_on_a_missing_file_figure_or_check(tmp_path):
    with pytest.raises(mb.BenchError, match="no parameter file"):
        _bench(tmp_path / "a", no_params=True)
    # the chain delay not the parameter file's at the codes, not counted, or missing
    for i, over in enumerate(({"chain_delay_ps": "9.999"}, {"chain_delay_counted": "0"})):
        with pytest.raises(mb.BenchError, match="chain"):
            _bench(tmp_path / ("c%d" % i), stateye=over)
    # the slicers' own noise not counted (a parameter file without it): no eye figures stand without it
    with pytest.raises(mb.BenchError, match="slicer noise"):
        _bench(tmp_path / "s", stateye={"slicer_noise_counted": "0"})
    with pytest.raises(mb.BenchError, match="not a number"):
        _bench(tmp_path / "m", stateye={"margin_1e12_ui": "nan"})
    root, rundir, run, calls = _stand_in(tmp_path / "x")

    def no_exe(step, cmd, cwd, log, env):
        return (0, "", 0.1) if step.startswith("make") else run(step, cmd, cwd, log, env)
    with pytest.raises(mb.BenchError, match="not built"):
        mb.bench(rundir, root, "py", {"SIGNOFF_CORNER": "tt"}, no_exe, lambda: 0.0, lambda ln: None)


def test_stateye_lines_refuse_an_uncounted_slicer_noise():
    f = dict(STATEYE, chain_delay_ps="%.3f" % (1e12 * chaindelay.model_delay(delay_params(), 58, 43)))
    assert mb.stateye_lines(f, CODES, delay_params())[0] == "margin_1e12_ui = 0.4922"
    with pytest.raises(mb.BenchError, match="slicer noise"):
        mb.stateye_lines(dict(f, slicer_noise_counted="0"), CODES, delay_params())


def test_model_bench_script_exits_non_zero_on_a_failure(tmp_path):
    """benches/model.py: no SIGNOFF_DIR (exit 2); a characterisation that fails (no SIGNOFF_HEADER): exit 1."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "CHARAC_"))}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env, capture_output=True,
                       text=True)
    assert p.returncode == 2 and "SIGNOFF_DIR" in p.stderr
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env, capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 1 and "the characterisation failed" in p.stderr
    assert not os.path.exists(tmp_path / "params.txt")
