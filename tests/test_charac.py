"""Tests of the characterisation's arithmetic and parameter file (py/ilink/charac.py)."""

import os

import numpy as np
import pytest

from ilink import charac


def test_noise_known_answer():
    f = np.linspace(1e6, 20e9, 2001)
    # white 10 nV/rtHz at the output, gain 2 (power 4): input-referred 5 nV/rtHz over ~20 GHz
    v = charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, 4.0))
    assert v == pytest.approx(5e-9 * np.sqrt(20e9 - 1e6), rel=1e-9)
    v2 = charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, 1.0))
    assert v2 / v == pytest.approx(2.0)


def test_noise_garbled_fails():
    f = np.linspace(1e6, 2e9, 10)
    with pytest.raises(ValueError):
        charac.integrate_noise(f[::-1], np.ones(10), np.ones(10))
    with pytest.raises(ValueError):
        charac.integrate_noise(f, np.ones(9), np.ones(10))
    with pytest.raises(ValueError):
        charac.integrate_noise(f, np.ones(10), np.zeros(10))
    bad = np.ones(10)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        charac.integrate_noise(f, bad, np.ones(10))


def test_zero_crossing():
    x = np.linspace(-0.3, 0.3, 7)
    for th in (-0.123, 0.0171, 0.25):
        y = 0.6 * (x - th) - 0.3 * (x - th) ** 3
        assert charac.zero_crossing(x, y) == pytest.approx(th, abs=1e-6)
    # a sign flip of y does not change the root; an inverted one shifted is found too
    assert charac.zero_crossing(x, -(x - 0.05)) == pytest.approx(0.05, abs=1e-9)
    with pytest.raises(ValueError):
        charac.zero_crossing(x, x + 1.0)           # no crossing
    with pytest.raises(ValueError):
        charac.zero_crossing(x, np.sin(20 * x))    # several crossings
    with pytest.raises(ValueError):
        charac.zero_crossing(x[::-1], x)


def test_pulse_from_slots():
    t = np.linspace(0, 10e-9, 20001)

    def resp(t0):
        x = t - t0
        return np.where(x > 0, x / 50e-12 * np.exp(-x / 50e-12), 0.0)
    # +0.8 at 1 ns and -0.8 at 5 ns, plus an even term (square) that the pair must cancel, plus an offset
    v = 0.8 * resp(1e-9) - 0.8 * resp(5e-9) + 0.1 * (resp(1e-9) ** 2 + resp(5e-9) ** 2) + 0.3
    p = charac.pulse_from_slots(t, v, 1e-9, 5e-9, 0.8, 5e-12, 2e-9)
    x = np.arange(p.size) * 5e-12
    ref = np.where(x > 0, x / 50e-12 * np.exp(-x / 50e-12), 0.0)
    assert np.max(np.abs(p - ref)) < 1e-3
    p2 = charac.pulse_from_slots(t, v, 1e-9, 5e-9, 0.4, 5e-12, 2e-9)
    assert np.max(p2) / np.max(p) == pytest.approx(2.0)
    # swapped slots give the negative
    p3 = charac.pulse_from_slots(t, v, 5e-9, 1e-9, 0.8, 5e-12, 2e-9)
    assert np.allclose(p3, -p, atol=1e-9)
    with pytest.raises(ValueError):
        charac.pulse_from_slots(t, v, 1e-9, 9.5e-9, 0.8, 5e-12, 2e-9)   # slot beyond the data


def test_settle_time():
    t = np.linspace(0, 1e-9, 100001)
    tau = 10e-12
    v = np.where(t > 0.1e-9, 1 - np.exp(-(t - 0.1e-9) / tau), 0.0)
    dt, step = charac.settle_time(t, v, 0.1e-9, 0.8e-9, 0.9e-9, 0.1)
    # seconds: the tolerance set in seconds (pytest.approx's default abs is 1e-12, a whole picosecond)
    assert dt == pytest.approx(tau * np.log(10), rel=0, abs=0.03e-12)
    assert step == pytest.approx(1.0, rel=1e-6)
    dt2, _ = charac.settle_time(t, -2 * v, 0.1e-9, 0.8e-9, 0.9e-9, 0.1)
    assert dt2 == pytest.approx(dt, rel=0, abs=0.03e-12)
    # within 20 % instead of 10 %: tau ln 5, 7 ps sooner
    assert charac.settle_time(t, v, 0.1e-9, 0.8e-9, 0.9e-9, 0.2)[0] == pytest.approx(tau * np.log(5), rel=0,
                                                                                      abs=0.03e-12)
    with pytest.raises(ValueError):
        charac.settle_time(t, np.zeros_like(t), 0.1e-9, 0.8e-9, 0.9e-9, 0.1)


def test_decisions_clock_to_q():
    t = np.linspace(0, 1e-9, 20001)
    edges = [0.2e-9, 0.4e-9]
    d = np.where(t < 0.3e-9, 0.01, -0.01)
    # q flips 17 ps after each edge toward the sign of d
    q = np.where(t < 0.217e-9, -0.3, np.where(t < 0.417e-9, 0.3, -0.3))
    ck = np.sin(2 * np.pi * 5e9 * (t - 0.2e-9))
    out = charac.decisions(t, ck, d, q, edges, 200e-12, 0.3)
    assert out[0][1] == pytest.approx(17e-12, abs=0.2e-12)
    assert out[1][1] == pytest.approx(17e-12, abs=0.2e-12)
    assert out[0][2] == pytest.approx(1.0) and out[1][2] == pytest.approx(1.0)
    # a wrong decision: q the other way
    out = charac.decisions(t, ck, -d, q, edges, 200e-12, 0.3)
    assert np.isnan(out[0][1]) and out[0][2] < 0


def test_decisions_take_the_last_crossing_and_time_no_decision_without_one():
    t = np.linspace(0, 1e-9, 20001)
    edges = [0.2e-9, 0.4e-9]
    d = np.where(t < 0.3e-9, 0.01, -0.01)
    ck = np.sin(2 * np.pi * 5e9 * (t - 0.2e-9))
    # after the first edge q crosses into d's sign at 10 ps, back at 15 ps, and for good at 25 ps: clock-to-q 25 ps
    q = np.where(t < 0.210e-9, -0.3, np.where(t < 0.215e-9, 0.3, np.where(t < 0.225e-9, -0.3,
                                                                          np.where(t < 0.4e-9, 0.3, 0.3))))
    out = charac.decisions(t, ck, d, q, edges, 200e-12, 0.3)
    assert out[0][1] == pytest.approx(25e-12, rel=0, abs=0.1e-12)
    # after the second edge q stays at +0.3 while d is negative: wrong (nan)
    assert np.isnan(out[1][1])
    # q already on d's side at the edge and never crossing: no clock-to-q (None), not a 0 ps one
    out = charac.decisions(t, ck, np.full(t.size, 0.01), np.full(t.size, 0.3), edges, 200e-12, 0.3)
    assert out[0][1] is None and out[0][2] == pytest.approx(1.0)


