"""The channel model (channel/stripline.sp) and its tools (ilink.channel).

* The ladder's transient pulse response equals the inverse FFT of its AC S21
  times the pulse spectrum (through and far-end crosstalk), and the same
  comparison rejects twice the loss and a wrong sign.
* Known answers: a resistor divider (S21 = 0.5) and an ideal 100 ps delay
  (S21 = exp(-j w 100 ps)), written here, through the same decks.
* The loss is smooth and rises with frequency, and the bench prints the same
  figures as the module (the 5 GHz figures themselves are judged by signoff,
  not here).
* The wrdata reader fails on a missing, empty, short, long or garbled file.
"""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from ilink import channel as ch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STRIPLINE = os.path.join(ROOT, "channel", "stripline.sp")
BENCH = os.path.join(ROOT, "benches", "channel.sp")
BENCH_SH = os.path.join(ROOT, "benches", "channel.sh")

# Tolerances of transient against IFFT. Measured on channel/stripline.sp (tstep 2 ps, 0..3 ns):
# through peak error 1.0e-5, RMS 1.4e-4; far-end crosstalk peak error 1.4e-3, RMS 5.9e-4, both peak
# times equal. Each tolerance is 3 to 4 times the worse of the two.
PEAK_TOL = 0.005       # relative peak error
RMS_TOL = 0.002        # RMS difference over 0..3 ns, relative to the peak
TPEAK_TOL = 3e-12      # peak time, s (1.5 time steps)


def within(r):
    return (abs(r["peak_err"]) < PEAK_TOL and r["rms_err"] < RMS_TOL
            and abs(r["dt_peak"]) < TPEAK_TOL)


@pytest.fixture(scope="module")
def stripline_runs(tmp_path_factory):
    wd = str(tmp_path_factory.mktemp("stripline"))
    return ch.check(STRIPLINE, "stripline", wd, tstop=3e-9, tstep=2e-12)


def test_transient_matches_ifft(stripline_runs):
    ac, tr, res = stripline_runs
    thru, xt = res["thru"], res["xt"]
    assert within(thru), thru
    assert within(xt), xt
    # the through pulse is positive, after the line's delay, and lossy
    assert thru["peak_ref"] > 0
    assert 0.2e-9 < thru["t_peak_ref"] - ch.PULSE_T0 < 0.5e-9
    assert 0.2 < thru["peak_ref"] < 0.6
    # far-end crosstalk is the derivative of the pulse: with kL > kC the falling leg ai_n
    # pulls the adjacent vi_p up, so a positive lobe first (before the through peak),
    # then a negative one
    assert xt["peak_ref"] > 0
    assert xt["t_peak_ref"] < thru["t_peak_ref"]
    t, y = tr["t"], tr["xt"]
    assert np.min(y) < -0.3 * xt["peak_ref"]
    assert t[np.argmin(y)] > xt["t_peak"]


def test_comparison_rejects_wrong_loss_and_sign(stripline_runs):
    ac, tr, _ = stripline_runs
    s = ac["sdd21"]
    for wrong in (s * np.abs(s), -s):          # twice the loss in dB (same phase), wrong sign
        t, y = ch.ifft_pulse(ac["f"], wrong)
        r = ch.compare_pulses(t, y, tr["t"], tr["thru"])
        assert not within(r), r
    t, y = ch.ifft_pulse(ac["f"], -ac["fext"])
    assert not within(ch.compare_pulses(t, y, tr["t"], tr["xt"]))


def test_rms_term_alone_rejects_an_echo(stripline_runs):
    # a 1.5 % echo 1 ns after the pulse leaves the peak and its time as they are (peak error 1e-5):
    # only the RMS term (3.1e-3 measured) can reject it
    ac, tr, _ = stripline_runs
    f, s = ac["f"], ac["sdd21"]
    t, y = ch.ifft_pulse(f, s * (1 + 0.015 * np.exp(-2j * np.pi * f * 1e-9)))
    r = ch.compare_pulses(t, y, tr["t"], tr["thru"])
    assert abs(r["peak_err"]) < PEAK_TOL and abs(r["dt_peak"]) < TPEAK_TOL, r
    assert r["rms_err"] > RMS_TOL, r
    assert not within(r)


DIVIDER = """* resistor divider: 100 ohm in series with each leg, no coupling
.subckt divider vi_p vi_n vo_p vo_n ai_p ai_n ao_p ao_n
r1 vi_p vo_p 100
r2 vi_n vo_n 100
r3 ai_p ao_p 100
r4 ai_n ao_n 100
.ends divider
"""

DELAY = """* ideal matched 100 ps delay in each leg, no coupling
.subckt delay vi_p vi_n vo_p vo_n ai_p ai_n ao_p ao_n
t1 vi_p 0 vo_p 0 z0=50 td=100p
t2 vi_n 0 vo_n 0 z0=50 td=100p
t3 ai_p 0 ao_p 0 z0=50 td=100p
t4 ai_n 0 ao_n 0 z0=50 td=100p
.ends delay
"""


