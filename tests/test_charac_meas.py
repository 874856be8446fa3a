"""Tests of the characterisation's readings (py/ilink/charac_meas.py): each deck's tables with a known answer, made
here on the bench's own schedules (benches/charac.py), tight enough to catch a factor of 2, a swapped edge or a sign;
unequal values in both orders wherever a worst is picked; missing or garbled inputs, which must fail."""

import os

import numpy as np
import pytest

from ilink import charac, charac_meas as meas
import scriptload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12


def _bench():
    return scriptload.load("benches/charac.py", "charac_bench_meas")


BENCH = _bench()


def test_last_mean_takes_the_slots_last_part():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.65e-9, 1.0, 2.0)
    assert meas.last_mean(t, v, 0.0, 1e-9) == pytest.approx(2.0, abs=1e-12)           # the last 30 %: 0.7 .. 0.995 ns
    assert meas.last_mean(t, v, 0.0, 1e-9, frac=0.5) == pytest.approx((150 * 1 + 346 * 2) / 496, abs=1e-9)


# ---- the static deck ----------------------------------------------------------------------------------------------
M, H1 = 0.012, 0.05            # the even summer's output m - h1 d over the holds
A_PRE = 0.52                   # the preamplifiers' gain from the summer's output (their trim nodes' slope)
S_GAIN = 0.5                   # the summers' output per V at the pads


def _thresholds(grp):
    """Each slicer's threshold at d (V at its summer's output) at a group's codes: even, odd, error (the 7-bit trims
    about their mid code 64, the 6-bit level about its 32)."""
    te = 2e-3 + 0.7e-3 * (grp["trime"] - 64)
    to = -1.5e-3 + 0.9e-3 * (grp["trimo"] - 64)
    tx = -1e-3 + 6e-3 * (grp["lvl"] - 32) + 0.8e-3 * (grp["trimx"] - 64)
    return te, to, tx


def _static_run(slots=None, h1=H1, dec_q=None, hold_q=None, drift=1e-3):
    """The static deck's waveforms on its schedule: each slot's values held flat through it."""
    if slots is None:
        slots = BENCH.static_schedule()[0]
    t_stop = slots[-1][3]
    t = np.arange(0, t_stop + 5 * PS, 5 * PS)
    w = {k: np.zeros(t.size) for k in meas.TH_COLS + ("qo",)}
    for k, v in zip(meas.VN_KEYS, (1.90, 2.10, 2.05, 2.20, 2.15)):
        w[k] = np.full(t.size, v)
    holds = 0
    for n, (kind, idx, t0, t1, cset, lev) in enumerate(slots):
        s = (t >= t0) & (t < t1)
        if kind == "dec":
            w["qo"][s] = (dec_q or {}).get(idx[0], 0.3 * idx[1])
            w["se"][s] = S_GAIN * lev
        elif kind == "tap":
            sign = idx[1]
            w["qo"][s] = (hold_q or {}).get(idx[0], 0.3 * sign)
            # v = m - h1 d, a slow drift over the holds (the two +1 holds each side of the -1 one)
            w["se"][s] = M - h1 * sign + drift * (holds - 1)
            holds += 1
        else:
            grp = BENCH.THR_GROUPS[idx[0]]
            te, to, tx = _thresholds(grp)
            se = so = S_GAIN * lev
            w["se"][s], w["so"][s] = se, so
            w["ite"][s], w["ito"][s], w["itx"][s] = A_PRE * (se - te), A_PRE * (so - to), A_PRE * (se - tx)
    return t, w, slots


def _static(**kw):
    t, w, slots = _static_run(**kw)
    return meas.static_figures(t, w, slots, BENCH.THR_GROUPS, BENCH.THR_READS, BENCH.THR_LEVELS.size)


def test_static_known_answer():
    st = _static()
    assert st["h1"] == pytest.approx(H1, abs=1e-9)                       # the drift cancels
    assert st["qswing"] == pytest.approx(0.3, abs=1e-12)
    assert st["gain"] == pytest.approx(A_PRE, abs=1e-9)                  # the slope, not the intercept (-1.04e-3)
    assert st["vn"] == pytest.approx({"itap": 1.90, "ite_p": 2.10, "ite_n": 2.05, "itx_p": 2.20, "itx_n": 2.15},
                                     abs=1e-12)
    assert st["drift"] == pytest.approx(0.0, abs=1e-12)
    g = BENCH.THR_GROUPS
    want = {"trim": [_thresholds(g[i])[0] for i in (0, 1, 2, 3, 4)],
            "trimo": [_thresholds(g[i])[1] for i in (0, 1, 2, 3, 4)],
            "lvl": [_thresholds(g[i])[2] for i in (0, 1, 2)],
            "trimx": [_thresholds(g[i])[2] for i in (3, 1, 4)]}
    for k, v in want.items():
        assert st["thr_run"][k] == pytest.approx(v, abs=1e-7), k
    assert st["thr_codes"] == {"trim": [1, 64, 127, 32, 96], "trimo": [1, 64, 127, 32, 96], "lvl": [12, 32, 52],
                               "trimx": [1, 64, 127]}
    # the mid codes' group (1) holds every slicer at its own mid code, the one the offsets are read at
    assert BENCH.THR_GROUPS[1] == {"trime": 64, "trimo": 64, "lvl": 32, "trimx": 64}
    # the even slicer's thresholds are not the odd's: each list from its own summer and preamplifier
    assert not np.allclose(st["thr_run"]["trim"], st["thr_run"]["trimo"], atol=1e-4)


def test_static_h1_sign_and_factor():
    assert _static(h1=-H1)["h1"] == pytest.approx(-H1, abs=1e-9)
    assert _static(h1=2 * H1)["h1"] == pytest.approx(2 * H1, abs=1e-9)


def test_static_holds_must_be_plus_minus_plus():
    # the holds' order swapped (the odd decision at -1, +1, -1): refused, not read as h1 of the other sign
    slots = BENCH.static_schedule()[0]
    swapped = [(k, (i[0], -i[1]), t0, t1, c, -lev) if k in ("dec", "tap") else (k, i, t0, t1, c, lev)
               for k, i, t0, t1, c, lev in slots]
    with pytest.raises(ValueError, match="holds for h1"):
        _static(slots=swapped)


def test_static_odd_decision_checked():
    # the decision after a pulse the wrong way, or too small, or not held during its hold: each refused
    for bad in ({1: 0.3}, {0: -0.3}, {2: 0.02}):
        with pytest.raises(ValueError, match="decision after"):
            _static(dec_q=bad)
    for bad in ({1: 0.3}, {0: 0.01}):
        with pytest.raises(ValueError, match="not held"):
            _static(hold_q=bad)