def _vals(n=10):
    v = {k: (0.5 if n_ == 0 else list(np.linspace(0, 1, n_ or n))) for k, n_ in charac.KEYS.items() if n_ != -1}
    v["corner"] = "tt"
    v["e_pos"] = 10
    return v


ENV = {"corner": "tt", "vdd": 2.5, "vddl": 1.2}


def test_params_round_trip(tmp_path):
    p = str(tmp_path / "p.txt")
    charac.write_params(p, ENV, _vals(), ["a note"], [("ac", 1.0)], 2.0, run_cmd="x", commit="abc")
    txt = open(p).read()
    assert txt.startswith("# run: x\n# corner: tt\n# commit: abc\n# generated by benches/charac.py\n")
    r = charac.read_params(p)
    assert r["corner"] == "tt" and r["e_pos"] == 10
    assert r["os_v"].size == 128 and r["ctle1_k"].size == 64
    # the three 7-bit trims' lists 128 codes each, the 6-bit level's and tap's 64
    assert [r[k].size for k in ("trim_v", "trimo_v", "trimx_v", "lvl_v", "tap_v")] == [128, 128, 128, 64, 64]
    assert r["ui_s"] == pytest.approx(0.5)


def test_params_errors(tmp_path):
    p = str(tmp_path / "p.txt")
    v = _vals()
    del v["tap_v"]
    with pytest.raises(ValueError):
        charac.write_params(p, ENV, v, [], [], 0, run_cmd="x", commit="abc")
    v = _vals()
    v["bogus"] = 1
    with pytest.raises(ValueError):
        charac.write_params(p, ENV, v, [], [], 0, run_cmd="x", commit="abc")
    charac.write_params(p, ENV, _vals(), [], [], 0, run_cmd="x", commit="abc")
    good = open(p).read()
    for bad in (good.replace("os_v = 0.000000e+00", "os_v = 0.000000e+00 1"),   # wrong length
                good.replace("sum_k = 5.000000e-01", "sum_k = abc"),          # not a number
                good.replace("sum_k = 5.000000e-01", "sum_k = 1 2"),          # a list for a number
                good + "extra_key = 1\n",                                     # unknown key
                "\n".join(ln for ln in good.splitlines() if not ln.startswith("lvl_v"))):   # missing key
        open(p, "w").write(bad)
        with pytest.raises(ValueError):
            charac.read_params(p)


def test_params_own_trims_required_on_reading(tmp_path):
    p = str(tmp_path / "p.txt")
    v = _vals()
    v["trim_v"] = list(np.linspace(-0.06, 0.06, 128))
    v["trimo_v"] = list(np.linspace(-0.07, 0.07, 128))
    v["trimx_v"] = list(np.linspace(-0.12, 0.12, 128))
    charac.write_params(p, ENV, v, [], [], 0, run_cmd="x", commit="abc")
    txt = open(p).read()
    r = charac.read_params(p)
    assert np.allclose(r["trimx_v"], v["trimx_v"], atol=1e-9) and np.allclose(r["trimo_v"], v["trimo_v"], atol=1e-9)
    assert not np.allclose(r["trimx_v"], r["trim_v"], atol=1e-3)
    # a trim list of the 6-bit DACs' 64 codes (or one more than 128) fails, each list by name; the level's stays 64
    for k in ("trim_v", "trimo_v", "trimx_v"):
        for n in (64, 129):
            line = [ln for ln in txt.splitlines() if ln.startswith(k + " = ")][0]
            short = k + " = " + " ".join(["1.000000e-03"] * n)
            open(p, "w").write(txt.replace(line, short))
            with pytest.raises(ValueError, match="%s has %d values, expected 128" % (k, n)):
                charac.read_params(p)
    line = [ln for ln in txt.splitlines() if ln.startswith("lvl_v = ")][0]
    open(p, "w").write(txt.replace(line, "lvl_v = " + " ".join(["1.000000e-03"] * 128)))
    with pytest.raises(ValueError, match="lvl_v has 128 values, expected 64"):
        charac.read_params(p)
    # a file without the odd or the error slicer's own list fails: the even slicer's does not stand for it
    for k in ("trimo_v", "trimx_v"):
        open(p, "w").write("\n".join(ln for ln in txt.splitlines() if not ln.startswith(k)))
        with pytest.raises(ValueError, match=k):
            charac.read_params(p)
    del v["trimo_v"]
    with pytest.raises(ValueError):                   # the characterisation writes every key
        charac.write_params(p, ENV, v, [], [], 0, run_cmd="x", commit="abc")


def test_h1_from_runs():
    h1 = np.array([0.0, 0.1, 0.2, 0.3])
    m = 0.01
    da = np.array([1, 1, -1, 1])
    db = np.array([-1, -1, -1, -1])
    va = m - h1 * da
    vb = m - h1 * db
    assert np.allclose(charac.h1_from_runs(va, da, vb, db), h1)
    assert np.allclose(charac.h1_from_runs(vb, db, va, da), h1)
    # a sign error in h1 (a previous 1 raising the output) comes out negative
    assert np.allclose(charac.h1_from_runs(m + h1 * da, da, m + h1 * db, db), -h1)
    with pytest.raises(ValueError):
        charac.h1_from_runs(va, da * 0.5, vb, db)


def test_pulse_single_slot():
    t = np.linspace(0, 10e-9, 20001)
    x = t - 1e-9
    v = 0.2 + 0.8 * np.where(x > 0, x / 50e-12 * np.exp(-x / 50e-12), 0.0)
    p = charac.pulse_from_slots(t, v, 1e-9, None, 0.8, 5e-12, 2e-9)
    xs = np.arange(p.size) * 5e-12
    assert np.max(np.abs(p - np.where(xs > 0, xs / 50e-12 * np.exp(-xs / 50e-12), 0.0))) < 1e-3


def test_e_pos_from_header(tmp_path):
    p = tmp_path / "deser.sp"
    p.write_text("* deser\n*   e_k is the error slicer's decision at the even instant of bit 8k+6 of the word\n.subckt x\n")
    assert charac.e_pos(str(p))[0] == 6
    p.write_text("* deser\n*   e_k ... bit 8k+4 of the word\n")
    assert charac.e_pos(str(p))[0] == 4
    # no default: a header that does not say, a file that is not there, or two bits named, all fail
    p.write_text("* deser\n* no word on it\n")
    with pytest.raises(ValueError):
        charac.e_pos(str(p))
    with pytest.raises(ValueError):
        charac.e_pos(str(tmp_path / "nothing.sp"))
    p.write_text("* bit 8k+6 here and bit 8k+4 there\n")
    with pytest.raises(ValueError):
        charac.e_pos(str(p))
    p.write_text("* deser\nx1 a b c bit 8k+6\n")          # not in the header (a comment line)
    with pytest.raises(ValueError):
        charac.e_pos(str(p))


