"""Tests of the error slicer's threshold at every code and the slicers' own noise (py/ilink/charac.py servo_thresholds,
hold_tables, own_noise; benches/charac.py deck_errthr, errthr_schedule, dfe_params; the parameter file's
slicer_noise_v_rms)."""

import os

import numpy as np
import pytest

from ilink import charac
import scriptload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _bench():
    return scriptload.load("benches/charac.py", "charac_bench_errthr")


def _sweep(thr, gain=0.32, res=None, pads=None):
    """A servo sweep's table: the summer's output d = thr + res / gain (the residual res at the stage's outputs)."""
    n = len(thr)
    thr = np.asarray(thr, dtype=float)
    res = np.zeros(n) if res is None else np.asarray(res, dtype=float)
    pads = 2 * thr if pads is None else np.asarray(pads, dtype=float)
    k = np.arange(n, dtype=float)
    return np.column_stack([k, thr + res / gain, res, pads, k])


def test_servo_thresholds_known_answer():
    # a level of 8 mV a code with a 2 mV step at the major carry; the residual of 0.3 mV at the stage's outputs
    # (gain 0.3) put d 1 mV beyond the threshold, which the figure takes off
    thr = -0.26 + 0.008 * np.arange(64)
    thr[32:] += 0.002
    res = np.full(64, 0.3e-3)
    t = charac.servo_thresholds(_sweep(thr, 0.3, res), 64, 0.3, 1.0)
    assert t == pytest.approx(thr, abs=1e-12)
    # a gain off by 2 leaves 0.5 mV of the residual's 1 mV in: seen
    t2 = charac.servo_thresholds(_sweep(thr, 0.3, res), 64, 0.6, 1.0)
    assert np.allclose(t2 - thr, 0.5e-3, atol=1e-12)
    # the residual's sign: d below the threshold by 1 mV when the outputs sit 0.3 mV the other way
    t3 = charac.servo_thresholds(_sweep(thr, 0.3, -res), 64, 0.3, 1.0)
    assert t3 == pytest.approx(thr, abs=1e-12)


def test_servo_thresholds_fails_on_a_railed_servo_a_falling_code_or_a_garbled_table():
    thr = -0.25 + 0.008 * np.arange(64)
    a = _sweep(thr)
    # the servo at its limit (pads at 2 x 0.99 V) at one code: no threshold within reach
    b = a.copy()
    b[63, 3] = 1.98
    with pytest.raises(ValueError, match="limit"):
        charac.servo_thresholds(b, 64, 0.32, 1.0)
    # just under the limit passes
    b[63, 3] = 1.90
    charac.servo_thresholds(b, 64, 0.32, 1.0)
    # falling: a code's threshold one step below the one before (a DAC sign or code slip)
    c = _sweep(np.where(np.arange(64) == 40, thr[39] - 0.008, thr))
    with pytest.raises(ValueError, match="falls"):
        charac.servo_thresholds(c, 64, 0.32, 1.0)
    # the whole list the wrong way (a swapped DAC output)
    with pytest.raises(ValueError, match="does not rise"):
        charac.servo_thresholds(_sweep(thr[::-1]), 64, 0.32, 1.0)
    # missing rows, a code out of order, a non-finite value, a bad gain
    with pytest.raises(ValueError):
        charac.servo_thresholds(a[:63], 64, 0.32, 1.0)
    d = a.copy()
    d[[5, 6], 0] = d[[6, 5], 0]
    with pytest.raises(ValueError, match="codes"):
        charac.servo_thresholds(d, 64, 0.32, 1.0)
    e = a.copy()
    e[10, 1] = np.nan
    with pytest.raises(ValueError):
        charac.servo_thresholds(e, 64, 0.32, 1.0)
    for g in (0.0, -0.3, np.nan):
        with pytest.raises(ValueError):
            charac.servo_thresholds(a, 64, g, 1.0)


def test_own_noise_known_answer():
    f = np.linspace(1e6, 20e9, 2001)
    h2 = np.full(f.size, 0.25)                      # gain 0.5
    at_in = np.full(f.size, 8e-9)                   # the summer's 8 nV/rtHz at the stage's input
    own_in = 6e-9                                   # the stage's own, referred to its input
    out = np.sqrt(h2 * (at_in ** 2 + own_in ** 2))  # 5 nV/rtHz at the output
    v = charac.own_noise(f, out, at_in, h2)
    assert v == pytest.approx(own_in * np.sqrt(f[-1] - f[0]), rel=1e-9)
    # referred with the gain twice too large (power 4x): half the figure, caught
    v4 = charac.own_noise(f, out, at_in * 0.5, h2 * 4)
    assert v4 == pytest.approx(0.5 * own_in * np.sqrt(f[-1] - f[0]), rel=1e-9)
    # no own noise at all: zero, not the summer's
    assert charac.own_noise(f, np.sqrt(h2) * at_in, at_in, h2) == pytest.approx(0.0, abs=1e-15)