def test_static_garbled_fails():
    t, w, slots = _static_run()
    args = (slots, BENCH.THR_GROUPS, BENCH.THR_READS, BENCH.THR_LEVELS.size)
    for k in ("se", "qo", "itap"):
        with pytest.raises(ValueError):
            meas.static_figures(t, {x: v for x, v in w.items() if x != k}, *args)
    bad = dict(w, ito=w["ito"].copy())
    bad["ito"][100] = np.nan
    with pytest.raises(ValueError):
        meas.static_figures(t, bad, *args)
    with pytest.raises(ValueError):
        meas.static_figures(t[::-1], w, *args)
    # a threshold slot missing from the run
    with pytest.raises(ValueError):
        meas.static_figures(t, w, [s for s in slots if s[1] != (2, 5)], *args[1:])


# ---- the DACs' transient and DC sweep ----------------------------------------------------------------------------
T_SLOT = 1e-9
T_FIRST = 0.2e-9


def _dac_run(n_codes, cur, sign=1, extra=None, n_slots=128, run_slots=None):
    """The dacs transient's current: code k = j // (n_slots / n_codes) held flat through slot j (extra(t, t0, t1, k): an
    addition within a code's slots), its sign as the deck reads it (the DAC's figure is sign x the current); the run
    goes on to run_slots slots (n_slots unless given), the last code held."""
    per = n_slots // n_codes
    run_slots = n_slots if run_slots is None else run_slots
    t = np.arange(0, T_FIRST + run_slots * T_SLOT + 0.1e-9, 2 * PS)
    i = np.zeros(t.size)
    for k in range(n_codes):
        t0 = T_FIRST + k * per * T_SLOT
        t1 = t0 + per * T_SLOT if k < n_codes - 1 else t[-1] + 1.0
        s = (t >= t0) & (t < t1)
        i[s] = sign * cur[k]
        if extra is not None:
            i[s] += sign * extra(t[s], t0, t0 + per * T_SLOT, k)
    return t, i