def test_settle_circuit():
    lines = ["* t", "vcc vcc 0 {vdd}", "iref vcc iref 100u", "vck_p ck_pe 0 pulse({vdd-0.3} {vdd} 2.9e-10 20p 20p 80p 200p)",
             "vdp sip cmi pwl(0 0.25 1n 0.25 2n -0.1)", "vc_tap0 s_tap0 0 pwl(0 0 1e-9 0 1.05e-9 {vddl})",
             "r1 a b 1k", "vx x 0 dc 0 ac 0.5"]
    out = charac.settle_circuit(lines, {"vcc": "{vdd}", "iref": "100u"}, 1e-9)
    assert out[1] == "vcc vcc 0 pwl(0 0 1.0000e-09 {vdd})"
    assert out[2] == "iref vcc iref pwl(0 0 1.0000e-09 100u)"
    assert out[3] == "vck_p ck_pe 0 dc {vdd-0.3}"          # a pulse's first value, not its second
    assert out[4] == "vdp sip cmi dc 0.25"                   # a pwl's value at its first point, not its time
    assert out[5] == "vc_tap0 s_tap0 0 dc 0"
    assert out[6:] == lines[6:]
    with pytest.raises(ValueError):
        charac.settle_circuit(lines, {"vddl": "{vddl}"}, 1e-9)           # a supply that is not there
    with pytest.raises(ValueError):
        charac.settle_circuit(lines + [".control"], {"vcc": "{vdd}"}, 1e-9)


def test_nodeset_from_ic():
    text = ("* Intermediate Transient Solution\n* Circuit: x\n.ic v(a) = 1\n.ic v(xdfe.xsle.q_p) = 2.49978\n"
            ".ic v(b) = -0.0123\n")
    out = charac.nodeset_from_ic(text)
    assert out == [".nodeset v(a)=1", ".nodeset v(xdfe.xsle.q_p)=2.49978", ".nodeset v(b)=-0.0123"]
    assert charac.nodeset_from_ic(text, skip=("B",)) == out[:2]
    for bad in ("", "* only a comment\n", ".ic v(a) = 1\n.ic v(a) = 2\n", ".ic v(a) = x\n",
                ".ic v(a) = nan\n", ".ic a = 1\n", ".ic v(a) = 1\n.nodeset v(b)=2\n"):
        with pytest.raises(ValueError):
            charac.nodeset_from_ic(bad)


def test_thermal_nodes():
    text = ("* x\n.ic v(xbias.xq1.s1) = 7.7e-09\n.ic v(xbias.xq1.t) = 1.09\n.ic v(xbias.xr1.dt) = 0\n"
            ".ic v(xbias.nc1) = 1.44\n.ic v(xc1.t) = 0.5\n.ic v(t) = 2\n.ic v(xdfe.xsle.q_p) = 2.5\n")
    th = charac.thermal_nodes(text)
    # an HBT's t (its s1 beside it) and a resistor's dt; a node t without s1 beside it, or at the top, is kept
    assert th == {"xbias.xq1.t", "xbias.xr1.dt"}
    out = charac.nodeset_from_ic(text, skip=th)
    assert out == [".nodeset v(xbias.xq1.s1)=7.7e-09", ".nodeset v(xbias.nc1)=1.44", ".nodeset v(xc1.t)=0.5",
                   ".nodeset v(t)=2", ".nodeset v(xdfe.xsle.q_p)=2.5"]
    assert charac.thermal_nodes("") == set()


def test_slicer_schedule_shift():
    import importlib.util
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("charac_bench", os.path.join(root, "benches", "charac.py"))
    cb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cb)
    for part in ("sens", "loop"):
        p0, s0, l0, t0 = cb.slicer_schedule(part)
        p1, s1, l1, t1 = cb.slicer_schedule(part, cb.CK0 + 15e-9)
        assert abs(t1 - t0 - 15e-9) < 1e-18
        assert all(abs(a[0] - b[0] - 15e-9) < 1e-18 and a[1] == b[1] for a, b in zip(s1, s0))
        assert all(abs(a - b - 15e-9) < 1e-18 for a, b in zip(l1, l0))
        assert [v for _, v in p1] == [v for _, v in p0]
    cb.STARTS.clear()
    assert cb.slicer_ck0("slicer_sens") == cb.CK0_OP
    cb.STARTS["slicer_sens"] = "ic"
    assert cb.slicer_ck0("slicer_sens") == cb.CK0
    cb.STARTS["slicer_sens"] = "uic"
    assert abs(cb.slicer_ck0("slicer_sens") - cb.CK0 - cb.T_UIC_WAIT) < 1e-18
    cb.STARTS.clear()


def test_end_collapse_only():
    from ilink import charac_ng as ng
    end = ['doAnalyses: TRAN:  Timestep too small; time = 1.6e-08, timestep = 3.125e-24: trouble with node "x"',
           "tran simulation(s) aborted"]
    assert ng.end_collapse_only(end, 16e-9)
    assert not ng.end_collapse_only(end, 15e-9)                 # collapsed before the end: a failure
    assert not ng.end_collapse_only(end, None)
    assert not ng.end_collapse_only(end[1:], 16e-9)             # aborted without the end's collapse
    assert not ng.end_collapse_only(end + ["Error: no convergence"], 16e-9)
    early = ['doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-22: trouble', end[1]]
    assert not ng.end_collapse_only(early, 16e-9)


def _sweep(cur, n=None):
    n = len(cur) if n is None else n
    c = np.arange(n, dtype=float)
    return np.column_stack((c, cur, c))


def test_dac_sweep_known_answer_and_sign():
    lsb = 25e-6
    cur = -lsb * np.arange(64) * (1 + 0.002 * np.arange(64))        # the sink's current reads negative
    out = charac.dac_sweep(_sweep(cur), 64, -1, monotonic_lsb=0.1)
    assert np.allclose(out, -cur)
    assert out[63] == pytest.approx(63 * lsb * 1.126)
    # the wrong sign: the current falls from code 0 to 63, so the monotonic check refuses it
    with pytest.raises(ValueError):
        charac.dac_sweep(_sweep(cur), 64, 1, monotonic_lsb=0.1)
    # without the check it is just the table times the sign
    assert np.allclose(charac.dac_sweep(_sweep(cur), 64, 1), cur)