def test_own_noise_fails_when_the_input_exceeds_the_output_or_on_garbled_input():
    f = np.linspace(1e6, 20e9, 50)
    h2 = np.full(f.size, 0.25)
    at_in = np.full(f.size, 8e-9)
    out = np.full(f.size, 3e-9)                     # less than the input's 4 nV/rtHz through the gain
    with pytest.raises(ValueError, match="exceeds"):
        charac.own_noise(f, out, at_in, h2)
    good = np.full(f.size, 5e-9)
    with pytest.raises(ValueError):
        charac.own_noise(f[:-1], good, at_in, h2)
    with pytest.raises(ValueError):
        charac.own_noise(f, good, at_in, np.zeros(f.size))
    bad = good.copy()
    bad[7] = np.inf
    with pytest.raises(ValueError):
        charac.own_noise(f, bad, at_in, h2)


def test_parameter_file_slicer_noise_written_and_required(tmp_path):
    env = {"corner": "tt", "vdd": 2.5, "vddl": 1.2}
    v = {k: (0.5 if n == 0 else list(np.linspace(0.1, 1, n or 40))) for k, n in charac.KEYS.items() if n != -1}
    v["slicer_noise_v_rms"] = 1.2e-3
    p = str(tmp_path / "a.txt")
    charac.write_params(p, env, v, [], [], 1.0, commit="test")
    assert charac.read_params(p)["slicer_noise_v_rms"] == pytest.approx(1.2e-3)
    # a file without it fails: nothing stands for the slicers' own noise (a file that means none writes 0)
    lines = [ln for ln in open(p) if not ln.startswith("slicer_noise_v_rms")]
    q = str(tmp_path / "b.txt")
    open(q, "w").writelines(lines)
    with pytest.raises(ValueError, match="slicer_noise_v_rms"):
        charac.read_params(q)
    open(q, "w").writelines(lines + ["slicer_noise_v_rms = 0\n"])
    assert charac.read_params(q)["slicer_noise_v_rms"] == 0.0
    # a garbled value fails
    open(q, "w").writelines(lines + ["slicer_noise_v_rms = 1e-3 2e-3\n"])
    with pytest.raises(ValueError):
        charac.read_params(q)


def test_errthr_deck_circuit(tmp_path):
    """The deck: the preamps circuit (no latch, no slicer), the real level and error trim DACs on the error slicer's
    input stage's load nodes, their code pins through 1 kohm from sources at 0 or vddl stepped in one transient (no
    bench current source on the stage, no decoded code), the servo in series with the pad source and on for the
    transient, the noise at the stage's outputs and at the summer's with the servo off."""
    bench = _bench()
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    text, outs, holds = bench.deck_errthr(env)
    inst = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0].lower() in "xrvbc" and not ln.startswith("*"):
            inst[f[0].lower()] = f
    for bad in ("slicer", "cml_latch", "dfe", "cml_demux2"):
        assert bad not in [f[-1] for k, f in inst.items() if k.startswith("x")]
    # each DAC as the dfe has it: its code pins (the level's 6, the 7-bit error trim's 7), its subcircuit, then the dfe
    # instance's own parameters (the error trim's range)
    for name, sub, bus, w in (("xlvl", "lvl_dac", "lvl", 6), ("xtrx", "trim_dac", "trimx", 7)):
        assert inst[name][w + 1:w + 3] == ["xpre_x.o_p", "xpre_x.o_n"] and inst[name][w + 7] == sub
        assert inst[name][w + 8:] == bench.dfe_params(name).split()
        assert inst[name][1:w + 1] == ["%s%d" % (bus, k) for k in range(w)]
    assert bench.dfe_params("xtrx") == "ifs=320u"
    # no bench source on the stage's nodes but the DACs, and no behavioural code
    for k, f in inst.items():
        if k[0] in "bv" and k not in ("bsrv", "bsvi"):
            assert not any("xpre_x" in w for w in f[1:3]), f
    assert "ncode" not in text and "bxl" not in text and "bxt" not in text
    # each pin: a source stepping between 0 and {vddl} (pwl) through 1 kohm, at t = 0 at its mid code: the level's 32
    # (bit 5 high), the trim's 64 (bit 6 high)
    for bus, w in (("lvl", 6), ("trimx", 7)):
        assert "vc_%s%d" % (bus, w) not in inst
        for k in range(w):
            v = " ".join(inst["vc_%s%d" % (bus, k)][3:])
            assert v.startswith("pwl(0.00000e+00 %s " % ("{vddl}" if k == w - 1 else "0")), v
            assert set(w for w in v[4:-1].split()[1::2]) <= {"0", "{vddl}"}
            assert inst["rc_%s%d" % (bus, k)][1:] == ["s_%s%d" % (bus, k), "%s%d" % (bus, k), "1k"]
    assert inst["vdp"][1:3] == ["sip", "srv"] and inst["bsrv"][1:3] == ["srv", "cmi"]
    assert "i = 0.1 * (v(xpre_x.o_p) - v(xpre_x.o_n))" in text and "rsv nsv 0 1k" in text
    assert inst["ven"][3] == "1"
    c = text[text.index(".control"):].splitlines()
    i_off = c.index("alter ven dc = 0")
    trans = [i for i, l in enumerate(c) if l.startswith("tran ")]
    noises = [i for i, l in enumerate(c) if l.startswith("noise ")]
    assert len(trans) == 1 and trans[0] < i_off and all(i > i_off for i in noises)
    assert not any(l.split()[:1] in (["dc"], ["op"]) for l in c)
    t_stop = float(c[trans[0]].split()[2])
    assert t_stop > holds["trimx"][-1][2]
    assert "noise v(xpre_x.o_p,xpre_x.o_n) vdp" in text and "noise v(se_p,se_n) vdp" in text
    assert outs == ["errthr.txt", "sln_o", "sln_s", "sln_h"]