def test_dac_slots_known_answer_one_and_two_slots_a_code():
    # os: 128 codes, one slot each; the 7-bit trim and error trim DACs: 128 codes, two slots each (256 slots); the 6-bit
    # level DAC: 64 codes, two slots each over the first 128 slots of that deck (the bench's counts)
    assert BENCH.DAC_CODES == {"os": 128, "tap": 64, "trim": 128, "lvl": 64, "trimx": 128}
    assert BENCH.DAC_PER == {"os": 1, "tap": 2, "trim": 2, "lvl": 2, "trimx": 2}
    assert BENCH.dac_n_slots(("os",)) == 128 and BENCH.dac_n_slots(("trim", "lvl", "trimx")) == 256
    for key, sign in (("os", 1), ("trim", -1), ("trimx", 1), ("lvl", -1)):
        n = BENCH.DAC_CODES[key]
        n_slots = n * BENCH.DAC_PER[key]
        cur = 2e-6 * np.arange(n) * (1 + 0.002 * np.arange(n)) - 2e-6 * (n // 2)
        t, i = _dac_run(n, cur, sign, n_slots=n_slots, run_slots=256)
        got, worst = meas.dac_slots(t, i, sign, n, n_slots, T_FIRST, T_SLOT, name=key)
        assert got.size == n and got == pytest.approx(cur, rel=0, abs=1e-12)
        assert worst[0] == pytest.approx(0, abs=1e-9)
    # read with the other slot count, the codes come out wrong
    cur = 2e-6 * np.arange(128)
    t, i = _dac_run(128, cur)
    got, _ = meas.dac_slots(t, i, 1, 64, 128, T_FIRST, T_SLOT)
    assert not np.allclose(got, cur[:64], atol=1e-9)
    # a 7-bit trim read as one slot a code over 128 slots: each code the one of half its code, wrong
    cur = 2e-6 * np.arange(128) - 128e-6
    t, i = _dac_run(128, cur, n_slots=256)
    got, _ = meas.dac_slots(t, i, 1, 128, 128, T_FIRST, T_SLOT)
    assert got[100] == pytest.approx(cur[50], rel=0, abs=1e-12)


def test_dac_slots_lsb_is_the_largest_current_over_the_dacs_own_code_count():
    # a 7-bit trim (128 codes, offset binary: the largest current 64 steps): its LSB for the check is the largest
    # current over 128 (half a step); 0.3 of a step still moving at one code is 0.6 of that LSB: refused at the half LSB
    # allowed, while the same run read with the LSB over 64 (one step, os's) passes at 0.3
    n = 128
    step = 2.8125e-6
    cur = step * (np.arange(n) - 64)
    big = np.max(np.abs(cur))
    t, i = _dac_run(n, cur, 1, _ramp(90, 0.3 * step, 0.7, 0.85), n_slots=256)
    with pytest.raises(ValueError, match="moved by 0.6"):
        meas.dac_slots(t, i, 1, n, 256, T_FIRST, T_SLOT)
    got, worst = meas.dac_slots(t, i, 1, n, 256, T_FIRST, T_SLOT, lsb_codes=64)
    assert worst[1] == 90 and worst[0] == pytest.approx(0.3 * step / (big / 64), rel=0, abs=0.01)
    # the bench's LSB code counts: each trim's and the level's own code count, os's 64
    assert BENCH.DAC_LSB_CODES == {"os": 64, "trim": 128, "lvl": 64, "trimx": 128}
    # the floor scales with the count: a largest current of 100 x the floor passes over 64, fails over 128
    small = charac.CURRENT_FLOOR_A * 100 * np.linspace(-1, 1, 64)
    t, i = _dac_run(64, small)
    meas.dac_slots(t, i, 1, 64, 128, T_FIRST, T_SLOT)
    with pytest.raises(ValueError, match="128 x the floor"):
        meas.dac_slots(t, i, 1, 64, 128, T_FIRST, T_SLOT, lsb_codes=128)


def _pwl_level(text, pin, t):
    """The code source of pin at time t (0 or 1), from its pwl in a deck's text."""
    ln = [l for l in text.splitlines() if l.startswith("vc_%s " % pin)][0]
    w = ln[ln.index("pwl(") + 4:-1].split()
    ts = np.array([float(x) for x in w[0::2]])
    vs = np.array([1.0 if x == "{vddl}" else 0.0 for x in w[1::2]])
    return float(np.interp(t, ts, vs))


def test_dacs_decks_step_every_code_of_each_dac():
    """The dacs transients: the os deck 128 slots of one os code each; the trim and level deck 256 slots, each 7-bit
    trim (7 pins) at code j // 2 in slot j, the 6-bit level (6 pins) at j // 2 over the first 128 slots, then at 63."""
    vn = {"bo_p": 2.3, "bo_n": 2.3, "itap": 1.9, "ite_p": 2.4, "ite_n": 2.4, "itx_p": 2.4, "itx_n": 2.4}
    env = {"header": "h", "netlist": "n"}
    for keys, n_slots in ((("os",), 128), (("trim", "lvl", "trimx"), 256)):
        text, _, t_stop = BENCH.deck_dacs(env, vn, keys)
        assert t_stop == pytest.approx(0.2e-9 + n_slots * BENCH.T_DAC, rel=0, abs=1e-15)
        assert ("tran 5p %.4e " % t_stop) in text
        for key in keys:
            bus = BENCH.DAC_BUS[key]
            width = 6 if key == "lvl" else 7
            assert "vc_%s%d " % (bus, width - 1) in text and "vc_%s%d " % (bus, width) not in text
            for j in range(n_slots):
                t_end = 0.2e-9 + (j + 1) * BENCH.T_DAC - 1e-12
                got = sum(int(_pwl_level(text, "%s%d" % (bus, k), t_end)) << k for k in range(width))
                want = j if key == "os" else (j // 2 if key != "lvl" else min(j // 2, 63))
                assert got == want, (key, j, got)
    # each trim DAC's instance has its 7 code pins (the error slicer's with the dfe's own instance parameters)
    text = BENCH.deck_dacs(env, vn, ("trim", "lvl", "trimx"))[0]
    xtr = [l.split() for l in text.splitlines() if l.startswith(("xtr ", "xtx ", "xlv "))]
    assert {f[0]: f[1:8] for f in xtr if f[0] != "xlv"} == {"xtr": ["trime%d" % k for k in range(7)],
                                                          "xtx": ["trimx%d" % k for k in range(7)]}
    assert [f[1:7] for f in xtr if f[0] == "xlv"] == [["lvl%d" % k for k in range(6)]]
    assert [f for f in xtr if f[0] == "xtx"][0][-1] == "ifs=320u"


def _ramp(code, height, frm, to):
    """A current still moving at one code: height (A) at frm of its slots, 0 from to on, linear between."""
    def f(t, t0, t1, k):
        if k != code:
            return 0.0 * t
        x = (t - t0) / (t1 - t0)
        return height * np.clip((to - x) / (to - frm), 0, 1)
    return f


def test_dac_slots_settling_limit_and_window():
    n = 64
    cur = 2e-6 * np.arange(n)
    lsb = cur[-1] / 64
    # 0.4 LSB still moving at 70 % of the slots and flat over the last 10 %: passes, read from the flat part
    t, i = _dac_run(n, cur, 1, _ramp(20, 0.4 * lsb, 0.7, 0.85))
    got, worst = meas.dac_slots(t, i, 1, n, 128, T_FIRST, T_SLOT)
    assert worst[1] == 20 and worst[0] == pytest.approx(0.4, abs=0.01)
    assert got[20] == pytest.approx(cur[20], abs=0.01 * lsb)                # the mean of the last 10 %, not of 30 %
    # 0.6 LSB: over the half LSB allowed
    t, i = _dac_run(n, cur, 1, _ramp(20, 0.6 * lsb, 0.7, 0.85))
    with pytest.raises(ValueError, match="moved by 0.6"):
        meas.dac_slots(t, i, 1, n, 128, T_FIRST, T_SLOT)
    # 2 LSB between 70 % and 88 % of the slots, flat from there: the last 30 % sees it (a last 10 % would not)
    t, i = _dac_run(n, cur, 1, _ramp(33, 2 * lsb, 0.7, 0.88))
    with pytest.raises(ValueError, match="code 33"):
        meas.dac_slots(t, i, 1, n, 128, T_FIRST, T_SLOT)


def test_dac_slots_garbled_fails():
    cur = 2e-6 * np.arange(64)
    t, i = _dac_run(64, cur)
    with pytest.raises(ValueError, match="floor"):
        meas.dac_slots(t, i * 1e-9, 1, 64, 128, T_FIRST, T_SLOT)         # no DAC
    with pytest.raises(ValueError):
        meas.dac_slots(t[: t.size // 2], i[: t.size // 2], 1, 64, 128, T_FIRST, T_SLOT)   # the run ends early
    with pytest.raises(ValueError):
        meas.dac_slots(t, i, 1, 48, 128, T_FIRST, T_SLOT)                # not a whole number of slots a code
    with pytest.raises(ValueError):
        meas.dac_slots(t, i, 0.5, 64, 128, T_FIRST, T_SLOT)
    bad = i.copy()
    bad[7] = np.inf
    with pytest.raises(ValueError):
        meas.dac_slots(t, bad, 1, 64, 128, T_FIRST, T_SLOT)


def test_dc_currents_monotonic_check_and_sign():
    k = np.arange(64, dtype=float)
    lsb = 25e-6
    cur = lsb * k * (1 + 0.002 * k)
    tab = np.column_stack([k, -cur, k])                                 # the tap DAC's current reads negative
    assert meas.dc_currents(tab, 64, -1) == pytest.approx(cur, abs=1e-15)
    # a fall from code 19 to 20 of 0.2 LSB: over the 0.1 LSB allowed; of 0.05 LSB: passes
    for fall, ok in ((0.2, False), (0.05, True)):
        c = cur.copy()
        c[20:] -= c[20] - c[19] + fall * lsb
        dip = np.column_stack([k, -c, k])
        if ok:
            assert meas.dc_currents(dip, 64, -1) == pytest.approx(c, abs=1e-15)
        else:
            with pytest.raises(ValueError, match="falls"):
                meas.dc_currents(dip, 64, -1)
    with pytest.raises(ValueError):
        meas.dc_currents(tab, 64, 1)                                    # the wrong sign: falling all the way
    with pytest.raises(ValueError):
        meas.dc_currents(tab[:63], 64, -1)


def _cur():
    c = np.arange(64, dtype=float)
    c7 = np.arange(128, dtype=float)
    return {"os": 1e-6 * np.arange(128) * (1 + 0.001 * np.arange(128)), "tap": 1e-5 * c * (1 - 0.003 * c),
            "trim": 2e-6 * c7 * (1 + 0.002 * c7) - 128e-6, "lvl": 5e-6 * c - 160e-6,
            "trimx": 3e-6 * c7 * (1 - 0.001 * c7) - 192e-6}


def test_code_lists_known_answer():
    cur = _cur()
    os_codes = (1, 64, 127)
    os_run = 0.3 * cur["os"][list(os_codes)] / cur["os"][127] - 0.15
    thr_codes = {"trim": [1, 64, 127], "trimo": [1, 64, 127], "lvl": [8, 32, 56], "trimx": [1, 64, 127]}
    lin = {"trim": (40.0, 2e-3, "trim"), "trimo": (-35.0, -1e-3, "trim"), "lvl": (1000.0, 5e-3, "lvl"),
           "trimx": (30.0, 0.0, "trimx")}
    thr_run = {k: a * cur[dac][thr_codes[k]] + b for k, (a, b, dac) in lin.items()}
    res = meas.code_lists(cur, os_codes, os_run, H1, 32, thr_codes, thr_run)
    assert np.allclose(res["os_v"], 0.3 * cur["os"] / cur["os"][127] - 0.15, atol=1e-12, rtol=0)
    tap = np.array(res["tap_v"])
    assert tap[32] == pytest.approx(H1, abs=1e-12) and tap[0] == 0.0
    assert tap[63] == pytest.approx(H1 * cur["tap"][63] / cur["tap"][32], abs=1e-12)       # h1's sign and scale
    for k, (a, b, dac) in lin.items():
        # each through its own DAC's current: the odd slicer's trim through the trim DAC's, the error slicer's own
        assert np.allclose(res["_thr_" + k], a * cur[dac] + b, atol=1e-12, rtol=0), k
        assert len(res["_thr_" + k]) == (64 if k == "lvl" else 128), k
    assert np.allclose(meas.code_lists(cur, os_codes, os_run, -H1, 32, thr_codes, thr_run)["tap_v"], -tap, atol=1e-15)
    with pytest.raises(ValueError):
        meas.code_lists({k: v for k, v in cur.items() if k != "tap"}, os_codes, os_run, H1, 32, thr_codes, thr_run)
    with pytest.raises(ValueError):
        meas.code_lists(cur, os_codes, os_run, H1, 32, {k: v for k, v in thr_codes.items() if k != "trimo"}, thr_run)
    with pytest.raises(ValueError):
        meas.code_lists(cur, os_codes, os_run, H1, 0, thr_codes, thr_run)   # no tap current at code 0 to scale by


def test_slicer_lists_each_slicer_its_own():
    c = np.arange(64, dtype=float)
    c7 = np.arange(128, dtype=float)
    # the three 7-bit trims about their mid code 64, the 6-bit level about its 32
    thr = {"trim": 2.65e-3 + 1.1e-3 * (c7 - 64), "trimo": -1.2e-3 + 0.9e-3 * (c7 - 64),
           "lvl": 4e-3 + 6e-3 * (c - 32), "trimx": 4e-3 + 0.8e-3 * (c7 - 64)}
    vals, notes = meas.slicer_lists(thr, 1.25)
    assert np.allclose(vals["trim_v"], thr["trim"] - thr["trim"][64], rtol=0, atol=1e-15)      # the even slicer's
    assert np.allclose(vals["trimo_v"], thr["trimo"] - thr["trimo"][64], rtol=0, atol=1e-15)
    assert np.allclose(vals["lvl_v"], thr["lvl"] - thr["lvl"][32], rtol=0, atol=1e-15)
    assert np.allclose(vals["trimx_v"], thr["trimx"] - thr["trimx"][64], rtol=0, atol=1e-15)
    assert [len(vals[k]) for k in ("trim_v", "trimo_v", "trimx_v", "lvl_v")] == [128, 128, 128, 64]
    # the trim lists' ends: code 0 64 steps below the mid code, code 127 63 above (the sign: a higher code raises it)
    assert vals["trim_v"][0] == pytest.approx(-64 * 1.1e-3, rel=0, abs=1e-15)
    assert vals["trim_v"][127] == pytest.approx(63 * 1.1e-3, rel=0, abs=1e-15)
    assert vals["trimx_v"][127] == pytest.approx(63 * 0.8e-3, rel=0, abs=1e-15)
    assert vals["off_even_v"] == pytest.approx(-2.65e-3 / 1.25, rel=0, abs=1e-15)
    assert vals["off_odd_v"] == pytest.approx(1.2e-3 / 1.25, rel=0, abs=1e-15)
    assert vals["off_err_v"] == pytest.approx(-4e-3 / 1.25, rel=0, abs=1e-15)
    assert len(notes) == 1 and "2.6500e-03 / -1.2000e-03 / 4.0000e-03 V" in notes[0]
    assert "(trim 64; the error slicer at level 32, trim 64)" in notes[0] and "trim 32" not in notes[0]
    # each list's mid code the bench's (its MID and bus widths)
    assert meas.MID_CODES == {"trim": BENCH.MID["trime"], "trimo": BENCH.MID["trimo"], "trimx": BENCH.MID["trimx"],
                              "lvl": BENCH.MID["lvl"]} == {"trim": 64, "trimo": 64, "trimx": 64, "lvl": 32}
    w = dict(BENCH.BUSES)
    assert meas.N_CODES == {"trim": 1 << w["trime"], "trimo": 1 << w["trimo"], "trimx": 1 << w["trimx"],
                            "lvl": 1 << w["lvl"]} == {"trim": 128, "trimo": 128, "trimx": 128, "lvl": 64}
    # the error slicer's lists from deck errthr where it ran; its offset stays the static deck's
    dc = {"lvl": 3e-3 + 6.1e-3 * (c - 32), "trimx": 3e-3 + 0.75e-3 * (c7 - 64)}
    v2, notes2 = meas.slicer_lists(thr, 1.25, dc, (8, 32, 56), (1, 64, 127))
    assert np.allclose(v2["lvl_v"], dc["lvl"] - dc["lvl"][32], rtol=0, atol=1e-15)
    assert np.allclose(v2["trimx_v"], dc["trimx"] - dc["trimx"][64], rtol=0, atol=1e-15)
    assert v2["off_err_v"] == vals["off_err_v"] and v2["trim_v"] == vals["trim_v"]
    # errthr less static: level 0.1 mV a code from 32 (-3.20 at 0, +3.10 at 63), trim -0.05 mV a code from 64 (+3.20 at
    # 0, -3.15 at 127); at the static codes 1, 64, 127 of the trim +3.15, +0.00, -3.15 mV
    assert len(notes2) == 2 and "level -3.20 .. +3.10 mV" in notes2[0] and "trim -3.15 .. +3.20 mV" in notes2[0]
    assert "at trim codes [1, 64, 127]: +3.15, +0.00, -3.15 mV" in notes2[0]
    assert "threshold at mid 3.0000e-03 V against the static deck's 4.0000e-03 V" in notes2[0]
    # 6-bit trim lists (64 codes) hold no mid code 64: refused
    with pytest.raises(ValueError):
        meas.slicer_lists(dict(thr, trim=thr["trim"][:64]), 1.25)
    with pytest.raises(ValueError):
        meas.slicer_lists({k: v for k, v in thr.items() if k != "trimo"}, 1.25)
    with pytest.raises(ValueError):
        meas.slicer_lists(thr, 0.0)


# ---- the noise deck ------------------------------------------------------------------------------------------------
F = 10 ** (6 + np.arange(0, int(20 * np.log10(20e9 / 1e6)) + 1) / 20)


def _noise_tabs(n0, g=1.22, kb=1.07, fb=30e9, ks=1.22, fs=20e9, ko=1.2, fo=19e9):
    """Output noise at the summer that is white at its input, n0[tag] / g (V/sqrt(Hz)); the summer's gain g flat in the
    noise runs' AC but at mid, where the buffer's and both summers' are one-pole responses (and the output noise follows
    the summer's)."""
    tabs = {}
    for tag in ("min", "mid", "max"):
        if tag == "mid":
            hs, hb, ho = (k / (1 + 1j * F / fp) for k, fp in ((ks, fs), (kb, fb), (ko, fo)))
        else:
            hs = hb = ho = np.full(F.size, g, dtype=complex)
        n = np.column_stack([F, n0[tag] * np.abs(hs) / g])
        tabs[tag] = (n, np.column_stack([F, hs.real, hs.imag, hb.real, hb.imag, ho.real, ho.imag]))
    return tabs


def test_noise_worst_code_in_both_orders_and_the_fits():
    up = {"min": 1.1e-8, "mid": 1.3e-8, "max": 1.5e-8}
    down = {"min": 1.5e-8, "mid": 1.3e-8, "max": 1.1e-8}
    for n0, worst in ((up, "max"), (down, "min")):
        r = meas.noise_figures(_noise_tabs(n0), (10e6, 15e9))
        want = 1.5e-8 / 1.22 * np.sqrt(F[-1] - F[0])
        assert r["worst"] == worst and r["noise_in_v_rms"] == pytest.approx(want, rel=1e-9, abs=0)
        assert r["vals"]["min" if worst == "max" else "max"] == pytest.approx(want * 1.1 / 1.5, rel=1e-9, abs=0)
    assert r["buf"].k == pytest.approx(1.07, rel=1e-3) and r["buf"].fp1 == pytest.approx(30e9, rel=1e-2)
    assert r["sum"].k == pytest.approx(1.22, rel=1e-3) and r["sum"].fp1 == pytest.approx(20e9, rel=1e-2)
    assert r["odd"].fp1 == pytest.approx(19e9, rel=1e-2)


def test_noise_garbled_or_no_stage_fails():
    n0 = {"min": 1.1e-8, "mid": 1.3e-8, "max": 1.5e-8}
    good = _noise_tabs(n0)
    with pytest.raises(ValueError):
        meas.noise_figures({k: v for k, v in good.items() if k != "max"}, (10e6, 15e9))
    short = dict(good, min=(good["min"][0][:-10], good["min"][1]))          # the noise run ends early
    with pytest.raises(ValueError, match="ranges differ"):
        meas.noise_figures(short, (10e6, 15e9))
    with pytest.raises(ValueError, match="one-pole"):
        meas.noise_figures(_noise_tabs(n0, kb=0.005), (10e6, 15e9))           # a buffer gain under the floor
    with pytest.raises(ValueError):
        meas.noise_figures(dict(good, mid=(good["mid"][0], good["mid"][1][:, :5])), (10e6, 15e9))


# ---- deck errthr ---------------------------------------------------------------------------------------------------
def _errthr_run(thr, hp=0.33):
    holds = BENCH.errthr_schedule()[0]
    t, d = [0.0], [thr["lvl"][32]]
    for key in ("lvl", "trimx"):
        for code, t0, t1 in holds[key]:
            ts = np.linspace(t0, t1, 21)[1:]
            t += list(ts)
            d += [thr[key][code]] * ts.size
    t, d = np.array(t), np.array(d)
    a = np.column_stack([t, d, np.zeros(t.size), 2 * d])
    fh = F[(F >= 1e6) & (F <= 20e9)]
    h = np.column_stack([fh, np.full(fh.size, hp), np.zeros(fh.size)])
    n_s = np.column_stack([fh, np.full(fh.size, 10e-9)])
    n_o = np.column_stack([fh, hp * np.sqrt(10e-9 ** 2 + 4e-9 ** 2) * np.ones(fh.size)])
    return h, a, n_o, n_s, holds


def test_errthr_known_answer_and_gain_check():
    c = np.arange(64, dtype=float)
    c7 = np.arange(128, dtype=float)
    thr = {"lvl": -0.2 + 6e-3 * c, "trimx": -0.045 + 0.7e-3 * c7}
    h, a, n_o, n_s, holds = _errthr_run(thr)
    assert [len(holds["lvl"]), len(holds["trimx"])] == [65, 129]
    r = meas.errthr_figures(h, a, n_o, n_s, holds, 1.0, 0.02, 1e-4)
    assert r["hp"] == pytest.approx(0.33, abs=1e-12)
    assert np.allclose(r["lvl"], thr["lvl"], atol=1e-12) and np.allclose(r["trimx"], thr["trimx"], atol=1e-12)
    assert len(r["lvl"]) == 64 and len(r["trimx"]) == 128
    # the bench's mid codes and counts given explicitly read the same; the trim read with the 6-bit mid and count fails
    r2 = meas.errthr_figures(h, a, n_o, n_s, holds, 1.0, 0.02, 1e-4, mid={"lvl": 32, "trimx": 64},
                             n={"lvl": 64, "trimx": 128})
    assert np.array_equal(r2["trimx"], r["trimx"]) and np.array_equal(r2["lvl"], r["lvl"])
    with pytest.raises(ValueError, match="trimx"):
        meas.errthr_figures(h, a, n_o, n_s, holds, 1.0, 0.02, 1e-4, mid={"lvl": 32, "trimx": 32},
                            n={"lvl": 64, "trimx": 64})
    df = h[-1, 0] - h[0, 0]
    assert r["sln"] == pytest.approx(4e-9 * np.sqrt(df), rel=1e-6, abs=0)          # its own, the summer's taken out
    assert r["at_d"] == pytest.approx(10e-9 * np.sqrt(df), rel=1e-6, abs=0)
    for bad_h in (np.column_stack([h[:, 0], np.full(h.shape[0], 0.005), h[:, 2]]),        # a gain under the floor
                  np.column_stack([h[:, 0], h[:, 1], 0.1 * np.ones(h.shape[0])])):          # not a real gain
        with pytest.raises(ValueError, match="gain"):
            meas.errthr_figures(bad_h, a, n_o, n_s, holds, 1.0, 0.02, 1e-4)
    with pytest.raises(ValueError):
        meas.errthr_figures(h, a[:, :3], n_o, n_s, holds, 1.0, 0.02, 1e-4)
    with pytest.raises(ValueError):
        meas.errthr_figures(h, a, n_o, n_s, {"lvl": holds["lvl"]}, 1.0, 0.02, 1e-4)
    with pytest.raises(ValueError, match="frequencies"):
        meas.errthr_figures(h, a, n_o, n_s[:-3], holds, 1.0, 0.02, 1e-4)


# ---- the pulse deck ------------------------------------------------------------------------------------------------
def _shape(x, tail=0.0):
    p = np.where(x > 0, x / 50e-12 * np.exp(-x / 50e-12), 0.0)
    return p + tail * np.exp(-1) * (x > 1e-9)


def test_pulse_figures_known_answer_and_decay():
    t = np.arange(0, 15e-9, 1 * PS)
    amp = BENCH.TX_AMP
    tv, ta = BENCH.PULSE_SLOTS[0][2], BENCH.PULSE_SLOTS[1][2]
    v = 0.2 + amp * (0.3 * _shape(t - tv) - 0.04 * _shape(t - ta))
    vic, ext, pk, tail = meas.pulse_figures(t, v, tv, ta, amp, BENCH.PULSE_DT, BENCH.PULSE_LEN)
    x = np.arange(vic.size) * BENCH.PULSE_DT
    assert vic.size == 1280 and np.max(np.abs(vic - 0.3 * _shape(x))) < 1e-4
    assert np.max(np.abs(ext + 0.04 * _shape(x))) < 1e-4                 # the aggressor's, its sign kept
    assert pk == pytest.approx(0.3 * np.exp(-1), rel=1e-3)
    # a tail at 1 % of the peak passes; at 5 % the response has not decayed (the limit is 2 %)
    meas.pulse_figures(t, 0.3 * amp * _shape(t - tv, 0.01), tv, ta, amp, BENCH.PULSE_DT, BENCH.PULSE_LEN)
    with pytest.raises(ValueError, match="decayed"):
        meas.pulse_figures(t, 0.3 * amp * _shape(t - tv, 0.05), tv, ta, amp, BENCH.PULSE_DT, BENCH.PULSE_LEN)
    with pytest.raises(ValueError):
        meas.pulse_figures(t[:5000], v[:5000], tv, ta, amp, BENCH.PULSE_DT, BENCH.PULSE_LEN)   # ends early


# ---- the slicer decks ----------------------------------------------------------------------------------------------
TAU, T0 = 3 * PS, 12 * PS
D_OF = {0.03: (0.020, 0.022), 0.01: (0.008, 0.0085), 0.003: (0.0028, 0.0031), 0.001: (0.0009, 0.0011)}


def _clock(t, ck0):
    return np.sin(2 * np.pi * 5e9 * (t - ck0))


def _sens_run(late=None, back=None, first_right=True, order=1):
    """The sensitivity deck: d at each decision alternating in sign (|d| from D_OF, its two decisions in order or
    reversed), q crossing into d's sign at T0 + TAU ln(1/|d|) after the edge in a 2 ps ramp; late: {decision: the
    crossing's delay}; back: {decision}: q falls back to 0.5 of its swing before the period's end."""
    _, sens, _, t_stop = BENCH.slicer_schedule("sens")
    t = np.arange(0, t_stop, 0.5 * PS)
    ck = _clock(t, BENCH.CK0)
    se = np.zeros(t.size)
    q = np.full(t.size, 0.3 if first_right else -0.3)
    seen = {}
    for n, (te, amp) in enumerate(sens):
        j = seen.get(amp, 0)
        seen[amp] = j + 1
        d = D_OF[amp][::order][j] * (1 if n % 2 == 0 else -1)
        s = (t >= te - 100 * PS) & (t < te + 100 * PS)
        se[s] = d
        tc = te + (late or {}).get(n, T0 + TAU * np.log(1 / abs(d)))
        prev = q[np.searchsorted(t, te)]
        if n == 0 and first_right and np.sign(prev) == np.sign(d):
            continue                                    # already right: no crossing
        w = t >= te
        q[w] = np.sign(d) * 0.3 * np.clip((t[w] - tc) / (1 * PS), -1, 1)
        if n in (back or ()):
            q[t >= te + 150 * PS] = np.sign(d) * 0.15
    return t, ck, se, q, sens


def test_slicer_sens_known_answer_worst_clock_to_q_in_both_orders():
    for order in (1, -1):
        t, ck, se, q, sens = _sens_run(order=order)
        rows, (sv, ckq, tau, amp, bound) = meas.slicer_sens_figures(t, ck, se, q, sens, BENCH.T_CK)
        assert rows[0][2] is None and rows[0][3]                # the first decision: q already right, untimed
        assert amp == 0.001 and bound and sv == pytest.approx(0.0009, abs=1e-12)
        assert ckq == pytest.approx(T0 + TAU * np.log(1 / 0.0009), abs=0.01 * PS)     # the worst, not 0.6 ps less
        assert tau == pytest.approx(TAU, abs=0.01 * PS)


def test_slicer_sens_half_period_and_end_checks():
    # the last decision crosses 120 ps after its edge (past half a period) but ends right: not resolved in time, so
    # the sensitivity is the next amplitude up, no longer a bound (q starts on the wrong side: every decision timed)
    t, ck, se, q, sens = _sens_run(late={7: 120 * PS}, first_right=False)
    rows, (sv, ckq, tau, amp, bound) = meas.slicer_sens_figures(t, ck, se, q, sens, BENCH.T_CK)
    assert not rows[7][3] and amp == 0.003 and not bound and sv == pytest.approx(0.0028, abs=1e-12)
    assert ckq == pytest.approx(T0 + TAU * np.log(1 / 0.0028), abs=0.01 * PS)
    # right at half a period, at half its swing by the period's end: not resolved either
    t, ck, se, q, sens = _sens_run(back={6}, first_right=False)
    rows, (sv, ckq, tau, amp, bound) = meas.slicer_sens_figures(t, ck, se, q, sens, BENCH.T_CK)
    assert not rows[6][3] and amp == 0.003


def test_slicer_sens_an_untimed_decision_in_the_fit_is_left_out():
    # the first decision untimed (q already right) among the tau fit's rows (the three smallest amplitudes that passed:
    # 0.03 .. 0.003 when 0.001 fails, as at ss_hot in the run at 432aaac): left out of the fit, no 0 ps in it; the
    # slope is the timed rows' (a 0 ps counted would have made it several times steeper)
    t, ck, se, q, sens = _sens_run(late={7: 120 * PS})
    rows, (sv, ckq, tau, amp, bound) = meas.slicer_sens_figures(t, ck, se, q, sens, BENCH.T_CK)
    assert rows[0][2] is None and amp == 0.003 and not bound
    assert tau == pytest.approx(TAU, abs=0.01 * PS)
    assert ckq == pytest.approx(T0 + TAU * np.log(1 / 0.0028), abs=0.01 * PS)


def test_slicer_sens_edges_and_garbled_input():
    t, ck, se, q, sens = _sens_run()
    # a clock 50 ps off its schedule: no crossing near the edges
    with pytest.raises(ValueError, match="crossing"):
        meas.slicer_sens_figures(t, _clock(t, BENCH.CK0 + 50 * PS), se, q, sens, BENCH.T_CK)
    with pytest.raises(ValueError):
        meas.slicer_sens_figures(t, ck, se[:-1], q, sens, BENCH.T_CK)
    with pytest.raises(ValueError):
        meas.slicer_sens_figures(t, ck, se, q, [], BENCH.T_CK)
    bad = q.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        meas.slicer_sens_figures(t, ck, se, bad, sens, BENCH.T_CK)


RAMPS = (50 * PS, 70 * PS, 40 * PS, 60 * PS)


def _loop_run(ramps=RAMPS):
    """The loop deck: at each scheduled odd edge the even summer's output steps by 60 mV (alternating in sign) in a
    linear ramp of ramps[k]: within 10 % of its step after 0.9 ramps[k]."""
    _, _, loop, t_stop = BENCH.slicer_schedule("loop")
    t = np.arange(0, t_stop, 0.5 * PS)
    ck = _clock(t, BENCH.CK0)
    se = np.full(t.size, -0.03)
    for k, ev in enumerate(loop):
        s0 = -0.03 if k % 2 == 0 else 0.03
        w = t >= ev
        se[w] = s0 - 2 * s0 * np.clip((t[w] - ev) / ramps[k], 0, 1)
    return t, ck, se, loop


def test_loop_known_answer_worst_in_both_orders():
    for ramps in (RAMPS, RAMPS[::-1]):
        t, ck, se, loop = _loop_run(ramps)
        r = meas.loop_figures(t, ck, se, loop, BENCH.T_CK, BENCH.LOOP_STEP_MIN)
        assert r["loops"] == pytest.approx([0.9 * x for x in ramps], abs=0.01 * PS)
        assert r["dfe_loop_s"] == pytest.approx(0.9 * 70 * PS, abs=0.01 * PS)          # the worst, not 36 ps
        assert r["steps"] == pytest.approx([0.06, -0.06, 0.06, -0.06], abs=1e-12)
        assert r["kinds"] == ["odd-slicer"] * 4                                      # ck falling at each


def test_loop_no_step_or_garbled_fails():
    t, ck, se, loop = _loop_run()
    with pytest.raises(ValueError, match="no feedback step"):
        meas.loop_figures(t, ck, np.full(t.size, 0.01), loop, BENCH.T_CK, BENCH.LOOP_STEP_MIN)
    # a 20 mV step: under the loop's least step
    with pytest.raises(ValueError):
        meas.loop_figures(t, ck, se / 3, loop, BENCH.T_CK, BENCH.LOOP_STEP_MIN)
    with pytest.raises(ValueError):
        meas.loop_figures(t, ck, se, [], BENCH.T_CK, BENCH.LOOP_STEP_MIN)
    with pytest.raises(ValueError):
        meas.loop_figures(t, ck[:-5], se, loop, BENCH.T_CK, BENCH.LOOP_STEP_MIN)


def test_the_characterisation_exits_non_zero_on_a_failed_run(tmp_path):
    """benches/charac.py with a stand-in ngspice that reports an error: 'charac: FAILED' and exit code 1, no parameter
    file; the same with a stand-in that writes a garbled table."""
    import stat
    import subprocess
    import sys
    bindir = tmp_path / "bin"
    bindir.mkdir()
    hdr, net = tmp_path / "h.spice", tmp_path / "n.spice"
    hdr.write_text("*\n")
    net.write_text("*\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "CHARAC_"))}
    env.update(PATH=str(bindir) + os.pathsep + os.environ["PATH"], SIGNOFF_HEADER=str(hdr), SIGNOFF_NETLIST=str(net),
               PDK_ROOT=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="2.5", SIGNOFF_VDDL="1.2")
    for n, script in enumerate(("echo 'Error: no such thing'\nexit 1\n",
                                "echo 'not a table' > pulse.txt\necho DONE\n")):
        fake = bindir / "ngspice"
        fake.write_text("#!/bin/sh\n" + script)
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        out = tmp_path / ("p%d.txt" % n)
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "charac.py"), "--only", "pulse", "--dev-dir",
                            str(tmp_path / ("run%d" % n)), "--out", str(out)], env=env, capture_output=True, text=True,
                           cwd=ROOT)
        assert p.returncode == 1 and "charac: FAILED" in p.stderr, p.stderr
        assert not out.exists()


# ---- the bench's readings end to end: benches/charac.py's meas_* on stand-in runs that write the decks' tables ------
# (the stand-in replaces ngspice and the settling pass; each table in the column order the deck's wrdata writes, from
# the generators above: so the bench's column names, signs, slot times and arguments to charac_meas are checked too)

def _write(path, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


C64 = np.arange(64, dtype=float)
C128 = np.arange(128, dtype=float)
DAC_FIG = {"os": 1e-6 * C128 - 64e-6, "trim": 2e-6 * C128 - 128e-6, "lvl": 5e-6 * C64 - 160e-6,
           "trimx": 3e-6 * C128 - 192e-6, "tap": 1e-5 * C64 * (1 - 0.003 * C64)}
OS_A, OS_B = 250.0, 0.004                  # ugbuf's output at an os code: OS_A x the DAC's current + OS_B


def _tables(rd, name):
    """Write the tables the deck `name` writes; returns the log's text."""
    b = BENCH
    if name == "dc_os":
        cd = np.array(b.OS_CODES, dtype=float)
        _write(os.path.join(rd, "dc_os.txt"), [cd, OS_A * DAC_FIG["os"][list(b.OS_CODES)] + OS_B, cd])
        return "R vnode 0 2.31 2.29\nDONE\n"
    if name == "static":
        t, w, _ = _static_run()
        cols = [t] + [w[k] for k in ("se", "ite", "itx", "qo", "itap", "ite_p", "ite_n", "itx_p", "itx_n", "so", "ito")]
        _write(os.path.join(rd, "static.txt"), cols)
    elif name.startswith("dacs_"):
        keys = name[5:].split("_")
        # each DAC at code (slot // slots a code) from the deck's first slot, its last code held to the run's end
        n_slots = max(b.DAC_CODES[k] * b.DAC_PER[k] for k in keys)
        t = np.arange(0, 0.2e-9 + n_slots * b.T_DAC + 0.05e-9, 20 * PS)
        cols = [t]
        for k in keys:
            per = b.DAC_PER[k]
            j = np.clip(((t - 0.2e-9) // (per * b.T_DAC)).astype(int), 0, b.DAC_CODES[k] - 1)
            cols.append(b.DAC_CUR[k][1] * DAC_FIG[k][j])
        _write(os.path.join(rd, name + ".txt"), cols)
    elif name == "dc_tap":
        _write(os.path.join(rd, "dc_tap.txt"), [C64, b.DAC_CUR["tap"][1] * DAC_FIG["tap"], C64])
    elif name == "errthr":
        h, a, n_o, n_s, _ = _errthr_run(ERR_THR)
        _write(os.path.join(rd, "errthr.txt"), [a[:, k] for k in range(4)])
        _write(os.path.join(rd, "sln_h"), [h[:, k] for k in range(3)])
        _write(os.path.join(rd, "sln_o"), [n_o[:, 0], n_o[:, 1]])
        _write(os.path.join(rd, "sln_s"), [n_s[:, 0], n_s[:, 1]])
    elif name == "slicer_sens":
        t, ck, se, q, _ = _sens_run()
        _write(os.path.join(rd, name + ".txt"), [t, ck, se, q])
    elif name == "slicer_loop":
        t, ck, se, _ = _loop_run()
        _write(os.path.join(rd, name + ".txt"), [t, ck, se, np.zeros(t.size)])          # q is not read there
    elif name == "pulse":
        t = np.arange(0, 15e-9, 1 * PS)
        tv, ta = b.PULSE_SLOTS[0][2], b.PULSE_SLOTS[1][2]
        v = b.TX_AMP * (0.3 * _shape(t - tv) - 0.04 * _shape(t - ta))
        _write(os.path.join(rd, "pulse.txt"), [t, v, 2 * v])
    elif name == "noise":
        for tag, (n, a) in _noise_tabs({"min": 1.1e-8, "mid": 1.3e-8, "max": 1.5e-8}).items():
            _write(os.path.join(rd, "noise_" + tag), [n[:, 0], n[:, 1]])
            _write(os.path.join(rd, "nsum_" + tag), [a[:, k] for k in range(7)])
    else:
        raise AssertionError("no stand-in for deck %s" % name)
    return "DONE\n"


ERR_THR = {"lvl": -0.2 + 6e-3 * C64, "trimx": -0.045 + 0.7e-3 * C128}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    from ilink import charac_ng as ng
    ran = []

    def run(rundir, name, text, outputs=(), end_s=None, stop_also=None):
        ran.append(name)
        return _tables(rundir, name), 0.0

    def settled(rd, name, text, outputs, log, **kw):
        BENCH.STARTS[name] = "op"
        return run(rd, name, text, outputs)
    monkeypatch.setattr(ng, "run", run)
    monkeypatch.setattr(BENCH, "run_settled", settled)
    BENCH.STARTS.clear()
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    yield env, str(tmp_path), ran
    BENCH.STARTS.clear()


def test_bench_codes_readings(stand_in):
    env, rd, ran = stand_in
    res = BENCH.meas_codes(env, rd, lambda n, w: None)
    assert ran == ["dc_os", "static", "dacs_os", "dacs_trim_lvl_trimx", "dc_tap", "errthr"]
    assert np.allclose(res["os_v"], OS_A * DAC_FIG["os"] + OS_B, atol=1e-12, rtol=0)
    tap = np.array(res["tap_v"])
    assert np.allclose(tap, H1 * DAC_FIG["tap"] / DAC_FIG["tap"][BENCH.TAP_H1], atol=1e-12, rtol=0)   # h1's sign
    te, to, tx = (np.array(x) for x in _thresholds({"trime": C128, "trimo": C128, "lvl": 32, "trimx": 64}))
    assert len(res["_thr_trim"]) == len(res["_thr_trimo"]) == len(res["_thr_trimx"]) == 128
    assert np.allclose(res["_thr_trim"], te, atol=1e-7, rtol=0)                     # the even slicer's
    assert np.allclose(res["_thr_trimo"], to, atol=1e-7, rtol=0)                    # the odd slicer's
    assert np.allclose(res["_thr_lvl"], _thresholds({"trime": 0, "trimo": 0, "lvl": C64, "trimx": 64})[2], atol=1e-7,
                       rtol=0)
    assert np.allclose(res["_thr_trimx"], _thresholds({"trime": 0, "trimo": 0, "lvl": 32, "trimx": C128})[2],
                       atol=1e-7, rtol=0)
    assert np.allclose(res["_thr_lvl_dc"], ERR_THR["lvl"], atol=1e-12) and np.allclose(res["_thr_trimx_dc"],
                                                                                         ERR_THR["trimx"], atol=1e-12)
    assert res["slicer_noise_v_rms"] == pytest.approx(4e-9 * np.sqrt(F[-1] - F[0]), rel=1e-6, abs=0)
    assert "h1 at tap code 32: 5.0000e-02 V" in res["_notes"][1] and "gain 0.520" in res["_notes"][2]
    # the static deck's trim codes, the errthr note's end and mid codes of each list (the 7-bit trim's 0, 64, 127)
    assert "thresholds at d at trim codes [1, 64, 127, 32, 96]: " in res["_notes"][2]
    assert "at the error slicer's own trim codes [1, 64, 127] (level at mid)" in res["_notes"][2]
    err = [n for n in res["_notes"] if n.startswith("errthr (lvl_v, trimx_v)")]
    assert len(err) == 1
    assert ("%.4e V at level code 0, %.4e at 32, %.4e at 63; %.4e V at trim code 0, %.4e at 64, %.4e at 127;" % (
        ERR_THR["lvl"][0], ERR_THR["lvl"][32], ERR_THR["lvl"][63], ERR_THR["trimx"][0], ERR_THR["trimx"][64],
        ERR_THR["trimx"][127])) in err[0]


def test_bench_slicer_pulse_and_noise_readings(stand_in):
    env, rd, ran = stand_in
    s = BENCH.meas_slicer(env, rd, lambda n, w: None)
    assert s["slicer_sens_v"] == pytest.approx(0.0009, abs=1e-12)
    assert s["slicer_ckq_s"] == pytest.approx(T0 + TAU * np.log(1 / 0.0009), rel=0, abs=0.01 * PS)
    assert s["slicer_tau_s"] == pytest.approx(TAU, rel=0, abs=0.01 * PS)
    assert s["dfe_loop_s"] == pytest.approx(0.9 * max(RAMPS), rel=0, abs=0.01 * PS)
    assert "2.00e-02 untimed y" in s["_notes"][0]
    p = BENCH.meas_pulse(env, rd, lambda n, w: None)
    x = np.arange(len(p["pulse_victim_v"])) * BENCH.PULSE_DT
    assert np.max(np.abs(np.array(p["pulse_victim_v"]) - 0.3 * _shape(x))) < 1e-4
    assert np.max(np.abs(np.array(p["pulse_fext_v"]) + 0.04 * _shape(x))) < 1e-4
    n = BENCH.meas_noise(env, rd, lambda n, w: None)
    assert n["noise_in_v_rms"] == pytest.approx(1.5e-8 / 1.22 * np.sqrt(F[-1] - F[0]), rel=1e-9, abs=0)
    assert n["buf_k"] == pytest.approx(1.07, rel=1e-3) and n["sum_k"] == pytest.approx(1.22, rel=1e-3)
    assert n["sum_p_hz"] == pytest.approx(20e9, rel=1e-2) and n["buf_p_hz"] == pytest.approx(30e9, rel=1e-2)