def test_dac_sweep_garbled_fails():
    cur = 25e-6 * np.arange(64)
    good = _sweep(cur)
    with pytest.raises(ValueError):
        charac.dac_sweep(good[:63], 64, 1)                              # a code missing
    swapped = good.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    with pytest.raises(ValueError):
        charac.dac_sweep(swapped, 64, 1)                                # codes out of order
    bad = good.copy()
    bad[10, 1] = np.nan
    with pytest.raises(ValueError):
        charac.dac_sweep(bad, 64, 1)
    with pytest.raises(ValueError):
        charac.dac_sweep(good[:, :2], 64, 1)                            # a column missing
    dip = good.copy()
    dip[20, 1] -= 1.5 * 25e-6                                           # a fall of 0.5 LSB from code 19 to 20
    with pytest.raises(ValueError):
        charac.dac_sweep(dip, 64, 1, monotonic_lsb=0.1)
    with pytest.raises(ValueError):
        charac.dac_sweep(good, 64, 0.5)


def test_scale_by_current():
    cur = 25e-6 * np.arange(64) * (1 - 0.003 * np.arange(64))
    h = charac.scale_by_current(0.15, cur, 32)
    assert h[32] == pytest.approx(0.15)
    assert h[0] == 0.0
    assert h[63] / h[32] == pytest.approx(cur[63] / cur[32])
    assert charac.scale_by_current(0.30, cur, 32)[10] == pytest.approx(2 * h[10])     # a factor of 2
    assert charac.scale_by_current(-0.15, cur, 32)[40] == pytest.approx(-h[40])       # a sign
    with pytest.raises(ValueError):
        charac.scale_by_current(0.15, cur, 0)          # no current at code 0: nothing to scale by
    with pytest.raises(ValueError):
        charac.scale_by_current(0.15, cur, 64)
    bad = cur.copy()
    bad[3] = np.inf
    with pytest.raises(ValueError):
        charac.scale_by_current(0.15, bad, 32)


