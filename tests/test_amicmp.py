"""Tests of the AMI-against-lane eye comparison (py/ilink/amicmp.py), on signals whose answer is known.

The pad waveform is the one tests/test_ami.py sends: a PRBS7 victim and a PRBS9 aggressor through the
pulse responses of the stand-in parameter file (tests/cases/model/, a hand-written test input). Each test
would fail on one slip: the AMI's instants taken at the clock times without UI/2, a factor in the
heights, the even and odd summers swapped, the error taken against the AMI's height or from one summer
only, the pads swapped, a NaN or a missing file turned into a figure.
"""
import ctypes
import os
import subprocess

import numpy as np
import pytest

from ilink import amicmp, charac
from ilink.prbs import prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "model", "standin_tt.params")
UI = 100e-12
SPB = 32
TS = UI / SPB
ROW = 1600
NBITS = 600
T_MIN, T_MAX = 10e-9, 58e-9
CODES = dict(c1rs=4, c1cs=4, c2rs=4, c2cs=4, tap=24, os=64, trime=64, trimo=64)
P = charac.read_params(STANDIN)


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    b = tmp_path_factory.mktemp("ami")
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "ami"), "B=%s" % b], check=True, capture_output=True)
    return str(b / "ilinkctlerx_rx.so")


def pulse(key):
    v = P[key]
    return np.interp(np.arange(ROW) * TS, np.arange(v.size) * P["pulse_dt_s"], v, right=0.0)


def impulse(key):
    p = P["tx_amp_v"] * pulse(key)
    step = np.zeros(ROW)
    for k in range(0, ROW, SPB):
        step[k:] += p[:ROW - k]
    return np.diff(np.concatenate(([0.0], step))) / TS


def prbs_wave(nbits):
    """As tests/test_ami.py: the pads of a PRBS7 victim and a PRBS9 aggressor, bit 0 leaving at t = 0."""
    a = 2.0 * prbs(7, nbits, 0x7F) - 1
    b = 2.0 * prbs(9, nbits, 0x1FF) - 1
    pv, pf = pulse("pulse_victim_v"), pulse("pulse_fext_v")
    w = np.zeros(nbits * SPB + ROW)
    for k in range(nbits):
        w[k * SPB:k * SPB + ROW] += P["tx_amp_v"] * (a[k] * pv + b[k] * pf)
    t = np.arange(nbits * SPB) * TS
    return t, w[:nbits * SPB], ((a + 1) / 2).astype(np.uint8)