def _pin_level(text, pin, t):
    """The code source of pin at time t (0 or 1), from its pwl."""
    ln = [l for l in text.splitlines() if l.startswith("vc_%s " % pin)][0]
    w = ln[ln.index("pwl(") + 4:-1].split()
    ts = np.array([float(x) for x in w[0::2]])
    vs = np.array([1.0 if x == "{vddl}" else 0.0 for x in w[1::2]])
    return float(np.interp(t, ts, vs))


def test_errthr_schedule_walks_the_codes_and_the_pins_follow():
    bench = _bench()
    holds, bits, t_stop = bench.errthr_schedule()
    # the 6-bit level about its mid code 32, the 7-bit error trim about its 64
    assert [h[0] for h in holds["lvl"]] == list(range(32, -1, -1)) + list(range(32, 64))
    assert [h[0] for h in holds["trimx"]] == list(range(64, -1, -1)) + list(range(64, 128))
    assert sorted(bits) == sorted(["lvl%d" % k for k in range(6)] + ["trimx%d" % k for k in range(7)])
    seq = holds["lvl"] + holds["trimx"]
    assert all(a[2] == pytest.approx(b[1], rel=0, abs=1e-15) for a, b in zip(seq, seq[1:])) and t_stop > seq[-1][2]
    # a hold after a jump (back to mid, and the trim list's first with the level back from 63) is the long one
    lens = {(bus, i): h[2] - h[1] for bus in holds for i, h in enumerate(holds[bus])}
    assert lens[("lvl", 33)] == pytest.approx(bench.T_ERR_JUMP, rel=0, abs=1e-15)
    assert lens[("trimx", 0)] == pytest.approx(bench.T_ERR_JUMP, rel=0, abs=1e-15)
    assert lens[("trimx", 65)] == pytest.approx(bench.T_ERR_JUMP, rel=0, abs=1e-15)      # back to 64 from code 0
    assert lens[("lvl", 5)] == pytest.approx(bench.T_ERR_HOLD, rel=0, abs=1e-15)
    assert lens[("trimx", 40)] == pytest.approx(bench.T_ERR_HOLD, rel=0, abs=1e-15)
    assert lens[("trimx", 66)] == pytest.approx(bench.T_ERR_HOLD, rel=0, abs=1e-15)
    assert sum(1 for v in lens.values() if v > bench.T_ERR_HOLD * 1.5) == 3
    text = bench.deck_errthr({"header": "h", "netlist": "n"})[0]
    # at the end of every hold the pins carry its code, the other bus at its mid code (the level 32, the trim 64)
    width = {"lvl": 6, "trimx": 7}
    mid = {"lvl": 32, "trimx": 64}
    for bus, other in (("lvl", "trimx"), ("trimx", "lvl")):
        for code, t0, t1 in holds[bus]:
            got = sum(int(_pin_level(text, "%s%d" % (bus, k), t1 - 1e-12)) << k for k in range(width[bus]))
            oth = sum(int(_pin_level(text, "%s%d" % (other, k), t1 - 1e-12)) << k for k in range(width[other]))
            assert (got, oth) == (code, mid[other]), (bus, code)


def _holds_run(holds, thr, gain=0.3, tau=None, res=None):
    """A transient of the holds: each hold's threshold thr[code] reached after its step, at once (tau None) or settling
    exponentially (tau, s) from the hold before; d = thr + res / gain with the residual res at the stage's outputs."""
    t = [0.0]
    v = [thr[holds[0][0]]]
    for code, t0, t1 in holds:
        v0 = v[-1]
        ts = np.linspace(t0, t1, 41)[1:]
        if tau is None:
            vs = np.full(ts.size, thr[code])
        else:
            vs = thr[code] + (v0 - thr[code]) * np.exp(-(ts - t0) / tau)
        t += list(ts)
        v += list(vs)
    t, v = np.array(t), np.array(v)
    r = np.zeros(t.size) if res is None else np.full(t.size, res)
    return t, np.column_stack([v + r / gain, r, 2.9 * v])