def _bench():
    """benches/charac.py as a module (it is a script, not a package member)."""
    import importlib.util
    import os
    spec = importlib.util.spec_from_file_location(
        "charac_bench", os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                                     "charac.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_parallel_runs_and_raises():
    bench = _bench()
    from ilink import charac_ng as ng
    ng.set_jobs(2)
    try:
        assert bench.parallel([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]

        def boom():
            raise ng.RunError("x")
        with pytest.raises(ng.RunError):
            bench.parallel([lambda: 1, boom])
    finally:
        ng.set_jobs(1)
    with pytest.raises(ValueError):
        ng.set_jobs(0)


def test_write_params_timings(tmp_path):
    p = str(tmp_path / "p.txt")
    charac.write_params(p, ENV, _vals(), [], [("ac", 10.0, 9.5), ("noise", 3.0)], 20.0, run_cmd="x",
                        commit="abc", cpu_s=12.5, jobs=2)
    txt = open(p).read()
    assert "20 s in all (12 CPU s), 2 ngspice runs at once (wall, CPU s: ac 10 s 10, noise 3 s)" in txt
    charac.read_params(p)


def test_slots_priority():
    import threading
    import time
    from ilink import charac_ng as ng
    sl = ng._Slots(1)
    sl.acquire(0)
    order = []

    def waiter(p, tag):
        sl.acquire(p)
        order.append(tag)
        sl.release()
    th = []
    for p, tag in ((5, "late"), (1, "first"), (3, "mid")):
        x = threading.Thread(target=waiter, args=(p, tag))
        x.start()
        th.append(x)
        time.sleep(0.05)
    sl.release()
    for x in th:
        x.join()
    assert order == ["first", "mid", "late"]


def test_ic_from_wrnodev():
    text = "* Intermediate Transient Solution\n.ic v(a) = 1\n.ic v(xdfe.xsle.q_p) = 2.49978\n"
    assert charac.nodeset_from_ic(text, kind="ic") == [".ic v(a)=1", ".ic v(xdfe.xsle.q_p)=2.49978"]
    with pytest.raises(ValueError):
        charac.nodeset_from_ic(text, kind="tran")
    with pytest.raises(ValueError):
        charac.nodeset_from_ic(".ic v(a) = 1\n.ic v(a) = 2\n", kind="ic")


def test_op_failed_pattern():
    bench = _bench()
    seen = ("static: ngspice reported: Error: Transient op failed, timestep too small; Error: The operating point "
            "could not be simulated successfully.")
    assert bench.OP_FAILED.search(seen)
    assert not bench.OP_FAILED.search("static: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 1e-8")


# the measurements' arithmetic (py/ilink/charac.py), each with a known answer ---------------------------------

def test_h1_from_holds_known_answer_and_sign():
    m, h1 = 0.012, 0.05
    # v = m - h1 d: the +1 holds lower the output, the -1 hold raises it
    assert charac.h1_from_holds(m - h1, m + h1, m - h1) == pytest.approx(h1)
    assert charac.h1_from_holds(m + h1, m - h1, m + h1) == pytest.approx(-h1)         # a sign slip shows
    assert charac.h1_from_holds(m - 2 * h1, m + 2 * h1, m - 2 * h1) == pytest.approx(2 * h1)
    # a slow drift over the three holds cancels (the two +1 holds averaged)
    assert charac.h1_from_holds(m - h1 - 1e-3, m + h1, m - h1 + 1e-3) == pytest.approx(h1)
    with pytest.raises(ValueError):
        charac.h1_from_holds(m - h1, float("nan"), m - h1)


def _slicer_rows(order=1):
    tau, t0 = 3e-12, 12e-12
    rows = []
    for amp, ds in ((0.03, (0.020, 0.022)), (0.01, (0.008, 0.0085)), (0.003, (0.0028, 0.0031)),
                    (0.001, (0.0009, 0.0011))):
        for d in ds[::order]:
            rows.append((amp, d, t0 + tau * np.log(1.0 / d), True))
    return rows


def test_slicer_figures_worst_clock_to_q_and_tau():
    for order in (1, -1):
        sens, ckq, tau, amp, bound = charac.slicer_figures(_slicer_rows(order))
        assert amp == 0.001 and bound
        assert sens == pytest.approx(0.0009)                                   # the least |d| of that amplitude
        # the WORST clock-to-q, not the best (0.6 ps less): a tolerance in seconds, not approx's default 1 ps
        assert ckq == pytest.approx(12e-12 + 3e-12 * np.log(1 / 0.0009), rel=0, abs=1e-16)
        assert tau == pytest.approx(3e-12, rel=0, abs=1e-16)
    # the smallest amplitude fails one decision: the sensitivity is the next one up, not a bound
    rows = _slicer_rows()
    rows[-1] = (rows[-1][0], rows[-1][1], float("nan"), False)
    sens, ckq, tau, amp, bound = charac.slicer_figures(rows)
    assert amp == 0.003 and not bound and sens == pytest.approx(0.0028)
    bad = [(a, d, c, False if a == 0.03 else ok) for a, d, c, ok in _slicer_rows()]
    with pytest.raises(ValueError):
        charac.slicer_figures(bad)                                              # the largest input wrong
    # exactly flat clock-to-q rows, and flat rows with 1e-18 s of noise: a least-squares slope of such rows is the last
    # bits of floating point (1.05e-27 s on one machine), under the physical floor (half of 1 / (2 pi fT)): refused
    flat = [(a, d, 20e-12, ok) for a, d, c, ok in _slicer_rows()]
    with pytest.raises(ValueError, match="floor"):
        charac.slicer_figures(flat)
    rng = np.random.default_rng(7)
    for sign in (1, -1):
        noisy = [(a, d, 20e-12 + sign * 1e-18 * rng.standard_normal(), ok) for a, d, c, ok in _slicer_rows()]
        with pytest.raises(ValueError, match="floor"):
            charac.slicer_figures(noisy)
    # a real slope just above the floor passes, just below it fails (the floor is 0.265 ps)
    assert charac.TAU_FLOOR_S == pytest.approx(0.5 / (2 * np.pi * 300e9), abs=1e-16)
    for tau, good in ((0.3e-12, True), (0.2e-12, False)):
        rows = [(a, d, 12e-12 + tau * np.log(1.0 / d), ok) for a, d, c, ok in _slicer_rows()]
        if good:
            assert charac.slicer_figures(rows)[2] == pytest.approx(tau, abs=1e-16)
        else:
            with pytest.raises(ValueError, match="floor"):
                charac.slicer_figures(rows)
    # an input at a decision under the floor (10 uV) decides nothing
    tiny = [(a, (2e-6 if a == 0.001 else d), c, ok) for a, d, c, ok in _slicer_rows()]
    with pytest.raises(ValueError, match="floor"):
        charac.slicer_figures(tiny)
    with pytest.raises(ValueError):
        charac.slicer_figures([])


def test_pulse_decayed():
    x = np.arange(1280) * 5e-12
    v = x / 50e-12 * np.exp(-x / 50e-12)
    pk, tail = charac.pulse_decayed(v)
    assert pk == pytest.approx(np.exp(-1), rel=1e-3) and tail < 1e-6
    slow = x / 2e-9 * np.exp(-x / 2e-9)                 # still at 28 % of its peak at the end
    with pytest.raises(ValueError):
        charac.pulse_decayed(slow)
    with pytest.raises(ValueError):
        charac.pulse_decayed(v[:10])
    with pytest.raises(ValueError):
        charac.pulse_decayed(np.zeros(100))


def test_worst_noise_is_the_largest():
    assert charac.worst_noise({"min": 1.1e-3, "mid": 1.3e-3, "max": 1.5e-3}) == (1.5e-3, "max")
    assert charac.worst_noise({"min": 1.5e-3, "mid": 1.3e-3, "max": 1.1e-3}) == (1.5e-3, "min")
    with pytest.raises(ValueError):
        charac.worst_noise({})
    with pytest.raises(ValueError):
        charac.worst_noise({"min": 1e-3, "mid": float("nan")})


def test_threshold_and_offset_keeps_the_mid_code():
    # a 7-bit trim: 128 codes, mid code 64
    codes = np.arange(128)
    thr = 2.65e-3 + 1.1e-3 * (codes - 64)
    shift, off = charac.threshold_and_offset(thr, 1.25, 64)
    assert shift[64] == 0.0 and shift[127] == pytest.approx(1.1e-3 * 63, rel=0, abs=1e-15)
    assert shift[0] == pytest.approx(-1.1e-3 * 64, rel=0, abs=1e-15)
    assert off == pytest.approx(-2.65e-3 / 1.25, rel=0, abs=1e-15)       # kept, at the summer input, the model's sign
    assert charac.threshold_and_offset(thr, 2.5, 64)[1] == pytest.approx(off / 2, rel=0, abs=1e-15)
    assert charac.threshold_and_offset(-thr, 1.25, 64)[1] == pytest.approx(-off, rel=0, abs=1e-15)
    # the model's even slicer: y + sum_k off - shift > 0 decides at y = thr (the measured threshold itself)
    assert np.allclose(shift - 1.25 * off, thr, rtol=0, atol=1e-15)
    # the 6-bit mid code 32 on the same list is another offset (35.2 mV lower): the mid code is the list's own
    s32, o32 = charac.threshold_and_offset(thr, 1.25, 32)
    assert s32[32] == 0.0 and o32 == pytest.approx(-(2.65e-3 - 1.1e-3 * 32) / 1.25, rel=0, abs=1e-15)
    # the 6-bit level: 64 codes, mid code 32
    lvl = 4e-3 + 6e-3 * (np.arange(64) - 32)
    ls, lo = charac.threshold_and_offset(lvl, 1.25, 32)
    assert ls[32] == 0.0 and ls[0] == pytest.approx(-6e-3 * 32, rel=0, abs=1e-15)
    assert lo == pytest.approx(-4e-3 / 1.25, rel=0, abs=1e-15)
    with pytest.raises(ValueError):
        charac.threshold_and_offset(lvl, 1.25, 64)                      # the level's list holds no code 64
    with pytest.raises(TypeError):
        charac.threshold_and_offset(thr, 1.25)                          # no default mid code
    with pytest.raises(ValueError):
        charac.threshold_and_offset(thr, 0.0, 64)
    with pytest.raises(ValueError):
        charac.threshold_and_offset(thr[:60], 1.25, 64)
    bad = thr.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        charac.threshold_and_offset(bad, 1.25, 64)


def test_through_known_answer_order_and_inputs():
    cur = 1e-5 * np.arange(64) * (1 + 0.004 * np.arange(64))
    y_all = 0.3 * cur / cur[-1] - 0.02 * (cur / cur[-1]) ** 2 + 1e-3
    run = [1, 32, 63]
    out = charac.through(cur[run], y_all[run], cur)
    assert np.allclose(out, y_all, atol=1e-12)                          # a quadratic through three codes
    assert np.allclose(charac.through(cur[run[::-1]], y_all[run[::-1]], cur), y_all, atol=1e-12)
    assert np.allclose(charac.through(cur[run], 2 * y_all[run], cur), 2 * y_all, atol=1e-12)
    lin = charac.through(cur[[1, 63]], y_all[[1, 63]], cur)             # two codes: a straight line
    assert lin[1] == pytest.approx(y_all[1]) and lin[63] == pytest.approx(y_all[63])
    with pytest.raises(ValueError):
        charac.through(cur[[1]], y_all[[1]], cur)
    with pytest.raises(ValueError):
        charac.through(cur[run], y_all[run][:2], cur)
    with pytest.raises(ValueError):
        charac.through(cur[[5, 5, 63]], y_all[[5, 5, 63]], cur)         # run points that do not spread
    with pytest.raises(ValueError):
        charac.through(cur[run], np.array([1.0, np.nan, 2.0]), cur)


def test_pulse_deck_drives_the_lane_transmitter_amplitude(tmp_path):
    from ilink import pwl
    bench = _bench()
    assert bench.TX_AMP == pytest.approx(2 * pwl.TX_LEG_EMF)            # differential EMF, both legs
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    text, _ = bench.deck_pulse(env)
    legs = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0] in ("vtx_vic_p", "vtx_vic_n"):
            vals = [float(x) for x in ln[ln.index("pwl(") + 4:ln.rindex(")")].split()[1::2]]
            legs[f[0]] = vals
    # each leg swings by the lane transmitter's leg EMF, in opposite directions
    assert max(legs["vtx_vic_p"]) == pytest.approx(pwl.TX_LEG_EMF)
    assert min(legs["vtx_vic_n"]) == pytest.approx(-pwl.TX_LEG_EMF)


def test_ic_free_selects_the_tap_dacs_nodes():
    bench = _bench()
    nodes = {"xdfe.xtape.pf", "xdfe.xtape.xcpf.1", "xdfe.xtape.gno", "xdfe.xtapo.pf", "xdfe.xtapo.xcpf.1",
             "xdfe.xtapo.gno", "xdfe.xsle.pf", "xdfe.xtape.pfx", "xdfe.xtape.gn", "xdfe.xtre.gno", "pf", "gno",
             "xdfe.xtape.xcpf.2", "xdfe.itape"}
    assert bench.ic_free(nodes) == {"xdfe.xtape.pf", "xdfe.xtape.xcpf.1", "xdfe.xtape.gno", "xdfe.xtapo.pf",
                                    "xdfe.xtapo.xcpf.1", "xdfe.xtapo.gno"}
    assert bench.ic_free(set()) == set()


def test_run_stops_at_a_failed_operating_point(tmp_path, monkeypatch):
    """A stand-in ngspice that prints a failed operating point, then keeps running: the run is stopped there and
    fails with the line (OP_FAILED matches it); one that ends well passes."""
    import os
    import stat
    import time
    from ilink import charac_ng as ng
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text("#!/bin/sh\nif grep -q BAD \"$2\"; then\n  echo 'Error: The operating point could not be simulated "
                    "successfully.'\n  sleep 30\nfi\necho DONE\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ["PATH"])
    t0 = time.time()
    with pytest.raises(ng.RunError) as exc:
        ng.run(str(tmp_path), "bad", "* BAD\n.end\n")
    assert time.time() - t0 < 10
    assert _bench().OP_FAILED.search(str(exc.value))
    txt, _ = ng.run(str(tmp_path), "good", "* fine\n.end\n")
    assert "DONE" in txt


def test_the_deck_from_the_nodeset_stops_at_a_nan_of_newton_and_no_other_run_does(tmp_path, monkeypatch):
    """A stand-in ngspice that prints the HBT model's NaN message, then keeps running: with the nodeset deck's extra
    stop (NEWTON_NAN) the run is stopped there and fails with a line OP_FAILED matches (its other start follows); any
    other run, which retries its iterates, is not stopped by the message and ends well."""
    import os
    import stat
    import time
    from ilink import charac_ng as ng
    bench = _bench()
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'The temperature limiting function received NaN.'\necho 'Please check your power "
                    "dissipation and improve your heat sink Rth!'\nif grep -q LONG \"$2\"; then sleep 3; fi\n"
                    "echo DONE\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ["PATH"])
    t0 = time.time()
    with pytest.raises(ng.RunError) as exc:
        ng.run(str(tmp_path), "ns", "* LONG\n.end\n", stop_also=bench.NEWTON_NAN)
    assert time.time() - t0 < 2.5
    assert "the run stopped there" in str(exc.value) and bench.OP_FAILED.search(str(exc.value))
    txt, _ = ng.run(str(tmp_path), "other", "* LONG\n.end\n")
    assert "DONE" in txt and "received NaN" in txt
    # the failed operating point still stops a run that has the extra pattern
    assert ng.stop_at(bench.NEWTON_NAN).search("Error: The operating point could not be simulated successfully.")
    assert not ng.STOP.search("The temperature limiting function received NaN.")


def test_noise_deck_has_no_latch_and_the_slicers_input_stages(tmp_path):
    """The noise deck's circuit (preamps): both summers, their tap DACs, the feedback inputs held at +1 through a
    slicer's output resistance, two input stages on each summer's outputs, and no slicer, latch or dfe; the noise
    taken at the even summer's own outputs. The whole-dfe circuit (noload) keeps xdfe; any other circuit fails."""
    bench = _bench()
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    text, outs = bench.deck_noise(env)
    inst = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0].lower() in "xrcv" and not ln.startswith("*"):
            inst[f[0].lower()] = f
    subckts = [f[-1] for k, f in inst.items() if k.startswith("x")]
    for bad in ("slicer", "cml_latch", "cml_latch_r", "dfe", "cml_demux2"):
        assert bad not in subckts
    assert subckts.count("dfe_sum") == 2 and subckts.count("tap_dac") == 2
    pre = [f for f in inst.values() if f[-1] == "epre_dummy"]
    assert sorted((f[1], f[2]) for f in pre) == [("se_p", "se_n")] * 2 + [("so_p", "so_n")] * 2
    # the even summer's feedback comes from fbe, the odd's from fbo; each held at +1: p from vcc, n from vcc - 0.29 V
    assert inst["xsume"][3:5] == ["fbe_p", "fbe_n"] and inst["xsumo"][3:5] == ["fbo_p", "fbo_n"]
    assert inst["vfblo"][3] == "{vdd-0.29}"
    for s in ("fbe", "fbo"):
        assert inst["r%s_p" % s][1:] == ["vcc", "%s_p" % s, "320"]
        assert inst["r%s_n" % s][1:] == ["fblo", "%s_n" % s, "320"]
    assert "noise v(se_p,se_n) vdp" in text and "xdfe" not in text
    assert "let hs = (v(se_p)-v(se_n))/(v(bo_p)-v(bo_n))" in text
    assert outs == ["noise_min", "noise_mid", "noise_max", "nsum_min", "nsum_mid", "nsum_max"]
    old, _ = bench.deck_noise(env, dfe="noload")
    assert "noise v(xdfe.se_p,xdfe.se_n) vdp" in old and "epre_dummy" not in old
    with pytest.raises(ValueError):
        bench.deck_noise(env, dfe="sums")


def test_signed_run_refuses_the_development_settings():
    """Under SIGNOFF_DIR (a signed run) CHARAC_RUN_CMD, CHARAC_JOBS, --only, --start ic and a --run-cmd other than the
    model bench's own are refused, each by name; without it nothing is."""
    from ilink import charac as ch
    signed = {"SIGNOFF_DIR": "run"}
    assert ch.signed_run_refusals(signed) == []
    assert ch.signed_run_refusals(dict(signed, CHARAC_RUN_CMD="")) == ["CHARAC_RUN_CMD"]
    assert ch.signed_run_refusals(signed, only="ac") == ["--only"]
    assert ch.signed_run_refusals(signed, start="ic") == ["--start"]
    assert ch.signed_run_refusals({"CHARAC_RUN_CMD": "x"}, only="ac", start="ic") == []
    assert ch.signed_run_refusals(dict(signed, CHARAC_JOBS="8")) == ["CHARAC_JOBS"]
    signed_tt = dict(signed, SIGNOFF_CORNER="tt")
    assert ch.signed_run_refusals(signed_tt, run_cmd="signoff sim signoff/ilinkctlerx.toml model --corner tt") == []
    assert ch.signed_run_refusals(signed_tt, run_cmd="made up") == ["--run-cmd"]
    assert ch.signed_run_refusals(signed_tt, run_cmd="signoff sim signoff/ilinkctlerx.toml model --corner ss_hot") \
        == ["--run-cmd"]
    assert ch.signed_run_refusals({"CHARAC_JOBS": "8"}, run_cmd="made up") == []
    assert ch.signed_run_refusals(signed_tt, dev_dir="d") == ["--dev-dir"]
    assert ch.signed_run_refusals({}, only="ac", dev_dir="d") == []


def test_environment_takes_a_development_folder_outside_a_signed_run(tmp_path, monkeypatch):
    """Without SIGNOFF_DIR the characterisation's run folder is --dev-dir (so --only can run); with neither it fails."""
    from ilink import charac as ch
    hdr, net = tmp_path / "h.spice", tmp_path / "n.spice"
    hdr.write_text("*"), net.write_text("*")
    for k, v in (("SIGNOFF_HEADER", hdr), ("SIGNOFF_NETLIST", net), ("PDK_ROOT", tmp_path), ("SIGNOFF_CORNER", "tt"),
                 ("SIGNOFF_VDD", "2.5"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(k, str(v))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    env = ch.environment(str(tmp_path / "dev"))
    assert env["dir"] == str(tmp_path / "dev") and os.path.isdir(env["dir"])
    with pytest.raises(SystemExit):
        ch.environment()


def test_floors_refuse_rounding_level_figures():
    """Each fit or ratio that decides a figure is refused below its physical floor, in both orders of sign, where a
    test by sign (> 0) would pass a value at the last bits of floating point."""
    f = np.linspace(1e6, 20e9, 201)
    with pytest.raises(ValueError, match="floor"):
        charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, 1e-20))       # a gain of 1e-10
    assert charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, 1e-4)) > 0  # a gain of 0.01: the floor
    t = np.linspace(0, 1e-9, 10001)
    for sign in (1, -1):
        tiny = sign * 1e-15 * (t > 0.1e-9)
        with pytest.raises(ValueError, match="floor"):
            charac.settle_time(t, tiny, 0.1e-9, 0.8e-9, 0.9e-9, 0.1)
        small = sign * 2e-3 * (t > 0.1e-9)                       # 2 mV passes the 1 mV floor, not a 30 mV one
        assert charac.settle_time(t, small, 0.05e-9, 0.8e-9, 0.9e-9, 0.1)[1] == pytest.approx(sign * 2e-3, abs=1e-9)
        with pytest.raises(ValueError, match="floor"):
            charac.settle_time(t, small, 0.05e-9, 0.8e-9, 0.9e-9, 0.1, min_step=0.03)
    cur = 1e-15 * np.arange(64)
    with pytest.raises(ValueError, match="floor"):
        charac.scale_by_current(0.15, cur, 32)
    k = np.arange(64, dtype=float)
    with pytest.raises(ValueError):
        charac.dac_sweep(np.column_stack([k, 1e-15 * k, k]), 64, 1, monotonic_lsb=0.1)
    x = np.arange(1280) * 5e-12
    with pytest.raises(ValueError, match="floor"):
        charac.pulse_decayed(1e-18 * x / 50e-12 * np.exp(-x / 50e-12))
    with pytest.raises(ValueError, match="floor"):
        charac.worst_noise({"min": 1.1e-3, "mid": 1e-20})
    thr = 2.65e-3 + 1.1e-3 * (k - 32)
    for sk in (1e-20, -1.25):
        with pytest.raises(ValueError, match="floor"):
            charac.threshold_and_offset(thr, sk, 32)
    with pytest.raises(ValueError):
        charac.own_noise(f, np.full(f.size, 1e-8), np.full(f.size, 1e-9), np.full(f.size, 1e-20))


