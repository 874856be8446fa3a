"""The logic bench's case files (tests/cases/logic/*.case) are complete and name a recorded parameter set.

These tests read files only (no build, no simulation): each case names itself and a parameter file that
exists beside it and says which run wrote it; every key and step is one the case runner (tb/rx_logic.cpp)
knows, with its number of arguments; at least one case is a calibration that can't succeed; every
trained case checks a link. A case that names an unknown step would stop the bench, which then prints
no figures; this finds it before the build.
"""
import pathlib
import re

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"
KEYS = {"name", "params", "seed", "cal_fail", "expect_fail", "offset", "step"}
# step name -> the numbers of arguments after it that the runner takes
STEPS = {"reg": {2}, "train": {0}, "link": {1}, "idle": {1}, "drift": {3}, "rerun": {0, 1}, "retrain": {0},
         "expect_code": {2}, "run": {1}, "link_err": {2}, "counters": {1}, "expect_sig": {2}, "expect_reg": {3},
         "zero": {2}, "slip": {0}, "at": {2, 4, 5}, "residual": {0}}
# the actions of `at WHEN ACTION ...` and their numbers of arguments
ACTIONS = {"reg": 2, "zero": 2, "slip": 0, "drift": 3}
PHASES = {"wait", "offset", "epos", "ctle", "lms", "done", "fail", "idle_hold"}
FAIL_PHASES = {"offset", "epos", "ctle", "lms"}
WHICH = {"buf", "even", "odd", "err"}


def parse(path):
    """Return (keys, offsets, steps) of a case file; raise ValueError on a line the runner would refuse."""
    keys, offsets, steps = {}, [], []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ValueError("%s:%d: no '='" % (path.name, n))
        k, v = (x.strip() for x in line.split("=", 1))
        if k not in KEYS:
            raise ValueError("%s:%d: unknown key %r" % (path.name, n, k))
        words = v.split()
        if not words:
            raise ValueError("%s:%d: empty value" % (path.name, n))
        if k == "step":
            if words[0] not in STEPS or len(words) - 1 not in STEPS[words[0]]:
                raise ValueError("%s:%d: bad step %r" % (path.name, n, v))
            if words[0] == "at":
                if not (words[1] in PHASES or words[1].isdigit()):
                    raise ValueError("%s:%d: `at` needs a word or a phase, got %r" % (path.name, n, words[1]))
                if words[2] not in ACTIONS or len(words) - 3 != ACTIONS[words[2]]:
                    raise ValueError("%s:%d: bad action %r" % (path.name, n, v))
            if words[0] == "zero" and words[1] not in {"q", "e"}:
                raise ValueError("%s:%d: zero needs q or e" % (path.name, n))
            if words[0] == "rerun" and len(words) == 2 and words[1] != "full":
                raise ValueError("%s:%d: rerun takes only `full`" % (path.name, n))
            steps.append(words)
        elif k == "offset":
            if len(words) != 3 or words[0] not in WHICH or words[2] not in {"V", "os", "trim"}:
                raise ValueError("%s:%d: bad offset %r" % (path.name, n, v))
            float(words[1])
            offsets.append(words)
        else:
            if k == "expect_fail" and words[0] not in FAIL_PHASES:
                raise ValueError("%s:%d: expect_fail needs one of %s" % (path.name, n, sorted(FAIL_PHASES)))
            keys[k] = words[0]
    for k in ("name", "params"):
        if k not in keys:
            raise ValueError("%s: no %s" % (path.name, k))
    return keys, offsets, steps


def origin(text):
    """Return (run, commit) of a recorded parameter set's header: its `# run:` command and its `# commit:`, which
    must be one commit (40 hex digits), not an uncommitted tree; raise ValueError otherwise."""
    head = [l for l in text.splitlines()[:20] if l.startswith("#")]
    runs = [l[len("# run:"):].strip() for l in head if l.startswith("# run:")]
    commits = [l[len("# commit:"):].strip() for l in head if l.startswith("# commit:")]
    if len(runs) != 1 or not runs[0].startswith("signoff sim "):
        raise ValueError("no single '# run: signoff sim ...' line in the header")
    if len(commits) != 1 or not re.fullmatch(r"[0-9a-f]{40}", commits[0]):
        raise ValueError("the header's commit is not one committed tree: %r" % (commits,))
    return runs[0], commits[0]