def test_hold_tables_known_answer():
    bench = _bench()
    holds = bench.errthr_schedule()[0]["lvl"]
    thr = -0.26 + 0.008 * np.arange(64)
    thr[32:] += 0.002
    t, a = _holds_run(holds, thr, 0.3, res=0.3e-3)
    j, worst, back = charac.hold_tables(t, a, holds, 0.3, 32, 64, 0.02, 1e-4)
    assert j.shape == (64, 5) and np.array_equal(j[:, 0], np.arange(64)) and np.array_equal(j[:, 4], np.arange(64))
    # the residual stays in d (servo_thresholds takes it off by the gain): the threshold comes back exactly
    assert j[:, 1] - j[:, 2] / 0.3 == pytest.approx(thr, abs=1e-12)
    assert charac.servo_thresholds(j, 64, 0.3, 1.0) == pytest.approx(thr, abs=1e-12)
    assert j[:, 3] == pytest.approx(2.9 * thr, abs=1e-12) and worst[0] == pytest.approx(0, abs=1e-12) and back == 0
    # a settling far faster than a hold passes, within the figure's precision
    t, a = _holds_run(holds, thr, 0.3, tau=0.02 * bench.T_ERR_HOLD)
    j, worst, back = charac.hold_tables(t, a, holds, 0.3, 32, 64, 0.02, 1e-4)
    assert j[:, 1] == pytest.approx(thr, abs=1e-9) and worst[0] < 1e-6


def test_hold_tables_fails_on_a_code_not_settled_and_a_mid_code_that_does_not_come_back():
    bench = _bench()
    holds = bench.errthr_schedule()[0]["trimx"]
    # the 7-bit error trim: 128 codes about its mid code 64
    thr = -0.12 + 0.0019 * np.arange(128)
    hold = bench.T_ERR_HOLD
    # settling with a time constant of a fifth of a hold: each code still moves over its hold's last 30 %: fails
    t, a = _holds_run(holds, thr, tau=hold / 5)
    with pytest.raises(ValueError, match="has not settled"):
        charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.02, 1e-4)
    # one code alone slow (code 100), the others at once: that code is named
    t, a = _holds_run(holds, thr)
    k = [i for i, h in enumerate(holds) if h[0] == 100][0]
    w = (t > holds[k][1]) & (t <= holds[k][2])
    a[w, 0] += (thr[99] - thr[100]) * np.exp(-(t[w] - holds[k][1]) / (hold / 4))
    with pytest.raises(ValueError, match="code 100 has not settled"):
        charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.02, 1e-4)
    # the same code moving by 0.01 of a mean step over its last 30 %: passes the check at 0.02, fails it at 0.005
    t, a = _holds_run(holds, thr)
    s = (thr[-1] - thr[0]) / 127
    a[w, 0] += np.clip(0.012 * s * (t[w] - (holds[k][2] - 0.3 * hold)) / (0.3 * hold), 0, None)
    j, worst, _ = charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.02, 1e-4)
    assert j.shape == (128, 5) and np.array_equal(j[:, 0], np.arange(128))
    # (the row is the mean of the hold's last 10 %: 0.012 x 0.25 / 0.3 = 0.01 of a step above the 30 % point)
    assert worst[1] == 100 and worst[0] == pytest.approx(0.01, rel=0.02)
    with pytest.raises(ValueError, match="code 100 has not settled"):
        charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.005, 1e-4)
    # the 7-bit holds read with the 6-bit mid code and count: not their codes
    with pytest.raises(ValueError, match="codes"):
        charac.hold_tables(t, a, holds, 0.3, 32, 64, 0.02, 1e-4)
    # the mid code after code 0 0.2 mV off its first reading (a slow tail across the jump): fails at 0.1 mV
    t, a = _holds_run(holds, thr)
    k = [i for i, h in enumerate(holds) if h[0] == 64][1]
    a[(t > holds[k][1]) & (t <= holds[k][2]), 0] += 0.2e-3
    with pytest.raises(ValueError, match="mid code 64"):
        charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.02, 1e-4)
    charac.hold_tables(t, a, holds, 0.3, 64, 128, 0.02, 3e-4)


def test_hold_tables_fails_on_a_garbled_run_or_schedule():
    bench = _bench()
    holds = bench.errthr_schedule()[0]["lvl"]
    thr = -0.26 + 0.008 * np.arange(64)
    t, a = _holds_run(holds, thr)
    good = (t, a, holds, 0.3, 32, 64, 0.02, 1e-4)
    charac.hold_tables(*good)
    # the run stopped before the last hold's end
    n = int(np.flatnonzero(t < holds[-1][1] + 1e-9).max())
    with pytest.raises(ValueError, match="outside"):
        charac.hold_tables(t[:n], a[:n], *good[2:])
    # a non-finite value, a column missing, the time not rising
    b = a.copy()
    b[100, 1] = np.nan
    with pytest.raises(ValueError):
        charac.hold_tables(t, b, *good[2:])
    with pytest.raises(ValueError):
        charac.hold_tables(t, a[:, :2], *good[2:])
    t2 = t.copy()
    t2[[50, 51]] = t2[[51, 50]]
    with pytest.raises(ValueError):
        charac.hold_tables(t2, a, *good[2:])
    # holds in another order (the up list first), or one missing
    with pytest.raises(ValueError, match="codes"):
        charac.hold_tables(t, a, holds[33:] + holds[:33], *good[3:])
    with pytest.raises(ValueError, match="codes"):
        charac.hold_tables(t, a, holds[:-1], *good[3:])
    # the list the wrong way (a swapped DAC output), a bad gain
    t3, a3 = _holds_run(holds, thr[::-1].copy())
    with pytest.raises(ValueError, match="does not rise"):
        charac.hold_tables(t3, a3, *good[2:])
    for g in (0.0, -0.3, np.nan):
        with pytest.raises(ValueError):
            charac.hold_tables(t, a, holds, g, 32, 64, 0.02, 1e-4)