def test_pulse_deck_starts_its_first_pulse_early_and_ends_on_a_whole_ns(tmp_path):
    bench = _bench()
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    text, _ = bench.deck_pulse(env)
    t_end = float([ln for ln in text.splitlines() if ln.startswith("tran 1p ")][0].split()[2])
    t0 = bench.PULSE_SLOTS[0][2]
    # the first edge after t = 0 (the deck is at DC before it), the baseline read before the pulse inside the run
    assert 50e-12 < t0 <= 0.1e-9 and t0 - 50e-12 > 0
    assert abs(bench.PULSE_SLOTS[1][2] - t0 - bench.SLOT) < 1e-18
    # the run covers the aggressor's pulse list and ends on a whole ns (15 ns)
    assert t_end >= bench.PULSE_SLOTS[-1][2] + bench.PULSE_LEN + 0.2e-9
    assert abs(t_end - 15e-9) < 1e-15


def test_slicer_figures_refuse_an_untimed_decision_they_would_use():
    rows = _slicer_rows()
    # the largest amplitude's first decision untimed (q already right at its edge): not among the figures' rows
    first = [(rows[0][0], rows[0][1], None, True)] + rows[1:]
    sens, ckq, tau, amp, bound = charac.slicer_figures(first)
    assert amp == 0.001 and ckq == pytest.approx(12e-12 + 3e-12 * np.log(1 / 0.0009), rel=0, abs=1e-16)
    # untimed at the sensitivity's amplitude: refused, no 0 ps stands for its clock-to-q
    for i in (6, 7):
        bad = list(rows)
        bad[i] = (bad[i][0], bad[i][1], None, True)
        with pytest.raises(ValueError, match="no clock-to-q"):
            charac.slicer_figures(bad)
    # untimed among the tau fit's rows: left out of the fit (tau 3 ps from the timed rows), never counted as 0 ps,
    # which would give the fit another slope
    one = list(rows)
    one[3] = (one[3][0], one[3][1], None, True)
    assert charac.slicer_figures(one)[2] == pytest.approx(3e-12, rel=0, abs=1e-16)
    as_zero = list(rows)
    as_zero[3] = (as_zero[3][0], as_zero[3][1], 0.0, True)
    assert abs(charac.slicer_figures(as_zero)[2] - 3e-12) > 0.5e-12
    # both decisions of an amplitude of the fit untimed: nothing timed there, refused
    both = list(rows)
    for i in (2, 3):
        both[i] = (both[i][0], both[i][1], None, True)
    with pytest.raises(ValueError, match="no timed decision"):
        charac.slicer_figures(both)
    # 0.001 failing (the ss_hot run at 432aaac): the fit's amplitudes are 0.03 .. 0.003 and the run's first decision,
    # untimed, is among them: the fit takes the timed rows alone, the sensitivity is 0.003's worst decision
    last_bad = first[:-2] + [(0.001, 0.0009, 12e-12 + 3e-12 * np.log(1 / 0.0009), True),
                             (0.001, 0.0011, float("nan"), False)]
    sens, ckq, tau, amp, bound = charac.slicer_figures(last_bad)
    assert amp == 0.003 and not bound
    assert tau == pytest.approx(3e-12, rel=0, abs=1e-16)
    assert ckq == pytest.approx(12e-12 + 3e-12 * np.log(1 / 0.0028), rel=0, abs=1e-16)