def case_files():
    return sorted(CASES.glob("*.case"))


def test_there_are_cases():
    assert len(case_files()) >= 5


@pytest.mark.parametrize("path", case_files(), ids=lambda p: p.name)
def test_case_is_complete(path):
    keys, _, steps = parse(path)
    params = CASES / keys["params"]
    assert params.is_file(), "%s names %s, which is missing" % (path.name, keys["params"])
    head = [l for l in params.read_text().splitlines()[:20] if l.startswith("#")]
    assert any(l.startswith("# run:") for l in head), "%s: no '# run:' line in its header" % params.name
    assert any(s[0] == "train" for s in steps)
    if keys.get("cal_fail") != "1" and "expect_fail" not in keys:
        assert any(s[0] in ("link", "link_err") for s in steps), "%s trains but checks no link" % path.name


def test_a_calibration_that_cannot_succeed():
    flagged = [p for p in case_files() if parse(p)[0].get("cal_fail") == "1"]
    assert flagged, "no case with cal_fail = 1"


def test_names_are_unique():
    names = [parse(p)[0]["name"] for p in case_files()]
    assert len(names) == len(set(names))


def test_parser_refuses_garbled_lines(tmp_path):
    good = "name = x\nparams = tt.params\nstep = train\n"
    (tmp_path / "a.case").write_text(good)
    assert parse(tmp_path / "a.case")[0]["name"] == "x"
    for bad in ("step = link\n", "step = fly 3\n", "offset = even 0.5\n", "offset = mid 0.5 V\n",
                "colour = red\n", "step train\n", "step = at soon reg 0 1\n", "step = at 200 fly 1 2\n",
                "step = at lms zero e\n", "step = zero x 1\n", "step = rerun half\n", "expect_fail = done\n",
                "step = counters\n", "step = expect_reg 9 12\n"):
        (tmp_path / "b.case").write_text(good + bad)
        with pytest.raises(ValueError):
            parse(tmp_path / "b.case")
    (tmp_path / "c.case").write_text("name = x\nstep = train\n")
    with pytest.raises(ValueError):
        parse(tmp_path / "c.case")


def test_recorded_sets_come_from_a_committed_run():
    names = {parse(p)[0]["params"] for p in case_files()}
    assert names
    for n in names:
        run, commit = origin((CASES / n).read_text())
        assert " --corner " in run, "%s: the run names no corner" % n


def test_origin_refuses_an_uncommitted_or_missing_origin():
    good = "# run: signoff sim signoff/x.toml model --corner tt\n# commit: %s\ncorner = tt\n" % ("a" * 40)
    assert origin(good) == ("signoff sim signoff/x.toml model --corner tt", "a" * 40)
    for bad in (good.replace("a" * 40, "uncommitted tree on top of " + "a" * 40),
                good.replace("a" * 40, "a" * 39), good.replace("# run: signoff sim", "# run: python"),
                good.split("\n", 1)[1], "corner = tt\n", good + "# commit: %s\n" % ("b" * 40)):
        with pytest.raises(ValueError):
            origin(bad)


def test_cal_fail_cases_check_the_rail_flags():
    """Each calibration that can't succeed reads STATUS[11:8] (the offset rails {trimx, trimo, trime, os}) after
    training with one flag set: a rail that is never flagged ends in the same time-out and fail, and only the
    flags tell it apart."""
    flagged = [p for p in case_files() if parse(p)[0].get("cal_fail") == "1"]
    assert flagged
    for p in flagged:
        steps = parse(p)[2]
        after = steps[[s[0] for s in steps].index("train") + 1:]
        reads = [s for s in after if s[0] == "expect_reg" and int(s[1], 0) == 0x08 and int(s[2], 0) & 0x0F00 == 0x0F00]
        assert reads, "%s does not read STATUS[11:8] after training" % p.name
        v = (int(reads[0][3], 0) >> 8) & 0xF
        assert v and v & (v - 1) == 0, "%s expects rail flags 0x%x, not one flag" % (p.name, v)