def test_dfe_params_reads_the_instance_and_fails_on_none():
    bench = _bench()
    line = [ln for ln in open(os.path.join(ROOT, "parents", "dfe.sp")) if ln.startswith("xslx ")][0]
    assert bench.dfe_params("xslx").split() == [w for w in line.split() if "=" in w]
    with pytest.raises(ValueError):
        bench.dfe_params("xnone")


def _half(codes, d0=0.0):
    k = np.asarray(codes, dtype=float)
    return np.column_stack([k, d0 + 0.008 * k, np.zeros(k.size), 0.016 * k, k])


def _fake_runs(bench, monkeypatch, fail_with):
    """ng.run stood in for: the settling pass writes its end state, the deck proper fails with fail_with, the start
    with uic (name + "_ic") ends well. Returns the names run, in order."""
    names = []

    def run(rd, name, text, outputs=(), end_s=None, stop_also=None):
        names.append(name)
        bench.ng.CPU[name] = 1.0
        if name.endswith("_settle"):
            with open(os.path.join(rd, name + ".ic"), "w") as f:
                f.write(".ic v(a) = 1.0\n.ic v(xq.t) = 0.1\n")
        elif not name.endswith("_ic") and fail_with:
            raise bench.ng.RunError(fail_with)
        return "DONE", 1.0
    monkeypatch.setattr(bench.ng, "run", run)
    return names


DECK = "vcc vcc 0 {vdd}\nvddl vddl 0 {vddl}\niref vcc iref 100u\n.control\ntran 1p 1n\n.endc\n.end\n"
COLLAPSE = ("static: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 3.26538e-10, timestep = 6.25e-23: "
            "trouble with xdfe.xlvl.xqref:npn13g2_nx_vbic-instance q.xdfe.xlvl.xqref.qnpn13g2; tran simulation(s) "
            "aborted")


def test_a_collapsed_step_from_the_operating_point_takes_the_start_with_uic(tmp_path, monkeypatch):
    bench = _bench()
    names = _fake_runs(bench, monkeypatch, COLLAPSE)
    bench.run_settled(str(tmp_path), "static", DECK, [], lambda *a: None, ic_deck=lambda: DECK)
    assert names == ["static_settle", "static", "static_ic"]
    assert bench.STARTS["static"] == "uic"
    why = bench.START_WHY["static"]
    assert why.endswith("the time step collapsed at 0.327 ns at xdfe.xlvl.xqref")
    assert "too small" not in why.lower() and "trouble" not in why
    # the transient op's failure (no operating point, its message also naming a small time step) says so
    bench4 = _bench()
    _fake_runs(bench4, monkeypatch, "static: ngspice reported: Transient op failed, timestep too small; trouble with "
                                    "xbias.xq1")
    bench4.run_settled(str(tmp_path), "static", DECK, [], lambda *a: None, ic_deck=lambda: DECK)
    assert bench4.STARTS["static"] == "uic"
    assert bench4.START_WHY["static"] == "no DC operating point was found from the settling pass's nodeset"
    # a deck with no start with uic (ic_deck None) fails on it, as before
    bench2 = _bench()
    _fake_runs(bench2, monkeypatch, COLLAPSE.replace("static", "pulse", 1))
    with pytest.raises(bench2.ng.RunError, match="Timestep too small"):
        bench2.run_settled(str(tmp_path), "pulse", DECK, [], lambda *a: None)
    # any other failure of the deck proper still fails, with a start with uic to hand
    bench3 = _bench()
    _fake_runs(bench3, monkeypatch, "static: ngspice exited 1")
    with pytest.raises(bench3.ng.RunError, match="exited"):
        bench3.run_settled(str(tmp_path), "static", DECK, [], lambda *a: None, ic_deck=lambda: DECK)


def _record_runs(bench, monkeypatch):
    """Pass every ng.run through (to the fake of _fake_runs) and record {name: (deck text, stop_also)}."""
    seen = {}
    run = bench.ng.run

    def keep(rd, name, text, outputs=(), end_s=None, stop_also=None):
        seen[name] = (text, stop_also)
        return run(rd, name, text, outputs, end_s, stop_also)
    monkeypatch.setattr(bench.ng, "run", keep)
    return seen


