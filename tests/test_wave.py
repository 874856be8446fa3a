import numpy as np
import pytest

from ilink.wave import read_wrdata, sample


def write(path, text):
    path.write_text(text)
    return path


def test_known_file(tmp_path):
    t = np.array([0.0, 1e-12, 3e-12, 4e-12])
    a = np.array([0.0, 1.0, 2.0, 3.0])
    b = np.array([5.0, -5.0, 0.5, 1e-3])
    lines = ["%.6e %.6e %.6e %.6e" % (ti, ai, ti, bi) for ti, ai, bi in zip(t, a, b)]
    p = write(tmp_path / "w.txt", "\n".join(lines) + "\n")
    w = read_wrdata(p, ["a", "b"])
    # times in seconds: np.allclose's default atol of 1e-8 s would pass any time; the file holds 7 digits
    assert np.allclose(w["t"], t, rtol=0, atol=1e-18)
    assert np.allclose(w["a"], a, rtol=1e-6, atol=0) and np.allclose(w["b"], b, rtol=1e-6, atol=0)
    assert sample(w["t"], w["a"], 2e-12) == pytest.approx(1.5, rel=0, abs=1e-12)
    assert np.allclose(sample(w["t"], w["b"], [0.0, 0.5e-12, 4e-12]), [5.0, 0.0, 1e-3], rtol=1e-9, atol=1e-12)


def test_single_scale_and_header(tmp_path):
    p = write(tmp_path / "w.txt", "time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    w = read_wrdata(p, ["a", "b"], single_scale=True, header=True)
    assert list(w["b"]) == [2.0, 4.0]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(write(tmp_path / "e.txt", "\n\n"), ["a"])


def test_wrong_column_count(tmp_path):
    p = write(tmp_path / "c.txt", "0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(p, ["a", "b"])
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(write(tmp_path / "d.txt", "0 1 0 2\n"), ["a"])


def test_not_a_number(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(write(tmp_path / "n.txt", "0 1\n1e-12 x\n"), ["a"])
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(write(tmp_path / "f.txt", "0 1\n1e-12 nan\n"), ["a"])


def test_time_not_monotonic(tmp_path):
    with pytest.raises(ValueError, match="increase"):
        read_wrdata(write(tmp_path / "m.txt", "0 1\n2e-12 1\n1e-12 1\n"), ["a"])
    with pytest.raises(ValueError, match="increase"):
        read_wrdata(write(tmp_path / "r.txt", "0 1\n1e-12 1\n1e-12 2\n"), ["a"])


def test_time_columns_differ(tmp_path):
    with pytest.raises(ValueError, match="differs"):
        read_wrdata(write(tmp_path / "x.txt", "0 1 0 2\n1e-12 1 2e-12 2\n"), ["a", "b"])


def test_bad_names(tmp_path):
    p = write(tmp_path / "w.txt", "0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(p, [])
    with pytest.raises(ValueError):
        read_wrdata(p, ["t"])


def test_sample_errors():
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1], 1.5)
    with pytest.raises(ValueError):
        sample([0, 0], [0, 1], 0)