def test_floors_at_their_bounds():
    """Each physical floor just above (passes) and just below (fails), so a floor moved by a factor of 2 either way, or
    by a decade, is seen."""
    f = np.linspace(1e6, 20e9, 201)
    g = charac.GAIN_FLOOR
    assert g == pytest.approx(0.01, rel=0, abs=1e-15)
    charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, (1.05 * g) ** 2))
    with pytest.raises(ValueError, match="floor"):
        charac.integrate_noise(f, np.full(f.size, 10e-9), np.full(f.size, (0.95 * g) ** 2))
    k = np.arange(64, dtype=float)
    thr = 2.65e-3 + 1.1e-3 * (k - 32)
    charac.threshold_and_offset(thr, 1.05 * g, 32)
    with pytest.raises(ValueError, match="floor"):
        charac.threshold_and_offset(thr, 0.95 * g, 32)
    # the step of a settling: 1 mV (STEP_FLOOR_V)
    assert charac.STEP_FLOOR_V == pytest.approx(1e-3, rel=0, abs=1e-15)
    t = np.linspace(0, 1e-9, 10001)
    for sign in (1, -1):
        charac.settle_time(t, sign * 1.05e-3 * (t > 0.1e-9), 0.05e-9, 0.8e-9, 0.9e-9, 0.1)
        with pytest.raises(ValueError, match="floor"):
            charac.settle_time(t, sign * 0.95e-3 * (t > 0.1e-9), 0.05e-9, 0.8e-9, 0.9e-9, 0.1)
    # the scale's ratio: the current at the code at least 10 % of the largest
    cur = 1e-5 * k
    scale = cur.copy()
    scale[32] = 0.105 * cur[-1]
    assert charac.scale_by_current(0.1, scale, 32)[63] == pytest.approx(0.1 / 0.105, rel=1e-12, abs=0)
    scale[32] = 0.095 * cur[-1]
    with pytest.raises(ValueError, match="too small"):
        charac.scale_by_current(0.1, scale, 32)
    # the DACs' current: 0.1 uA (CURRENT_FLOOR_A) at the largest
    c = 1e-7
    charac.scale_by_current(0.1, 1.05 * c * k / 63, 32)
    with pytest.raises(ValueError, match="floor"):
        charac.scale_by_current(0.1, 0.95 * c * k / 63, 32)
    charac.dac_sweep(np.column_stack([k, 1.05 * c * k, k]), 64, 1, monotonic_lsb=0.1)
    with pytest.raises(ValueError):
        charac.dac_sweep(np.column_stack([k, 0.95 * c * k, k]), 64, 1, monotonic_lsb=0.1)
    # the pulse: a peak of 1e-3 V/V at least, a tail of at most 2 % of it
    x = np.arange(1280) * 5e-12
    shape = x / 50e-12 * np.exp(-x / 50e-12) / np.exp(-1)                  # peak 1
    for pk, ok in ((1.05e-3, True), (0.95e-3, False)):
        if ok:
            charac.pulse_decayed(pk * shape)
        else:
            with pytest.raises(ValueError, match="floor"):
                charac.pulse_decayed(pk * shape)
    tailed = shape + 0.019 * (x > 2e-9)
    assert charac.pulse_decayed(tailed)[1] == pytest.approx(0.019, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="decayed"):
        charac.pulse_decayed(shape + 0.021 * (x > 2e-9))
    # the noise: 10 uV rms at least
    charac.worst_noise({"min": 1.05e-5, "max": 2e-3})
    with pytest.raises(ValueError, match="floor"):
        charac.worst_noise({"min": 0.95e-5, "max": 2e-3})
    # a decision's input: 10 uV at least
    rows = [(a, (1.05e-5 if a == 0.001 and d == 0.0009 else d), c, ok) for a, d, c, ok in _slicer_rows()]
    rows = [(a, d, 12e-12 + 3e-12 * np.log(1.0 / d), ok) for a, d, c, ok in rows]
    charac.slicer_figures(rows)
    rows = [(a, (0.95e-5 if a == 0.001 and d == 1.05e-5 else d), c, ok) for a, d, c, ok in rows]
    with pytest.raises(ValueError, match="floor"):
        charac.slicer_figures(rows)
    # a threshold's mean step: 10 uV a code (THR_STEP_FLOOR_V)
    for step, ok in ((1.05e-5, True), (0.95e-5, False)):
        a = np.column_stack([k, step * k, np.zeros(64), 2 * step * k, k])
        if ok:
            charac.servo_thresholds(a, 64, 0.3, 1.0)
        else:
            with pytest.raises(ValueError, match="does not rise"):
                charac.servo_thresholds(a, 64, 0.3, 1.0)