def test_the_start_from_the_nodeset_is_newton_alone_and_its_failure_takes_the_other_start(tmp_path, monkeypatch):
    bench = _bench()
    names = _fake_runs(bench, monkeypatch, "static: ngspice reported: Error: The operating point could not be "
                                           "simulated successfully.")
    seen = _record_runs(bench, monkeypatch)
    bench.run_settled(str(tmp_path), "static", DECK, [], lambda *a: None, ic_deck=lambda: DECK)
    assert names == ["static_settle", "static", "static_ic"] and bench.STARTS["static"] == "uic"
    assert bench.START_WHY["static"] == "no DC operating point was found from the settling pass's nodeset"
    lines = seen["static"][0].split("\n")
    i = lines.index(".control")
    # the nodeset (with gmin and source stepping off) before the control section, the transient op off first in it
    assert lines[i - 1].startswith(".include ") and lines[i - 1].endswith("static_nodeset.inc")
    assert lines[i + 1] == bench.OP_NO_OPTRAN == "optran 1 0 0 0 1e-6 0"
    assert "gminsteps=0 srcsteps=0" in open(os.path.join(str(tmp_path), "static_nodeset.inc")).read()
    # the other starts keep ngspice's own operating-point steps, and the settling pass has no nodeset
    assert "optran" not in seen["static_ic"][0] and "optran" not in seen["static_settle"][0]
    assert seen["static"][0].count("optran") == 1


def test_servo_and_holds_refuse_a_gain_or_a_step_under_the_floor():
    thr = -0.26 + 0.008 * np.arange(64)
    with pytest.raises(ValueError, match="floor|at least"):
        charac.servo_thresholds(_sweep(thr, 1e-18), 64, 1e-18, 1.0)              # a gain at rounding level
    flat = np.full(64, 1e-3) + 1e-18 * np.arange(64)                              # a threshold that does not step
    with pytest.raises(ValueError, match="rise"):
        charac.servo_thresholds(_sweep(flat, 0.3), 64, 0.3, 1.0)
    bench = _bench()
    holds = bench.errthr_schedule()[0]["lvl"]
    t, a = _holds_run(holds, thr, 0.3)
    with pytest.raises(ValueError, match="floor"):
        charac.hold_tables(t, a, holds, 1e-18, 32, 64, 0.02, 1e-4)
    t, a = _holds_run(holds, flat, 0.3)
    with pytest.raises(ValueError, match="rise"):
        charac.hold_tables(t, a, holds, 0.3, 32, 64, 0.02, 1e-4)


def test_the_code_stepping_decks_take_vl_from_the_header_and_run_no_operating_point_for_it(tmp_path):
    bench = _bench()
    for n in ("header", "netlist"):
        open(os.path.join(str(tmp_path), n), "w").write("* %s\n" % n)
    env = {"header": os.path.join(str(tmp_path), "header"), "netlist": os.path.join(str(tmp_path), "netlist")}
    ac, outs = bench.deck_ac(env)
    noise, _ = bench.deck_noise(env)
    dcos, _ = bench.deck_os(env)
    for text in (ac, noise):
        lines = text.split("\n")
        i = lines.index(".control")
        # vl is the header's vddl (.csparam, in the circuit), set_code's alter values use it
        assert bench.CSPARAM_VL == ".csparam vl={vddl}" and lines.count(bench.CSPARAM_VL) == 1
        assert lines.index(bench.CSPARAM_VL) < i and "*vl" in text
        assert lines[i + 1:i + 5] == ["set num_threads=1", "set wr_singlescale", "option numdgt=10", "option noopiter"]
        # no operating point of its own: no op command, nothing reads v(vddl)
        assert not any(x.strip() == "op" for x in lines[i:]) and "v(vddl)" not in text
    assert ac.count("\n  ac dec 20 ") == 1 and "while code < 64" in ac and len(outs) == 64
    # dc_os: one operating point (the node voltages), then its DC sweep
    c = dcos.split("\n")
    j = c.index(".control")
    assert [x.strip() for x in c[j:]].count("op") == 1 and c[c.index("op") + 1] == "let vbp = v(bo_p)"
    assert bench.CSPARAM_VL not in dcos


def test_the_sensitivity_deck_ends_a_period_after_its_last_decision():
    bench = _bench()
    pts, sens, loop, t_stop = bench.slicer_schedule("sens")
    te = sens[-1][0]
    # charac.decisions reads q up to te + T_CK; the deck ends SENS_TAIL later, with the pads back at 0
    assert abs(t_stop - (te + bench.T_CK + bench.SENS_TAIL)) < 1e-15 and 0 < bench.SENS_TAIL <= 50e-12
    assert pts[-1] == (t_stop, 0.0) and all(t1 <= t2 for (t1, _), (t2, _) in zip(pts, pts[1:]))
    assert len(sens) == len(bench.SENS_AMPS) * bench.SENS_N and not loop
    # the loop deck keeps its end (its last settling window reaches to about 0.2 ns after its last event)
    _, _, loop, t_loop = bench.slicer_schedule("loop")
    assert abs(t_loop - (loop[-1] + 0.2e-9)) < 1e-15