@pytest.mark.parametrize("name,text,gain,delay,s11", [
    ("divider", DIVIDER, 0.5, 0.0, 0.5),      # Sdd21 = 2 * 50 / (50 + 100 + 50), Zin 150 ohm
    ("delay", DELAY, 1.0, 100e-12, 0.0),
])
def test_known_answer(tmp_path, name, text, gain, delay, s11):
    sub = tmp_path / (name + ".sp")
    sub.write_text(text)
    # up to 500 GHz: the ideal trapezoid's spectrum falls only as 1/f^2
    ac, tr, res = ch.check(str(sub), name, str(tmp_path / "w"), tstop=1e-9, tstep=1e-12,
                           df=100e6, fmax=500e9)
    f = ac["f"]
    expect = gain * np.exp(-2j * np.pi * f * delay)
    assert np.max(np.abs(ac["sdd21"] - expect)) < 1e-6
    assert np.max(np.abs(ac["sdd11"] - s11)) < 1e-6
    assert np.max(np.abs(ac["fext"])) < 1e-9
    assert res["xt"] is None
    assert np.max(np.abs(tr["xt"])) < 1e-9
    # the IFFT of the exact S21 is the delayed, scaled trapezoid
    t, y = ch.ifft_pulse(f, expect)
    ideal = gain * ch.pulse_time(t - delay)
    sel = t < 1e-9
    assert np.max(np.abs(y[sel] - ideal[sel])) < 5e-3 * gain
    # the transient is too, and matches the IFFT of the simulated S21
    assert np.max(np.abs(tr["thru"] - gain * ch.pulse_time(tr["t"] - delay))) < 2e-3 * gain
    r = res["thru"]
    assert within(r), r
    assert abs(r["peak_ref"] - gain) < 2e-3 * gain


def test_loss_is_smooth_and_rising(tmp_path):
    # smooth loss: within 1 dB of a straight a*sqrt(f) + b*f least-squares fit on a
    # uniform grid, 10 MHz to 15 GHz
    lin = ch.run_ac(STRIPLINE, workdir=str(tmp_path / "lin"), sweep="lin 1500 10e6 15e9")
    il = -20 * np.log10(np.abs(lin["sdd21"]))
    a = np.c_[np.sqrt(lin["f"] / 1e9), lin["f"] / 1e9]
    coef, *_ = np.linalg.lstsq(a, il, rcond=None)
    assert np.max(np.abs(il - a @ coef)) < 1.0
    assert np.all(np.diff(il) > 0)               # loss rises monotonically


def _bench_copy(tmp_path, stripline_text):
    # the bench script and deck as written, beside a stripline at its relative path
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "channel").mkdir()
    shutil.copy(BENCH, root / "benches" / "channel.sp")
    shutil.copy(BENCH_SH, root / "benches" / "channel.sh")
    (root / "channel" / "stripline.sp").write_text(stripline_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["bash", "benches/channel.sh"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_prints_the_figures(tmp_path):
    with open(STRIPLINE) as f:
        p = _bench_copy(tmp_path, f.read())
    assert p.returncode == 0, p.stdout + p.stderr
    got = dict((m.group(1), float(m.group(2))) for m in
               re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M))
    assert sorted(got) == sorted(["loss_5g_db", "fext_5g_db", "next_5g_db", "rl_5g_db",
                                  "rl_min_db"]), p.stdout
    fig, _ = ch.figures(STRIPLINE, workdir=str(tmp_path / "fig"))
    for k in got:
        assert abs(got[k] - fig[k]) < 0.05, (k, got[k], fig[k])
    assert "error" not in p.stdout.lower()


def test_bench_fails_on_a_broken_or_missing_channel(tmp_path):
    with open(STRIPLINE) as f:
        text = f.read()
    # a subcircuit that ngspice can't read: the bench must exit non-zero, printing no figure
    p = _bench_copy(tmp_path / "garbled", text.replace(".ends", "", 1))
    assert p.returncode != 0 and "loss_5g_db =" not in p.stdout, p.stdout + p.stderr
    # the stripline removed
    root = tmp_path / "missing"
    p = _bench_copy(root, text)
    assert p.returncode == 0
    os.remove(root / "root" / "channel" / "stripline.sp")
    env = dict(os.environ, SIGNOFF_DIR=str(root / "run2"))
    p = subprocess.run(["bash", "benches/channel.sh"], cwd=root / "root", env=env,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0 and "=" not in p.stdout, p.stdout + p.stderr


def _write(path, text):
    path.write_text(text)
    return str(path)


def test_wrdata_reader_fails_loudly(tmp_path):
    cols = ["time", "thru", "xt"]
    good = "time thru xt\n0 1 2\n1e-12 1.5 2.5\n"
    a = ch.read_wrdata(_write(tmp_path / "good.dat", good), cols)
    assert a.shape == (2, 3) and a[1, 1] == 1.5
    with pytest.raises(FileNotFoundError):
        ch.read_wrdata(str(tmp_path / "missing.dat"), cols)
    bad = {
        "empty": "",
        "header only": "time thru xt\n",
        "wrong header": "time thru\n0 1\n1 2\n",
        "short line": good + "2e-12 1.0\n",
        "long line": good + "2e-12 1.0 2.0 3.0\n",
        "garbled": good + "2e-12 1.0 2.0x\n",
        "not finite": good + "2e-12 nan 2.0\n",
        "scale back": good + "0.5e-12 1.0 2.0\n",
        "no header": "0 1 2\n1e-12 1.5 2.5\n",
    }
    for name, text in bad.items():
        with pytest.raises(ch.WrdataError):
            ch.read_wrdata(_write(tmp_path / "bad.dat", text), cols)


def test_missing_output_raises(tmp_path):
    # a deck that writes no wrdata file: the run must fail, not return stale data
    sub = tmp_path / "divider.sp"
    sub.write_text(DIVIDER)
    deck = ch.ac_deck(str(sub), "divider").replace("wrdata ac.dat", "echo no data")
    wd, _ = ch.run_ngspice(deck, str(tmp_path / "w"), "ac")
    with pytest.raises(FileNotFoundError):
        ch.read_wrdata(os.path.join(wd, "ac.dat"), ch.AC_COLUMNS)
    with pytest.raises(ch.SimulationError):
        ch.run_ngspice("* broken\nr1 a\n.end\n", str(tmp_path / "b"), "broken")