def direct(lib, wave, codes):
    """AMI_Init and AMI_GetWave called directly through pyibis-ami (test_ami.py's host), with test_ami.py's
    impulse rows; returns (instants, samples there, AMI_Init's figures)."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    m = AMIModel(lib)
    h = np.concatenate([impulse("pulse_victim_v"), impulse("pulse_fext_v")])
    d = {"root_name": "ilinkctlerx_rx", "params_file": STANDIN, "corner": "tt", "dfe_mode": "fixed",
         "ctle1_code": codes["c1rs"] + 8 * codes["c1cs"], "ctle2_code": codes["c2rs"] + 8 * codes["c2cs"],
         "tap_code": codes["tap"], "os_code": codes["os"], "trime_code": codes["trime"],
         "trimo_code": codes["trimo"]}
    ini = AMIModelInitializer(d, channel_response=(ctypes.c_double * h.size)(*h), row_size=ROW, num_aggressors=1,
                              sample_interval=ctypes.c_double(TS), bit_time=ctypes.c_double(UI))
    m.initialize(ini)
    s = m.ami_params_out
    figs = amicmp.init_figures(s.decode() if isinstance(s, bytes) else str(s))
    out, clocks, _ = m.getWave(np.array(wave, dtype=float), bits_per_call=NBITS)
    c = np.array(clocks)
    end = np.flatnonzero(c == -1.0)
    c = c[:end[0]] if end.size else c
    inst = c + UI / 2
    return inst, np.interp(inst, np.arange(out.size) * TS, out), figs


def direct_eye(inst, v, bits, parity):
    """The eye of the instants of one parity inside the window, the lag found by brute force."""
    j = np.arange(inst.size)
    sel = (j % 2 == parity) & (inst > T_MIN) & (inst < T_MAX)
    n0 = np.round(inst[sel] / UI).astype(int)
    agree = [np.mean((v[sel] > 0) == (bits[n0 - lag] == 1)) for lag in range(0, 60)]
    lag = int(np.argmax(agree))
    assert agree[lag] == 1.0
    d = bits[n0 - lag] == 1
    return v[sel][d].min() - v[sel][~d].max(), lag


def run(lib, t, w, bits, t_even, codes=CODES, **kw):
    return amicmp.ami_summer_eyes(lib, STANDIN, codes, t, w, bits, 0.0, UI, T_MIN, T_MAX, t_even, **kw)


# ---- known answer: the AMI called directly ------------------------------------------------------------
def test_known_answer_equals_getwave_called_directly(lib):
    t, w, bits = prbs_wave(NBITS)
    inst, v, figs = direct(lib, w, CODES)
    h0, lag0 = direct_eye(inst, v, bits, 0)
    h1, lag1 = direct_eye(inst, v, bits, 1)
    # the lane's even instants 20 ps after the AMI's even ones
    r = run(lib, t, w, bits, inst[0::2] + 20e-12, corner="tt")
    assert r["grid_t0"] == 0.0 and r["even_parity"] == 0
    assert r["offset_even_s"] == pytest.approx(-20e-12, abs=1e-15)
    assert r["height_even"] == pytest.approx(h0, rel=1e-9)
    assert r["height_odd"] == pytest.approx(h1, rel=1e-9)
    assert (r["lag_even"], r["lag_odd"]) == (lag0, lag1)
    assert r["n_even"] == r["n_odd"] == 240 and r["n_ones_even"] + r["n_zeros_even"] == 240
    assert np.allclose(r["t_inst"], inst[:r["t_inst"].size], rtol=0, atol=1e-16)
    # the PRBS eye is no lower than the AMI's own peak-distortion eye, and not twice it
    pd = figs["eye_height_pd_mv"] * 1e-3
    assert r["init"]["eye_height_pd_mv"] == figs["eye_height_pd_mv"]
    for h in (r["height_even"], r["height_odd"]):
        assert pd <= h < 1.6 * pd


def test_twice_the_pads_twice_the_heights(lib):
    # tap code 32 is h1 = 0 in the stand-in: with the DFE's fixed h1 the feedback would not scale
    codes = dict(CODES, tap=32)
    assert P["tap_v"][32] == 0.0
    t, w, bits = prbs_wave(NBITS)
    inst, _, _ = direct(lib, w, codes)
    r1 = run(lib, t, w, bits, inst[0::2], codes=codes)
    r2 = run(lib, t, 2 * w, bits, inst[0::2], codes=codes)
    for k in ("height_even", "height_odd"):
        assert r1[k] > 0.01
        assert r2[k] / r1[k] == pytest.approx(2.0, rel=0.02)


def test_even_and_odd_follow_the_lanes_even_instants(lib):
    t, w, bits = prbs_wave(NBITS)
    inst, v, _ = direct(lib, w, CODES)
    h0, _ = direct_eye(inst, v, bits, 0)
    h1, _ = direct_eye(inst, v, bits, 1)
    assert abs(h0 - h1) > 0.01 * h0                  # unequal, so a swap shows
    ra = run(lib, t, w, bits, inst[0::2] - 10e-12)
    rb = run(lib, t, w, bits, inst[1::2] - 10e-12)  # the lane's even summer takes the other bits
    assert (ra["height_even"], ra["height_odd"]) == pytest.approx((h0, h1), rel=1e-9)
    # the grid starts one UI later, so the AMI's own even summer is again the one named even
    assert rb["grid_t0"] == pytest.approx(UI, abs=1e-15) and rb["even_parity"] == 0
    assert (rb["height_even"], rb["height_odd"]) == pytest.approx((h1, h0), rel=1e-3)


def test_data_starting_between_grid_points(lib):
    """The lane's data starts at t_data0 = 12.3 UI after an idle on uneven time points: the AMI's grid must
    start on a bit boundary of the data (its sampling phase is the cursor's phase from a bit's start)."""
    t, w, bits = prbs_wave(NBITS)
    inst, v, _ = direct(lib, w, CODES)
    h0, _ = direct_eye(inst, v, bits, 0)
    h1, _ = direct_eye(inst, v, bits, 1)
    td0 = 12.3 * UI
    pre = np.sort(np.random.default_rng(1).uniform(0.0, td0 - TS, 200))
    t2 = np.concatenate((pre, td0 + t))
    w2 = np.concatenate((np.zeros(pre.size), w))
    r = amicmp.ami_summer_eyes(lib, STANDIN, CODES, t2, w2, bits, td0, UI, td0 + T_MIN, td0 + T_MAX,
                               td0 + inst[0::2] + 5e-12)
    assert r["grid_t0"] == pytest.approx(0.3 * UI, abs=1e-15)
    assert (r["height_even"], r["height_odd"]) == pytest.approx((h0, h1), rel=1e-6)


@pytest.mark.parametrize("first", [0, 1])
def test_split_eyes_unequal_heights_in_either_order(first):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 400).astype(np.uint8)
    t_data0, lag = 1e-9, 5
    k = np.arange(300)
    inst = t_data0 + 12e-12 + (k + 20) * UI
    # the lane's even instants sit beside the instants of parity `first`
    lane_even = (k % 2) == first
    t_even = inst[lane_even] + 15e-12
    d = bits[np.round((inst - t_data0) / UI).astype(int) - lag]
    amp = np.where(lane_even, 0.030, 0.020) * (1 + 0.1 * (k % 3))
    v = (2.0 * d - 1) * amp
    r = amicmp.split_eyes(inst, v, k, bits, t_data0, UI, inst[10], inst[-10], t_even)
    assert r["height_even"] == pytest.approx(0.060)
    assert r["height_odd"] == pytest.approx(0.040)
    assert r["lag_even"] == r["lag_odd"] == lag
    assert r["even_parity"] == first
    assert r["offset_even_s"] == pytest.approx(-15e-12, abs=1e-15)


# ---- the error figure ---------------------------------------------------------------------------------
def test_eye_error_pct_picks_the_worst_in_both_orders():
    assert amicmp.eye_error_pct((0.033, 0.020), (0.030, 0.025)) == pytest.approx(20.0)
    assert amicmp.eye_error_pct((0.020, 0.033), (0.025, 0.030)) == pytest.approx(20.0)
    # against the lane's height, not the AMI's (25 %, not 20 %), either sign
    assert amicmp.eye_error_pct((0.025, 0.030), (0.020, 0.030)) == pytest.approx(25.0)
    assert amicmp.eye_error_pct((0.030, 0.015), (0.030, 0.020)) == pytest.approx(25.0)
    assert amicmp.eye_error_pct({"height_even": 0.030, "height_odd": 0.018}, {"even": 0.030, "odd": 0.020}) \
        == pytest.approx(10.0)


@pytest.mark.parametrize("ami, lane", [
    ((0.03, 0.03), (0.0, 0.03)), ((0.03, 0.03), (0.03, -0.01)), ((0.03, 0.03), (float("nan"), 0.03)),
    ((0.03, 0.03), (0.03, float("inf"))), ((float("nan"), 0.03), (0.03, 0.03)), ((0.03,), (0.03, 0.03)),
    ({"even": 0.03}, (0.03, 0.03)),
])
def test_eye_error_pct_refuses(ami, lane):
    with pytest.raises(ValueError):
        amicmp.eye_error_pct(ami, lane)


# ---- bad input fails, never a figure -------------------------------------------------------------------
def test_bad_input_raises(lib, tmp_path):
    t, w, bits = prbs_wave(NBITS)
    te = np.arange(0.0, t[-1], 2 * UI)
    bad = w.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        run(lib, t, bad, bits, te)
    with pytest.raises(ValueError, match="empty"):
        run(lib, np.array([]), np.array([]), bits, te)
    with pytest.raises(ValueError, match="no such file"):
        amicmp.ami_summer_eyes(str(tmp_path / "none.so"), STANDIN, CODES, t, w, bits, 0.0, UI, T_MIN, T_MAX, te)
    with pytest.raises(ValueError, match="no such file"):
        amicmp.ami_summer_eyes(lib, str(tmp_path / "none.params"), CODES, t, w, bits, 0.0, UI, T_MIN, T_MAX, te)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(open(STANDIN).read().replace("sum_k = 1.2", "sum_k = 1.2.3"))
    with pytest.raises(ValueError, match="sum_k"):
        amicmp.ami_summer_eyes(lib, str(garbled), CODES, t, w, bits, 0.0, UI, T_MIN, T_MAX, te)
    notlib = tmp_path / "not.so"
    notlib.write_text("not a library")
    with pytest.raises(ValueError, match="does not load"):
        amicmp.ami_summer_eyes(str(notlib), STANDIN, CODES, t, w, bits, 0.0, UI, T_MIN, T_MAX, te)
    # the AMI's own refusal comes through with its message
    with pytest.raises(RuntimeError, match="corner"):
        run(lib, t, w, bits, te, corner="ss_hot")
    # swapped pads: the samples do not follow the PRBS
    with pytest.raises(ValueError, match="do not follow"):
        run(lib, t, -w, bits, te)
    with pytest.raises(ValueError):
        run(lib, t, w, bits, np.array([]))
    with pytest.raises(ValueError, match="c1cs"):
        run(lib, t, w, bits, te, codes=dict(CODES, c1cs=8))
    with pytest.raises(ValueError, match="ui_s"):
        amicmp.ami_summer_eyes(lib, STANDIN, CODES, t, w, bits, 0.0, 2 * UI, T_MIN, T_MAX, te)


def test_split_eyes_at_exactly_half_a_ui():
    # AMI instants exactly half a UI after bit boundaries (its statistical-eye centre on a UI/64 grid),
    # each moved by a rounding-sized time: the subsets must each follow one bit sequence
    rng = np.random.default_rng(4)
    bits = rng.integers(0, 2, 400).astype(np.uint8)
    t_data0, lag = 1e-9, 5
    k = np.arange(300)
    inst = t_data0 + (k + 20.5) * UI + rng.choice([-1e-22, 1e-22], k.size)
    d = bits[k + 20 - lag]
    v = (2.0 * d - 1) * np.where(k % 2 == 0, 0.030, 0.020)
    t_even = inst[k % 2 == 0] + 3e-12
    r = amicmp.split_eyes(inst, v, k, bits, t_data0, UI, inst[10], inst[-10], t_even)
    assert r["height_even"] == pytest.approx(0.060, abs=1e-6)
    assert r["height_odd"] == pytest.approx(0.040, abs=1e-6)
    assert r["agree_even"] == 1.0 and r["agree_odd"] == 1.0
    assert r["lag_even"] == r["lag_odd"] == lag


def test_ami_codes_stage_code_is_rs_plus_eight_cs():
    # the trims are 7-bit codes (0..127): 100 and 127 are taken
    c = amicmp.ami_codes({"c1rs": 3, "c1cs": 5, "c2rs": 6, "c2cs": 1, "tap": 18, "os": 62, "trime": 100,
                          "trimo": 127})
    assert c == {"ctle1_code": 43, "ctle2_code": 14, "tap_code": 18, "os_code": 62, "trime_code": 100,
                 "trimo_code": 127}
    for bad in ({"c1rs": 8}, {"tap": 64}, {"os": -1}, {"trime": 1.0}, {"trimo": True}, {"trime": 128},
                {"trimo": 128}, {"trimo": -1}):
        codes = {"c1rs": 0, "c1cs": 7, "c2rs": 0, "c2cs": 7, "tap": 1, "os": 64, "trime": 64, "trimo": 64}
        codes.update(bad)
        with pytest.raises(ValueError):
            amicmp.ami_codes(codes)
    with pytest.raises(ValueError):
        amicmp.ami_codes({"c1rs": 0})


def test_split_eyes_takes_one_instant_a_ui():
    """Instants one UI apart (and within 0.1 % of it) are split; instants 1.5 UI apart, or one instant 2 ps off
    its place, are refused as not one a UI."""
    rng = np.random.default_rng(4)
    bits = rng.integers(0, 2, 700).astype(np.uint8)
    t_data0, lag = 1e-9, 5
    k = np.arange(300)

    def split(inst):
        d = bits[np.round((inst - t_data0) / UI).astype(int) - lag]
        v = (2.0 * d - 1) * 0.03
        return amicmp.split_eyes(inst, v, k, bits, t_data0, UI, inst[10], inst[-10], inst[::2] + 15e-12)

    inst = t_data0 + 12e-12 + (k + 20) * UI
    assert split(inst)["height_even"] == pytest.approx(0.06, rel=0, abs=1e-12)
    assert split(t_data0 + 12e-12 + (k + 20) * UI * (1 + 4e-4))["lag_even"] == lag
    with pytest.raises(ValueError, match="one a UI"):
        split(t_data0 + 12e-12 + (k + 20) * 1.5 * UI)
    off = inst.copy()
    off[100] += 2e-12
    with pytest.raises(ValueError, match="one a UI"):
        split(off)