def test_a_nan_of_newton_from_the_nodeset_takes_the_other_start_and_says_so(tmp_path, monkeypatch):
    bench = _bench()
    names = _fake_runs(bench, monkeypatch, "static: ngspice reported: The temperature limiting function received NaN. "
                                           "(the run stopped there)")
    seen = _record_runs(bench, monkeypatch)
    bench.run_settled(str(tmp_path), "static", DECK, [], lambda *a: None, ic_deck=lambda: DECK)
    assert names == ["static_settle", "static", "static_ic"] and bench.STARTS["static"] == "uic"
    assert bench.START_WHY["static"].startswith("no DC operating point was found from the settling pass's nodeset")
    assert "NaN" in bench.START_WHY["static"] and "received" not in bench.START_WHY["static"]
    # only the deck from the nodeset (Newton alone) stops at the message
    assert {k: v[1] for k, v in seen.items()} == {"static_settle": None, "static": bench.NEWTON_NAN, "static_ic": None}


def test_the_slicer_decks_first_clock_edge_follows_their_start(tmp_path, monkeypatch):
    bench = _bench()
    for n in ("header", "netlist"):
        open(os.path.join(str(tmp_path), n), "w").write("* %s\n" % n)
    env = {"header": os.path.join(str(tmp_path), "header"), "netlist": os.path.join(str(tmp_path), "netlist")}

    def td(text):
        ln = [x for x in text.split("\n") if x.startswith("vck_p ")][0]
        return float(ln.split("pulse(")[1].split()[2])
    for part in ("sens", "loop"):
        op, _ = bench.deck_slicer(env, part)
        ic, _ = bench.deck_slicer(env, part, start="ic")
        uic, _ = bench.deck_slicer(env, part, uic=True)
        assert abs(td(op) - (bench.CK0_OP - 10e-12)) < 1e-16 and abs(td(ic) - (bench.CK0 - 10e-12)) < 1e-16
        assert abs(td(uic) - (bench.CK0 + bench.T_UIC_WAIT - 10e-12)) < 1e-16
        assert 10e-12 < bench.CK0_OP <= bench.CK0
        # the same schedule, shifted: the op deck ends CK0 - CK0_OP earlier
        t_op = float([x for x in op.split("\n") if x.startswith("tran ")][0].split()[2])
        t_ic = float([x for x in ic.split("\n") if x.startswith("tran ")][0].split()[2])
        assert abs((t_ic - t_op) - (bench.CK0 - bench.CK0_OP)) < 1e-15
    with pytest.raises(ValueError):
        bench.start_ck0("nodeset")
    # the .ic start runs the text ic_text gives
    texts = {}

    def run(rd, name, text, outputs=(), end_s=None, stop_also=None):
        texts[name] = text
        bench.ng.CPU[name] = 1.0
        if name.endswith("_settle"):
            with open(os.path.join(rd, name + ".ic"), "w") as f:
                f.write(".ic v(a) = 1.0\n" + "".join(".ic v(xdfe.xtap%s.%s) = 0.5\n" % (s, n) for s in "eo"
                                                     for n in ("pf", "xcpf.1", "gno")))
        elif name == "slicer_sens":
            raise bench.ng.RunError("slicer_sens: ngspice reported: The temperature limiting function received NaN.")
        return "DONE", 1.0
    monkeypatch.setattr(bench.ng, "run", run)
    bench.run_settled(str(tmp_path), "slicer_sens", DECK, [], lambda *a: None, ic_start=True,
                      ic_text=lambda: DECK.replace("tran 1p 1n", "tran 1p 2n"))
    assert "tran 1p 2n" in texts["slicer_sens_ic"] and "tran 1p 1n" in texts["slicer_sens"]
    assert bench.slicer_ck0("slicer_sens") == bench.CK0


TRAP_DECK = DECK.replace(".control\n", ".control\noption method=gear reltol=1e-4\n")


def test_a_collapsed_step_takes_the_trapezoidal_rule_first_with_trap_retry(tmp_path, monkeypatch):
    # the deck proper collapses with Gear's method; with trap_retry its second run is the same start with the
    # trapezoidal rule (and nothing else changed), which ends well: no start with uic
    bench = _bench()
    names = []

    def run(rd, name, text, outputs=(), end_s=None, stop_also=None):
        names.append((name, "method=trap" in text, "method=gear" in text))
        bench.ng.CPU[name] = 1.0
        if name.endswith("_settle"):
            with open(os.path.join(rd, name + ".ic"), "w") as f:
                f.write(".ic v(a) = 1.0\n.ic v(xq.t) = 0.1\n")
        elif name == "static":
            raise bench.ng.RunError(COLLAPSE)
        return "DONE", 1.0
    monkeypatch.setattr(bench.ng, "run", run)
    bench.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK, trap_retry=True)
    assert [n for n, _, _ in names] == ["static_settle", "static", "static_trap"]
    assert names[1][1:] == (False, True) and names[2][1:] == (True, False)
    assert bench.STARTS["static"] == "op_trap"
    assert bench.START_WHY["static"].endswith("at xdfe.xlvl.xqref; the same start with the trapezoidal rule ran through")
    # without trap_retry the same failure takes the start with uic, as before
    bench2 = _bench()
    names2 = _fake_runs(bench2, monkeypatch, COLLAPSE)
    bench2.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK)
    assert names2 == ["static_settle", "static", "static_ic"] and bench2.STARTS["static"] == "uic"


