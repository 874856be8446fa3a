"""scripts/bench_times.py: known walls from set file times, CPU from the bench's own line, holes fail."""
import os

import pytest
import scriptload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _mod():
    return scriptload.load("scripts/bench_times.py", "bench_times")


def _run(folder, cmd, log, t0, t1, text=""):
    os.makedirs(folder, exist_ok=True)
    for name, t, body in ((cmd, t0, "cmd\n"), (log, t1, text)):
        p = os.path.join(folder, name)
        with open(p, "w") as f:
            f.write(body)
        os.utime(p, (t, t))


def test_walls_and_cpu(tmp_path):
    m = _mod()
    spec = tmp_path / "run" / "spec"
    _run(str(spec / "lane" / "tt"), "command.log.cmd", "command.log", 1000.0, 1600.0, "cpu_s = 1200\n")
    _run(str(spec / "lane" / "ss_hot"), "command.log.cmd", "command.log", 1000.0, 1300.0, "cpu_s = 500\n")
    _run(str(spec / "ctle" / "tt"), "run.log.cmd", "run.log", 50.0, 80.0)
    rows = {r[1]: r for r in m.table([str(spec)])}
    assert rows["lane"][2] == 2 and rows["lane"][4] == pytest.approx(900.0) and rows["lane"][5] == pytest.approx(1700.0)
    assert "ss_hot 300" in rows["lane"][3] and "tt 600" in rows["lane"][3]
    assert rows["ctle"][4] == pytest.approx(30.0) and rows["ctle"][5] is None
    assert "| lane | 2 |" in m.markdown(m.table([str(spec)]))


def test_holes_fail(tmp_path):
    m = _mod()
    spec = tmp_path / "spec"
    os.makedirs(spec / "offset" / "tt_sample_1")
    with pytest.raises(ValueError):
        m.table([str(spec)])
    _run(str(spec / "offset" / "tt_sample_1"), "command.log.cmd", "command.log", 100.0, 50.0)
    with pytest.raises(ValueError):
        m.table([str(spec)])
    _run(str(spec / "offset" / "tt_sample_1"), "command.log.cmd", "command.log", 100.0, 150.0, "cpu_s = nan\n")
    with pytest.raises(ValueError):
        m.table([str(spec)])
    with pytest.raises(ValueError):
        m.table([str(tmp_path / "missing")])


def test_cpu_line_alone_is_read(tmp_path):
    """A deck's loop prints its measurements' names once an iteration (the DFE loop bench's tck): not read. The
    bench's own cpu_s is; printed twice with different values, or garbled, it fails."""
    m = _mod()
    loop = "tck = 1.100929e-08\nvx = 0.01\ntck = 1.110928e-08\nvx = -0.02\n"
    assert m.cpu_seconds(loop, "deck") is None
    assert m.cpu_seconds(loop + "cpu_s = 621\n", "deck") == pytest.approx(621.0, rel=0, abs=1e-9)
    assert m.cpu_seconds("cpu_s = 621\n" + loop + "cpu_s = 621\n", "deck") == pytest.approx(621.0, rel=0, abs=1e-9)
    for bad in ("cpu_s = 621\ncpu_s = 622\n", "cpu_s = fast\n", "cpu_s = -3\n"):
        with pytest.raises(ValueError):
            m.cpu_seconds(bad, "deck")
    spec = tmp_path / "spec"
    _run(str(spec / "dfe_loop" / "tt"), "run.log.cmd", "run.log", 10.0, 640.0, loop)
    rows = {r[1]: r for r in m.table([str(spec)])}
    assert rows["dfe_loop"][4] == pytest.approx(630.0) and rows["dfe_loop"][5] is None