def test_slicer_figures_fit_stops_at_the_sensitivity():
    # the 3 mV amplitude fails one decision; both 1 mV decisions "pass" below it with no clock-to-q (q already on the
    # side of a residual offset): the sensitivity is 10 mV and the slope comes from 30 and 10 mV, not from 1 mV
    rows = _slicer_rows()
    rows[5] = (0.003, rows[5][1], float("nan"), False)
    rows[6] = (0.001, 0.0013, None, True)
    rows[7] = (0.001, 0.00016, None, True)
    sens, ckq, tau, amp, bound = charac.slicer_figures(rows)
    assert amp == 0.01 and not bound and sens == pytest.approx(0.008)
    assert tau == pytest.approx(3e-12, rel=0, abs=1e-16)
    # in the other order of each amplitude's decisions too
    rev = []
    for a in (0.03, 0.01, 0.003, 0.001):
        rev += [r for r in rows if r[0] == a][::-1]
    assert charac.slicer_figures(rev)[3] == 0.01
    # with the 3 mV amplitude passing, the same untimed 1 mV rows at the sensitivity's amplitude still fail
    rows2 = _slicer_rows()
    rows2[6] = (0.001, 0.0013, None, True)
    rows2[7] = (0.001, 0.00016, None, True)
    with pytest.raises(ValueError, match="no clock-to-q"):
        charac.slicer_figures(rows2)