def test_the_trapezoidal_retry_that_collapses_too_takes_the_start_with_uic(tmp_path, monkeypatch):
    bench = _bench()
    names = _fake_runs(bench, monkeypatch, COLLAPSE)
    bench.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK, trap_retry=True)
    assert names == ["static_settle", "static", "static_trap", "static_tran", "static_ic"]
    assert bench.STARTS["static"] == "uic"
    assert "with the trapezoidal rule too (its transient" in bench.START_WHY["static"]
    assert "; from the transient op too (its transient" in bench.START_WHY["static"]
    # any other failure of the trapezoidal retry fails the deck
    bench2 = _bench()
    seen = []

    def run(rd, name, text, outputs=(), end_s=None, stop_also=None):
        seen.append(name)
        bench2.ng.CPU[name] = 1.0
        if name.endswith("_settle"):
            with open(os.path.join(rd, name + ".ic"), "w") as f:
                f.write(".ic v(a) = 1.0\n")
        elif name == "static":
            raise bench2.ng.RunError(COLLAPSE)
        elif name == "static_trap":
            raise bench2.ng.RunError("static_trap: ngspice exited 1")
        return "DONE", 1.0
    monkeypatch.setattr(bench2.ng, "run", run)
    with pytest.raises(bench2.ng.RunError, match="exited"):
        bench2.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK,
                           trap_retry=True)


def test_a_nan_from_the_operating_point_takes_the_trapezoidal_rule_first_with_trap_retry(tmp_path, monkeypatch):
    # the stop at the HBT model's NaN message (it may come from the transient after the operating point) is retried
    # with the trapezoidal rule as a collapse is
    bench = _bench()
    nan = "static: ngspice reported: The temperature limiting function received NaN."
    names = _fake_runs(bench, monkeypatch, nan)
    bench.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK, trap_retry=True)
    assert names == ["static_settle", "static", "static_trap", "static_tran", "static_ic"]
    assert bench.STARTS["static"] == "uic"
    assert bench.START_WHY["static"].startswith("no DC operating point was found from the settling pass's nodeset "
                                                "(Newton met a NaN")
    assert bench.START_WHY["static"].endswith("; with the trapezoidal rule too (no operating point); from the "
                                              "transient op too (no operating point)")


def test_the_transient_op_is_the_third_start_with_trap_retry(tmp_path, monkeypatch):
    # Newton from the nodeset fails with either rule; the transient op (OP_TRAN_OP in place of OP_NO_OPTRAN, Gear's
    # rule as the deck has it) ends well: no start with uic
    bench = _bench()
    seen = []

    texts = {}

    def run(rd, name, text, outputs=(), end_s=None, stop_also=None):
        texts[name] = text
        seen.append((name, bench.OP_TRAN_OP in text, bench.OP_NO_OPTRAN in text, "method=gear" in text))
        bench.ng.CPU[name] = 1.0
        if name.endswith("_settle"):
            with open(os.path.join(rd, name + ".ic"), "w") as f:
                f.write(".ic v(a) = 1.0\n")
        elif name in ("static", "static_trap"):
            raise bench.ng.RunError("%s: ngspice reported: The temperature limiting function received NaN." % name)
        return "DONE", 1.0
    monkeypatch.setattr(bench.ng, "run", run)
    bench.run_settled(str(tmp_path), "static", TRAP_DECK, [], lambda *a: None, ic_deck=lambda: DECK, trap_retry=True)
    assert [n for n, _, _, _ in seen] == ["static_settle", "static", "static_trap", "static_tran"]
    assert seen[3][1:] == (True, False, True) and seen[1][1:] == (False, True, True)
    assert bench.STARTS["static"] == "op_tran"
    assert bench.START_WHY["static"].endswith("; the operating point from ngspice's transient op (%s) ran through"
                                              % bench.OP_TRAN_OP)
    # each retried deck is the first one but for its one change (the rule, the optran line), .control kept
    assert texts["static_trap"] == texts["static"].replace("option method=gear", "option method=trap")
    assert texts["static_tran"] == texts["static"].replace(bench.OP_NO_OPTRAN, bench.OP_TRAN_OP)
    assert texts["static_tran"].count(".control") == 1 and ".include" in texts["static_tran"]
