"""scripts/budget.py: counts from a made-up netlist, a known sum, a missing figure or instance fails."""
import os

import pytest
import scriptload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _mod():
    return scriptload.load("scripts/budget.py", "budget")


B = _mod()

PARENTS = """* a made-up slice
.subckt rx_slice in out vcc vddl vss
xa in m vcc vss blk_a
xp1 m n vcc vddl vss pair
xp2 n out vcc vddl vss pair g=2
.ends rx_slice
.subckt pair i o vcc vddl vss params: g=1
xb1 i x vcc vddl vss blk_b
xb2 x
+ o vcc vddl vss blk_b
.ends pair
"""

# blk_a: 2.0 mA from vcc, no vddl pin; blk_b: 500 uA from vcc and 0.25 mA from vddl, four of them
ROWS = [
    ("a", "blk_a", ["xa"], 1, [("bench_a", "i_ma", 1)], B.NOPIN, "made up"),
    ("pair", "blk_b", ["xp*.*"], 2, [("bench_b", "ib_ua", 1e-3)], [("bench_b", "ibl_ma", 1)], "made up"),
]


def _tree(tmp_path, parents=PARENTS, logs=None, corners=("tt",)):
    (tmp_path / "parents").mkdir()
    (tmp_path / "parents" / "top.sp").write_text(parents)
    (tmp_path / "blocks").mkdir()
    for c in ("blk_a", "blk_b"):
        (tmp_path / "blocks" / (c + ".sp")).write_text("* %s\n" % c)
    logs = logs if logs is not None else {"bench_a": "i_ma = 2.0\n", "bench_b": "x = 1\nib_ua = 500\nibl_ma = 0.25\n"}
    for bench, text in logs.items():
        for c in corners:
            d = tmp_path / "run" / bench / c
            d.mkdir(parents=True)
            (d / "run.log").write_text(text + ("" if "unfinished" in text else B.DONE + "\n"))
            (d / "run.sp").write_text(".param vdd=2.5\n.param vddl=1.2\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    return tmp_path


def _table(root, rows=ROWS, corners=("tt",)):
    flat = B.read_parents(str(root / "parents"), str(root / "blocks"))
    counts = B.assign(rows, flat)
    figs, volts = B.read_run(str(root / "run"), rows, corners)
    return counts, B.compute(rows, counts, figs, volts, corners), volts


def test_counts_from_the_netlist_and_a_known_sum(tmp_path):
    counts, table, volts = _table(_tree(tmp_path))
    assert counts["a"][0] == 1 and counts["pair"][0] == 2
    assert counts["pair"][1] == "rx_slice: xp1, xp2 (2 blk_b each)"
    lines = {l[0]: l for l in table["tt"]}
    # each pair (two blk_b) is one bench figure: 0.5 mA vcc, 0.25 mA vddl; two pairs
    assert lines["pair"][2] == pytest.approx(0.5, abs=1e-9) and lines["pair"][4] == pytest.approx(1.0, abs=1e-9)
    assert lines["pair"][5] == pytest.approx(0.5, abs=1e-9)
    assert sum(l[4] for l in table["tt"]) == pytest.approx(3.0, abs=1e-9)
    assert sum(l[5] for l in table["tt"]) == pytest.approx(0.5, abs=1e-9)
    # (2.5 V x 3.0 mA + 1.2 V x 0.5 mA) / 10 Gb/s = 0.81 pJ/bit
    assert sum(l[6] for l in table["tt"]) == pytest.approx(0.81, abs=1e-6)
    assert lines["a"][6] == pytest.approx(0.5, abs=1e-6)
    assert volts["tt"] == (2.5, 1.2)


def test_render_states_the_difference_with_the_lane(tmp_path):
    root = _tree(tmp_path)
    counts, table, volts = _table(root)
    text = "\n".join(B.render(ROWS, counts, table, volts, "cmd", "abc1234", B.parse_lane("tt=2.5/0.6"), "lane run",
                              corners=("tt",)))
    assert "| sum of the blocks | | | | 3.00 | 0.50 | 0.81 | 100 % |" in text
    assert "| tt | 3.00 | 2.50 | +0.50 (+20.0 %) | 0.50 | 0.60 | -0.10 (-16.7 %) |" in text
    assert "| a | 1 | 2.000 | no pin | 2.00 | no pin |" in text
    assert "rtl/rx_digital" in text and "abc1234" in text


@pytest.mark.parametrize("text", ["i_ma = failed\n", "", "i_ma = nan\n", "i_ma = 2.0e\n", "other_ma = 2.0\n"])
def test_a_missing_figure_fails(tmp_path, text):
    root = _tree(tmp_path, logs={"bench_a": text, "bench_b": "ib_ua = 500\nibl_ma = 0.25\n"})
    with pytest.raises(B.BudgetError, match="bench_a did not print i_ma at tt"):
        _table(root)


def test_an_unfinished_log_fails(tmp_path):
    root = _tree(tmp_path, logs={"bench_a": "i_ma = 2.0\nunfinished\n", "bench_b": "ib_ua = 500\nibl_ma = 0.25\n"})
    with pytest.raises(B.BudgetError, match="bench_a at tt .*unfinished"):
        _table(root)


def test_a_missing_log_fails(tmp_path):
    root = _tree(tmp_path, logs={"bench_a": "i_ma = 2.0\n"})
    with pytest.raises(B.BudgetError, match="no finished log: bench_b at tt"):
        _table(root)


def test_a_missing_corner_fails(tmp_path):
    root = _tree(tmp_path)
    with pytest.raises(B.BudgetError, match="bench_a at ss_hot"):
        _table(root, corners=("tt", "ss_hot"))


def test_an_instance_in_no_row_or_in_two_fails(tmp_path):
    root = _tree(tmp_path)
    with pytest.raises(B.BudgetError, match=r"in no row: xp1.xb1 \(blk_b\), xp1.xb2"):
        _table(root, rows=[ROWS[0], ("pair", "blk_b", ["xp2.*"], 2, ROWS[1][4], ROWS[1][5], "")])
    with pytest.raises(B.BudgetError, match="in two rows"):
        _table(root, rows=ROWS + [("again", "blk_b", ["xp2.xb1"], 1, ROWS[1][4], B.NOPIN, "")])
    with pytest.raises(B.BudgetError, match="not a whole number of units"):
        _table(root, rows=[ROWS[0], ("pair", "blk_b", ["xp*.*"], 3, ROWS[1][4], ROWS[1][5], "")])


def test_a_leaf_without_its_block_file_fails(tmp_path):
    root = _tree(tmp_path)
    os.remove(str(root / "blocks" / "blk_b.sp"))
    with pytest.raises(B.BudgetError, match="no blocks/ file: blk_b"):
        _table(root)


def test_the_project_rows_cover_the_slice():
    flat = B.read_parents(os.path.join(ROOT, "parents"), os.path.join(ROOT, "blocks"))
    counts = B.assign(B.ROWS, flat)
    assert sum(n for n, _ in counts.values()) > 0
    assert counts["clkbuf (5 GHz)"][0] == 2 and counts["clkbuf (clkgen: 2.5, 2.5, 1.25 GHz)"][0] == 3
    assert counts["epre_dummy"][0] == 1 and counts["lvl_dac"][0] == 1
    assert counts["cml_latch (low current: second stage, error path)"][0] == 22
    assert counts["cml_demux2 (first stage, full speed)"][0] == 2
    assert counts["cml2cmos (data)"][0] == 9 and counts["cmos_demux4"][0] == 9
