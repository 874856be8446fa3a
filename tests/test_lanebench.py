"""Tests of the lane bench's plan and segment analysis (py/ilink/lanebench.py) and of benches/lane.py's deck.

Each would fail on one slip of the bench: the code pins MSB first, the trim's sign in the error threshold,
a failed training accepted, the summers swapped, the error check on the odd summer, the best AMI segment
printed, the aggressor's alignment dropped, the sampling phase's offset or sign, a development setting let
into a signed run."""
import os
import re

import numpy as np
import pytest

from ilink import charac
from ilink import lanebench as lb
from ilink import lanemeas as lm
from ilink import prbs
import scriptload  # noqa: E402

UI = 100e-12
T_CK = 200e-12
ORDER = ["c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]
WIDTHS = {"c1rs": 3, "c1cs": 3, "c2rs": 3, "c2cs": 3, "os": 7, "tap": 6, "trime": 7, "trimo": 7, "trimx": 7,
          "lvl": 6}


def load_lane():
    return scriptload.load("benches/lane.py", "lane_bench")


def test_code_pins_lsb_first():
    pins = dict(lb.code_pins({"tap": (6, 0b000110), "os": (7, 0b1000001)}, ["tap", "os"]))
    assert [pins["tap%d" % k] for k in range(6)] == [0, 1, 1, 0, 0, 0]
    assert [pins["os%d" % k] for k in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lb.code_pins({"tap": (6, 64)}, ["tap"])
    with pytest.raises(ValueError):
        lb.code_pins({"tap": (6, 3)}, ["tap", "os"])


def model_fig(**kw):
    fig = {"code_%s" % b: "1" for b in ORDER}
    fig.update({"code_lvl": "53", "code_tap": "2", "code_os": "65", "train_done": "1", "train_us": "6.5",
                "margin_1e12_ui": "0.57", "agg_edge_offset_ps": "6.250", "sample_phase_ps": "1234.50"})
    fig.update(kw)
    return fig


def test_model_plan_takes_the_models_codes_alignment_and_phase():
    p = lb.model_plan(model_fig(code_trime="100", code_trimx="127"), ORDER, WIDTHS, UI)
    assert p["codes"]["lvl"] == (6, 53) and p["codes"]["os"] == (7, 65) and p["codes"]["tap"] == (6, 2)
    assert p["codes"]["trime"] == (7, 100) and p["codes"]["trimx"] == (7, 127) and p["codes"]["trimo"] == (7, 1)
    assert p["agg_delay_s"] == pytest.approx(6.25e-12, abs=1e-15)
    assert p["sample_phase_ps"] == pytest.approx(1234.5)


@pytest.mark.parametrize("bad", [{"train_done": "0"}, {"code_tap": "64"}, {"code_trimo": "128"}, {"code_lvl": "5.5"},
                                 {"agg_edge_offset_ps": "100.0"}, {"agg_edge_offset_ps": "-1"},
                                 {"sample_phase_ps": "nan"}, {"margin_1e12_ui": "x"}])
def test_model_plan_refuses(bad):
    with pytest.raises(ValueError):
        lb.model_plan(model_fig(**bad), ORDER, WIDTHS, UI)


def test_model_plan_a_failed_training_is_named():
    fig = model_fig(train_done="0")
    del fig["train_us"]                      # the model bench prints no train_us after a failed training
    with pytest.raises(ValueError, match="fail status"):
        lb.model_plan(fig, ORDER, WIDTHS, UI)


@pytest.mark.parametrize("key", ["train_done", "code_trimx", "sample_phase_ps", "agg_edge_offset_ps", "train_us"])
def test_model_plan_refuses_a_missing_figure(key):
    fig = model_fig()
    del fig[key]
    with pytest.raises(ValueError):
        lb.model_plan(fig, ORDER, WIDTHS, UI)


def test_error_threshold_level_plus_trim():
    # the level a 6-bit code (mid 32), the trim a 7-bit one (mid 64)
    params = {"lvl_v": 0.01 * (np.arange(64) - 32), "trim_v": 0.001 * (np.arange(128) - 64), "sum_k": 1.25,
              "off_err_v": 0.0, "trimx_v": 0.001 * (np.arange(128) - 64)}
    codes = {"lvl": (6, 53), "trimx": (7, 52)}
    # lvl_v[53] = +0.21 V, trimx_v[52] = -0.012 V: the trim lowers the threshold
    assert lb.error_threshold(params, codes) == pytest.approx(0.21 - 0.012, rel=0, abs=1e-12)
    assert lb.error_threshold(params, {"lvl": 20, "trimx": 85}) == pytest.approx(-0.12 + 0.021, rel=0, abs=1e-12)
    # a trim code past 63 reads its own entry: trimx_v[120] = +0.056 V
    assert lb.error_threshold(params, {"lvl": 32, "trimx": 120}) == pytest.approx(0.056, rel=0, abs=1e-12)
    # no trimx_v: refused (the even slicer's trim_v never stands for it)
    with pytest.raises(KeyError):
        lb.error_threshold({k: v for k, v in params.items() if k != "trimx_v"}, codes)
    # the error slicer's own trim (trimx_v), not the even slicer's; its offset at the summer
    # input, off_err_v = +4 mV, lowers the threshold at the summer's output by sum_k * 4 mV = 5 mV
    own = dict(params, trimx_v=0.002 * (np.arange(128) - 64), off_err_v=0.004)
    assert lb.error_threshold(own, codes) == pytest.approx(0.21 - 0.024 - 0.005)
    with pytest.raises(ValueError):
        lb.error_threshold(params, {"lvl": (6, 64), "trimx": (7, 1)})
    with pytest.raises(ValueError):
        lb.error_threshold(params, {"lvl": (6, 53), "trimx": (7, 128)})


def test_clock_delay_puts_the_instants_at_the_phase():
    for phase, offset, want in ((35.0, 25.0, 10.0), (15.0, 25.0, 90.0), (1234.5, 25.0, 9.5)):
        d = lb.clock_delay_ps(phase, offset, UI)
        assert d == pytest.approx(want)
        assert ((d + offset - phase) / 100.0) % 1.0 == pytest.approx(0.0, abs=1e-9)


def edges(t, ep, en):
    """Times where e_p - e_n crosses zero (the transmitter's 50 % points)."""
    d = np.asarray(ep) - np.asarray(en)
    return np.sort(np.concatenate((lm.crossings(t, d, 0.0, True), lm.crossings(t, d, 0.0, False))))


def test_tx_waves_delay_the_aggressor_only():
    t_data0 = 8e-9
    waves, victim = lb.tx_waves(200, 61, 200, 30e-12, t_data0, UI, 0x7F, 0x1FF)
    assert np.array_equal(victim, prbs.prbs(7, 261, 0x7F)[61:])
    ev = edges(*waves["vic"])
    ea = edges(*waves["agg"])
    ev, ea = ev[ev > t_data0], ea[ea > t_data0]
    assert np.allclose(((ev - t_data0) / UI) % 1.0, 0.0, atol=1e-6) or \
        np.allclose(((ev - t_data0) / UI + 0.5) % 1.0 - 0.5, 0.0, atol=1e-6)
    frac = ((ea - t_data0 - 30e-12) / UI + 0.5) % 1.0 - 0.5
    assert np.allclose(frac, 0.0, atol=1e-6)
    with pytest.raises(ValueError):
        lb.tx_waves(200, 0, 0, UI, t_data0, UI, 0x7F, 0x1FF)


def clock(t, t0=37e-12, amp=0.3):
    ph = 2 * np.pi * (t - t0) / T_CK
    return amp / 2 * np.sin(ph), -amp / 2 * np.sin(ph)


def analog_columns(a_even, a_odd, bits, t_data0=-3e-9, lag=12, t0=37e-12, n_inst=240):
    """se holds +-a_even (the bit) at the even instants and a fixed 0.05 V at the odd ones; so holds +-a_odd at
    the odd instants and -0.05 V at the even ones. Returns t, cols, and the even instants' samples."""
    tk = t0 + UI * np.arange(2 * n_inst)
    n = np.round((tk - t_data0) / UI).astype(int) - lag
    s = 2.0 * bits[n] - 1.0
    even = (np.arange(tk.size) % 2) == 0
    se = np.where(even, a_even * s, 0.05)
    so = np.where(~even, a_odd * s, -0.05)
    t = np.arange(tk[0], tk[-1], 0.5e-12)
    ckp, ckn = clock(t, t0)
    cols = {"se_p": np.interp(t, tk, se) / 2, "se_n": -np.interp(t, tk, se) / 2,
            "so_p": np.interp(t, tk, so) / 2 + 1.0, "so_n": -np.interp(t, tk, so) / 2 + 1.0,
            "ck_p": ckp, "ck_n": ckn}
    return t, cols, tk[even], se[even]


def test_analyse_analog_even_and_odd_summers_in_both_orders():
    bits = prbs.prbs(7, 600, 0x7F)
    thr = 0.0
    for a_even, a_odd in ((0.10, 0.06), (0.06, 0.10)):
        t, cols, t_ev, v_ev = analog_columns(a_even, a_odd, bits)
        # the error slicer's decisions from even instant 5 on, every fourth: right for the EVEN summer
        idx = 5 + 4 * np.arange(40)
        ebits = (v_ev[idx] > thr).astype(np.uint8).reshape(-1, 4)
        r = lb.analyse_analog(t, cols, bits, ebits, thr, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK,
                              e_lead=2e-9)
        assert r["even"].height == pytest.approx(2 * a_even, rel=1e-3)
        assert r["odd"].height == pytest.approx(2 * a_odd, rel=1e-3)
        assert r["echeck"]["e_errors"] == 0 and r["echeck"]["e_agree"] == 1.0 and r["echeck"]["e_checked"] == 40
        assert np.allclose(r["se"], cols["se_p"] - cols["se_n"])
    gone = dict(cols)
    del gone["so_n"]
    with pytest.raises(ValueError):
        lb.analyse_analog(t, gone, bits, ebits, thr, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK)


def test_the_error_check_is_on_the_even_summer():
    """At the even instants the odd summer sits at -0.05 V: judged there, every decision of 1 would disagree."""
    bits = prbs.prbs(7, 600, 0x7F)
    t, cols, t_ev, v_ev = analog_columns(0.10, 0.06, bits)
    idx = 5 + 4 * np.arange(40)
    ebits = (v_ev[idx] > 0.0).astype(np.uint8).reshape(-1, 4)
    assert 10 < ebits.sum() < 30
    r = lb.analyse_analog(t, cols, bits, ebits, 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9)
    assert r["echeck"]["e_agree"] == 1.0


def test_worst_ami_in_both_orders():
    a = {"ami_eye_error_pct": 6.3, "ami_eye_height_even": 0.240, "ami_eye_height_odd": 0.230,
         "ami_offset_even_ps": -2.0}
    b = {"ami_eye_error_pct": 8.2, "ami_eye_height_even": 0.210, "ami_eye_height_odd": 0.250,
         "ami_offset_even_ps": -3.5}
    assert lb.worst_ami([a, b]) == 1 and lb.worst_ami([b, a]) == 0
    for order in ([a, b], [b, a]):
        lines = lb.ami_lines(order)
        assert lines == ["ami_eye_error_pct = 8.20", "ami_eye_height_even_mv = 210.00",
                         "ami_eye_height_odd_mv = 250.00", "ami_offset_even_ps = -3.5"]
    with pytest.raises(ValueError):
        lb.worst_ami([a, dict(b, ami_eye_error_pct=float("nan"), ami_note="failed: x")])
    with pytest.raises(ValueError):
        lb.worst_ami([])


def test_sampling_phase_path_and_error():
    t = np.arange(0, 20e-9, 0.5e-12)
    t_data0 = 8e-9
    ckp, ckn = clock(t, t0=30e-12)                      # the pins' rising crossings at 30 ps + k T_CK
    t_even = 30e-12 + 15e-12 + T_CK * np.arange(1, 90)  # the slicers' clock 15 ps later
    r = lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 45.0, 10e-9, 19e-9)
    assert r["ck_path_ps"] == pytest.approx(15.0, abs=0.05)
    assert r["phase_error_ps"] == pytest.approx(0.0, abs=1e-6) and r["phase_ps"] == pytest.approx(45.0)
    r = lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 40.0, 10e-9, 19e-9)
    assert r["phase_error_ps"] == pytest.approx(5.0, abs=1e-6)
    # wrapped: asked for 1235 ps (35 ps modulo UI), sampled at 45
    r = lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 1235.0, 10e-9, 19e-9)
    assert r["phase_error_ps"] == pytest.approx(10.0, abs=1e-6) and r["phase_ps"] == pytest.approx(45.0)
    r = lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 95.0, 10e-9, 19e-9)
    assert r["phase_error_ps"] == pytest.approx(-50.0, abs=1e-6) or r["phase_error_ps"] == pytest.approx(50.0)
    r = lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 135.0, 10e-9, 19e-9)
    assert r["phase_error_ps"] == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(ValueError):
        lb.sampling_phase(t, ckp, ckn, t_even, t_data0, UI, 45.0, 30e-9, 40e-9)


def test_phase_lines_the_farthest_segment_in_both_orders():
    a = {"phase_ps": 47.0, "phase_error_ps": 2.0, "ck_path_ps": 15.0}
    b = {"phase_ps": 38.0, "phase_error_ps": -7.0, "ck_path_ps": 16.0}
    for order in ([a, b], [b, a]):
        assert lb.phase_lines(order) == ["lane_phase_ps = 38.00", "lane_phase_error_ps = -7.00",
                                         "ck_path_ps = 16.00"]
    with pytest.raises(ValueError):
        lb.phase_lines([a, dict(b, ck_path_ps=float("nan"))])


def test_a_signed_run_refuses_the_development_settings():
    opts = {"dev_dir": None, "bits": None, "segments": None, "phase_ps": None, "tap": None, "fixed_codes": False,
            "model_dir": None, "extra_include": []}
    signed = {"SIGNOFF_DIR": "/x"}
    assert lb.signed_run_refusals(signed, opts) == []
    assert set(lb.DEV_ENV) == {"LANE_TAP", "LANE_PHASE_PS", "LANE_BITS", "LANE_SEGMENTS"}
    for k in ("LANE_TAP", "LANE_PHASE_PS", "LANE_BITS", "LANE_SEGMENTS"):
        assert lb.signed_run_refusals(dict(signed, **{k: "3"}), opts) == [k]
        assert lb.signed_run_refusals(dict(signed, **{k: ""}), opts) == [k]
        assert lb.signed_run_refusals({k: "3"}, opts) == []          # a development run
    for k, v in (("extra_include", ["x.sp"]), ("fixed_codes", True), ("model_dir", "m"), ("tap", 0),
                 ("phase_ps", 0.0), ("bits", 100), ("segments", 1), ("dev_dir", "d")):
        assert lb.signed_run_refusals(signed, dict(opts, **{k: v})) == ["--" + k.replace("_", "-")]
        assert lb.signed_run_refusals({}, dict(opts, **{k: v})) == []


def test_dev_setting():
    assert lb.dev_setting(None, "LANE_BITS", 390, int, {}) == 390
    assert lb.dev_setting(None, "LANE_BITS", 390, int, {"LANE_BITS": "100"}) == 100
    assert lb.dev_setting(50, "LANE_BITS", 390, int, {"LANE_BITS": "100"}) == 50
    with pytest.raises(ValueError):
        lb.dev_setting(None, "LANE_BITS", 390, int, {"LANE_BITS": "ten"})


def test_lane_drives_7_bit_trims(tmp_path):
    """The slicers' trims are 7-bit codes (0..127, mid 64): the fixed codes hold them at 64 in 7 bits, the deck pins
    all 7 bits of each (64: bit 6 alone high), and a model bench's trim code past 63 reaches the plan in 7 bits."""
    lane = load_lane()
    for b in ("trime", "trimo", "trimx"):
        assert lane.FIXED_CODES[b] == (7, 64), (b, lane.FIXED_CODES[b])
    widths = {b: lane.FIXED_CODES[b][0] for b in lane.CODE_ORDER}
    plan = lb.model_plan(model_fig(code_trime="100", code_trimx="127"), lane.CODE_ORDER, widths, UI)
    assert plan["codes"]["trime"] == (7, 100) and plan["codes"]["trimx"] == (7, 127)
    deck = tmp_path / "lane.sp"
    lane.write_deck(str(deck), "h.sp", "n.sp", 120, {"codes": dict(lane.FIXED_CODES), "agg_delay_s": 0.0,
                                                     "ck_delay_ps": 20.0}, vic_offset=61, agg_offset=200, tmax="3.0p")
    text = deck.read_text().splitlines()
    for b in ("trime", "trimo", "trimx"):
        assert "rc_%s6 %s6 vddl 1k" % (b, b) in text
        assert all("rc_%s%d %s%d 0 1k" % (b, k, b, k) in text for k in range(6))


def test_lane_deck_pins_aggressor_and_clock(tmp_path):
    lane = load_lane()
    codes = dict(lane.FIXED_CODES)
    codes["tap"] = (6, 0b000110)
    plan = {"codes": codes, "agg_delay_s": 30e-12, "ck_delay_ps": 37.0}
    deck = tmp_path / "lane.sp"
    t_stop, t_data0, victim = lane.write_deck(str(deck), "h.sp", "n.sp", 120, plan, vic_offset=61, agg_offset=200,
                                              tmax="3.0p")
    text = deck.read_text().splitlines()
    assert "rc_tap0 tap0 0 1k" in text and "rc_tap1 tap1 vddl 1k" in text and "rc_tap2 tap2 vddl 1k" in text
    assert "rc_tap5 tap5 0 1k" in text
    src = [ln for ln in text if ln.startswith("vck5i_p ")][0]
    assert float(src.split()[-1].rstrip(")")) == pytest.approx((37.0 + lane.CK_SRC_PS) * 1e-12, abs=1e-16)
    srcq = [ln for ln in text if ln.startswith("vck5q_p ")][0]
    assert float(srcq.split()[-1].rstrip(")")) == pytest.approx((37.0 + 50.0 + lane.CK_SRC_PS) * 1e-12, abs=1e-16)

    def pwl_edges(name):
        pts = {}
        for leg in ("p", "n"):
            rows = [ln.replace(",", " ").replace(")", " ").split()[1:]
                    for ln in (tmp_path / ("tx_%s_%s.pwl" % (name, leg))).read_text().splitlines()]
            pts[leg] = np.array(rows, dtype=float)
        return edges(pts["p"][:, 0], pts["p"][:, 1], np.interp(pts["p"][:, 0], pts["n"][:, 0], pts["n"][:, 1]))
    # each leg's EMF is a behavioural source on its pwl file (no breakpoints), the reference starts with its kick
    for name in ("vic", "agg"):
        for leg in ("p", "n"):
            i = text.index("btx_%s_%s tx_%s_%s_e txcm v = pwl(time," % (name, leg, name, leg))
            assert text[i + 1] == ".include tx_%s_%s.pwl" % (name, leg)
            assert (tmp_path / ("tx_%s_%s.pwl" % (name, leg))).read_text().rstrip().endswith(")")
    assert not [ln for ln in text if ln.startswith("vtx_")]
    assert "iref vcc iref pwl(0 0 %.4e 100u)" % lane.T_RAMP in text
    ev, ea = pwl_edges("vic"), pwl_edges("agg")
    ev, ea = ev[ev > t_data0], ea[ea > t_data0]
    assert np.allclose(((ev - t_data0) / UI + 0.5) % 1.0 - 0.5, 0.0, atol=1e-4)
    assert np.allclose(((ea - t_data0 - 30e-12) / UI + 0.5) % 1.0 - 0.5, 0.0, atol=1e-4)
    assert np.array_equal(victim, prbs.prbs(7, 181, lane.PRBS7_SEED)[61:])
    # the analog vectors written, in the order the analysis names them
    wr = [ln for ln in text if ln.startswith("wrdata analog.txt ")][0].split()[2:]
    names = dict(zip([k for k, _ in lane.ANALOG_VECTORS], wr))
    assert len(wr) == len(lane.ANALOG_VECTORS)
    assert names == {"se_p": "v(xdut.xdfe.se_p)", "se_n": "v(xdut.xdfe.se_n)", "so_p": "v(xdut.xdfe.so_p)",
                     "so_n": "v(xdut.xdfe.so_n)", "ck_p": "v(xdut.k5i_p)", "ck_n": "v(xdut.k5i_n)",
                     "ivcc": "i(vcc)", "ivddl": "i(vddl)", "pad_p": "v(pad_p)", "pad_n": "v(pad_n)",
                     "ckpin_p": "v(ck5i_p)", "ckpin_n": "v(ck5i_n)"}
    assert set(lb.ANALOG) <= set(names)


def ami_tau(corner):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return charac.read_params(os.path.join(root, "ami", "ilinkctlerx_%s.params" % corner))["slicer_tau_s"]


def test_step_limit_from_the_slicers_regeneration():
    """The step limit from slicer_tau_s: the four corners' parameter files (ami/, the characterisation of a
    sign-off run: tau 1.2 to 4.1 ps in the run at 9b48150) give 3 ps at each; between them tau / 2 (8 ps: 4 ps,
    7 ps: 3.5 ps), 5 ps at most (20 ps), under 1 ps falling with tau (0.5 ps: 1.5 ps); not a number, zero, negative or
    more than half a UI is refused."""
    got = {c: lb.step_text(lb.step_limit_s(ami_tau(c))) for c in ("tt", "ss_cold", "ff_cold", "ss_hot")}
    assert got == {"tt": "3.0p", "ss_cold": "3.0p", "ff_cold": "3.0p", "ss_hot": "3.0p"}
    for tau, want in ((2.26e-12, 3.0e-12), (1.18e-12, 3.0e-12), (12.1e-12, 5.0e-12), (8e-12, 4.0e-12),
                      (7e-12, 3.5e-12), (6.25e-12, 3.1e-12), (20e-12, 5.0e-12), (0.5e-12, 1.5e-12),
                      (1.0e-12, 3.0e-12)):
        assert lb.step_limit_s(tau) == pytest.approx(want, rel=0, abs=1e-18)
    for bad in (float("nan"), 0.0, -2e-12, 51e-12, None, "x"):
        with pytest.raises(ValueError):
            lb.step_limit_s(bad)
    assert lb.slicer_tau({"slicer_tau_s": 2e-12}) == 2e-12
    with pytest.raises(ValueError):
        lb.slicer_tau({})
    with pytest.raises(ValueError):
        lb.step_text(float("nan"))


def test_lane_step_plan_and_the_decks_tran_line(tmp_path):
    """benches/lane.py's step: from the plan's slicer_tau_s (12 ps: 5 ps; tt's file: 3 ps), the rule's floor on
    the fixed codes (no characterisation); the deck's tran line carries the limit given, the retry (robust) its
    own whatever it is, and a deck with no limit is refused."""
    lane = load_lane()
    assert lane.step_plan({"slicer_tau_s": 12e-12})[0] == "5.0p"
    assert lane.step_plan({"slicer_tau_s": ami_tau("tt")})[0] == "3.0p"
    assert lane.step_plan({})[0] == "3.0p"
    with pytest.raises(ValueError):
        lane.step_plan({"slicer_tau_s": float("nan")})
    plan = {"codes": dict(lane.FIXED_CODES), "agg_delay_s": 0.0, "ck_delay_ps": 20.0}

    def tran(**kw):
        deck = tmp_path / "lane.sp"
        lane.write_deck(str(deck), "h.sp", "n.sp", 120, plan, **kw)
        return [ln for ln in deck.read_text().splitlines() if ln.startswith("tran ")][0].split()

    assert tran(tmax="5.0p")[4] == "5.0p" and tran(tmax="3.0p")[4] == "3.0p"
    assert tran(tmax="5.0p", robust=True)[4] == lane.TMAX_RETRY
    with pytest.raises(ValueError):
        tran()


def ck_waves(t, src_at, pin_lag, k5i_lag, duty=0.0, drift=0.0):
    """Differential sines of the source (rising crossings at src_at + k T_CK), the pins pin_lag later and k5i
    k5i_lag after the source; duty shifts k5i's rising crossings earlier and its falling ones later by
    asin(duty) / (2 pi) of a period; drift adds a delay growing by drift s a second."""
    def sine(lag):
        return np.sin(2 * np.pi * (t - src_at - lag) / T_CK)
    return sine(0.0), sine(pin_lag), np.sin(2 * np.pi * (t - src_at - k5i_lag - drift * t) / T_CK) + duty


def test_clock_path_delays_known_answer():
    """The source rising at 10 ps + k T_CK, the pins 0.45 ps later, k5i 10.5 ps after the source: 10.5 and 10.05 ps.
    With k5i's duty cycle off (a DC offset), its rising crossings come 3.2 ps early: the delay follows the rising
    ones (the falling ones would give 3.2 ps more). A delay that drifts, too few edges, NaN and unequal lengths are
    refused."""
    t = np.arange(0.0, 2.4e-9, 0.25e-12)
    src, pins, k5i = ck_waves(t, 10e-12, 0.45e-12, 10.5e-12)
    r = lb.clock_path_delays(t, src, pins, k5i, 1e-9, T_CK)
    assert r["src_ps"] == pytest.approx(10.5, abs=0.01) and r["pins_ps"] == pytest.approx(10.05, abs=0.01)
    assert r["src_pins_ps"] == pytest.approx(0.45, abs=0.01) and r["edges"] == 7 and r["spread_ps"] < 0.01
    off = np.sin(2 * np.pi * 3.2e-12 / T_CK)
    src, pins, k5i = ck_waves(t, 10e-12, 0.45e-12, 10.5e-12, duty=off)
    r = lb.clock_path_delays(t, src, pins, k5i, 1e-9, T_CK)
    assert r["src_ps"] == pytest.approx(10.5 - 3.2, abs=0.01)
    # the source's crossing just before each k5i crossing, not the next one (nor the one a period earlier)
    src, pins, k5i = ck_waves(t, 10e-12, 0.45e-12, 150e-12)
    assert lb.clock_path_delays(t, src, pins, k5i, 1e-9, T_CK)["src_ps"] == pytest.approx(150.0, abs=0.01)
    src, pins, k5i = ck_waves(t, 10e-12, 0.45e-12, 10.5e-12, drift=0.5e-3)      # 0.7 ps over the edges
    with pytest.raises(ValueError, match="steady"):
        lb.clock_path_delays(t, src, pins, k5i, 1e-9, T_CK)
    src, pins, k5i = ck_waves(t, 10e-12, 0.45e-12, 10.5e-12)
    with pytest.raises(ValueError, match="crossings"):
        lb.clock_path_delays(t, src, pins, k5i, 1.9e-9, T_CK)
    bad = k5i.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        lb.clock_path_delays(t, src, pins, bad, 1e-9, T_CK)
    with pytest.raises(ValueError):
        lb.clock_path_delays(t, src, pins[:-1], k5i, 1e-9, T_CK)


def test_ck_deck_loads_the_buffer_as_the_slice_does(tmp_path):
    """The clock path deck: the lane deck's own ck5i source (its rising EMF crossing at CK_SRC_PS), rx_slice's
    clock buffer with its k5i wire load, and the three slicers of parents/dfe.sp on k5i with the dfe's instance
    parameters and clock pin order (a change there must reach this deck); supplies and reference as the lane's."""
    lane = load_lane()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    names = lane.write_ck_deck(str(tmp_path / "ck.sp"), "h.sp", "n.sp", ["x.sp"])
    text = (tmp_path / "ck.sp").read_text().splitlines()
    assert text[1:4] == [".include h.sp", ".include n.sp", ".include x.sp"]
    src = [ln for ln in text if ln.startswith("vck5i_p ")][0]
    assert float(src.split()[-1].rstrip(")")) == pytest.approx(lane.CK_SRC_PS * 1e-12, rel=0, abs=1e-16)
    for ln in lane.clock_source_lines("ck5i", lane.CK_SRC_PS * 1e-12):
        assert ln in text
    lane_deck = tmp_path / "lane.sp"
    lane.write_deck(str(lane_deck), "h.sp", "n.sp", 120, {"codes": dict(lane.FIXED_CODES), "agg_delay_s": 0.0,
                                                           "ck_delay_ps": 0.0}, tmax="3.0p")
    ltext = lane_deck.read_text().splitlines()
    for ln in lane.clock_source_lines("ck5i", lane.CK_SRC_PS * 1e-12):
        assert ln in ltext
    assert "iref vcc iref 100u" in text and "xbias iref vb vcm vcc vddl 0 bias" in text
    rx = open(os.path.join(root, "parents", "rx_slice.sp")).read().splitlines()
    assert "xbck5i ck5i_p ck5i_n k5i_p k5i_n vb vcc vss clkbuf" in rx
    assert "xbck5i ck5i_p ck5i_n k5i_p k5i_n vb vcc 0 clkbuf" in text
    for leg in ("p", "n"):
        assert "cw_k5i_%s k5i_%s vss 15f" % (leg, leg) in rx and "cw_k5i_%s k5i_%s 0 15f" % (leg, leg) in text
    # parents/dfe.sp's slicers (ck_p/ck_n, its ports, are k5i here; vss is 0)
    dfe = [ln.split() for ln in open(os.path.join(root, "parents", "dfe.sp")) if ln.split() and
           "slicer" in ln.split() and ln.startswith("x")]
    mine = {ln.split()[0]: ln.split() for ln in text if ln.startswith("xsl")}
    assert len(dfe) == 3 and set(mine) == {d[0] for d in dfe}
    for d in dfe:
        m = mine[d[0]]
        want = [{"ck_p": "k5i_p", "ck_n": "k5i_n", "vss": "0"}.get(x, x) for x in d]
        assert m[3:5] == want[3:5] and m[9:] == want[9:]
    ctl = text[text.index(".control"):]
    assert "tran 0.2p %.4e 0 %s" % (lane.CK_T_STOP, lane.CK_TMAX) in ctl and not any("uic" in ln for ln in ctl)
    wr = [ln for ln in ctl if ln.startswith("wrdata ck.txt ")][0].split()[2:]
    assert dict(zip(names, wr)) == {"src_p": "v(ck5i_pe)", "src_n": "v(ck5i_ne)", "pin_p": "v(ck5i_p)",
                                    "pin_n": "v(ck5i_n)", "k5i_p": "v(k5i_p)", "k5i_n": "v(k5i_n)"}


def write_table(path, t, cols):
    with open(path, "w") as f:
        f.write("time " + " ".join("c%d" % i for i in range(len(cols))) + "\n")
        a = np.column_stack([t] + list(cols))
        np.savetxt(f, a, fmt="%.9e")


def segment_files(d, ivcc=lambda t: np.full_like(t, -0.060)):
    """A segment's digital.txt and analog.txt of known content in folder d (test_lane_analyse_segment_from_its_files
    says what they hold); ivcc(t): the vcc supply's current (ngspice's sign). Returns the lane module and what the
    checks need."""
    lane = load_lane()
    ui, tck, vddl = lane.UI, lane.T_CK, 1.2
    nbits = 390
    t_data0 = lane.IDLE_BITS * ui
    sh = t_data0 - 8e-9                    # the times below are written for a first bit at 8 ns
    t_stop = t_data0 + nbits * ui
    victim = prbs.prbs(7, nbits, lane.PRBS7_SEED)
    lag = 50                               # the summers' (the channel's and the front end's delay)
    qlat = 60                              # q's: from a bit's start to the sampling of its word
    rng = np.random.default_rng(5)
    amp = rng.choice([0.03, 0.1], nbits)
    # analog: the slicers' clock rises at 47 ps + k T_CK (the pins' 10 ps earlier)
    t = np.arange(0.0, t_stop + 1e-12, 1e-12)
    t0 = 47e-12
    tk = t0 + ui * np.arange(int((t_stop - t0) / ui) + 1)
    n = np.round((tk - t_data0) / ui).astype(int) - lag
    ok = n >= 0
    s = np.where(ok, 2.0 * victim[np.clip(n, 0, nbits - 1)] - 1.0, 0.0)
    even = np.round((tk - t0) / ui).astype(int) % 2 == 0
    se_k = np.where(even, amp[np.clip(n, 0, nbits - 1)] * s, 0.0)
    so_k = np.where(~even, 0.08 * s, 0.0)
    se, so = np.interp(t, tk, se_k), np.interp(t, tk, so_k)
    ck = np.sin(2 * np.pi * (t - t0) / tck) * 0.15
    ckpin = np.sin(2 * np.pi * (t - t0 + 10e-12) / tck) * 0.15
    cols = {"se_p": se / 2 + 2.0, "se_n": -se / 2 + 2.0, "so_p": so / 2 + 2.0, "so_n": -so / 2 + 2.0,
            "ck_p": 2.3 + ck, "ck_n": 2.3 - ck, "ivcc": ivcc(t), "ivddl": np.full_like(t, -0.003),
            "pad_p": np.zeros_like(t), "pad_n": np.zeros_like(t), "ckpin_p": 2.3 + ckpin, "ckpin_n": 2.3 - ckpin}
    write_table(d / "analog.txt", t, [cols[k] for k, _ in lane.ANALOG_VECTORS])
    # the error decisions: every fourth even instant at 50 mV, e0 of the first counted word (its q0 is sent bit
    # 16, below) on sent bit 16 + e_pos (6), decided at t_data0 + (22 + 50) UI + 47 ps = 15.247 ns + sh
    t_ev = tk[even & ok]
    v_ev = se_k[even & ok]
    j = np.flatnonzero(t_ev > 15.2e-9 + sh)[0] + 4 * np.arange(48)
    j = j[j < t_ev.size]
    eseq = np.zeros(48, dtype=np.uint8)
    eseq[:j.size] = v_ev[j] > 0.05
    assert 0 < eseq.sum() < j.size and np.any((v_ev[j] > 0) & (v_ev[j] < 0.05))
    # digital: ckw falls at 15.6 ns + sh + k 3.2 ns (word k holds the sent bits from round(t/ui) - 60 - 32 on)
    td = np.arange(0.0, t_stop + 1e-12, 10e-12)
    tw = 3.2e-9
    ph = (td - 14.0e-9 - sh) % tw
    dig = {"ckw": np.where((td > 14.0e-9 + sh) & (ph < tw / 2), vddl, 0.0)}
    tf = 14.0e-9 + sh + tw / 2 + tw * np.arange(12)
    widx = np.clip(np.searchsorted(tf, td + 1.5e-9) - 1, 0, 11)     # q changes 1.5 ns before the falling edge
    first = np.round((tf - t_data0) / ui).astype(int) - qlat - 32
    for i in range(32):
        b = np.array([victim[f + i] if 0 <= f + i < nbits else 0 for f in first])
        dig["q%d" % i] = vddl * b[widx]
    wordsel = np.clip(np.searchsorted(tf, td + 1.5e-9) - 1 - 1, 0, 11)   # e of word w: decisions 4(w-1)..
    for k in range(4):
        e = np.array([eseq[4 * w + k] if 0 <= 4 * w + k < eseq.size else 0 for w in range(12)])
        dig["e%d" % k] = vddl * e[wordsel]
    names = ["q%d" % i for i in range(32)] + ["e%d" % i for i in range(4)] + ["ckw"]
    write_table(d / "digital.txt", td, [dig[k] for k in names])
    plan = {"codes": dict(lane.FIXED_CODES), "e_threshold": 0.05, "sample_phase_ps": 47.0, "e_pos": 6}
    facts = (t_stop, t_data0, victim)
    return {"lane": lane, "facts": facts, "plan": plan, "dig": dig, "names": names, "td": td, "widx": widx,
            "vddl": vddl}


def test_lane_analyse_segment_opens_its_window_at_t_open(tmp_path, monkeypatch):
    """The eye and energy window opens at T_OPEN when that is later than 3 ns after the reset release and 5 ns after
    the first bit: with T_OPEN at 20 ns, vcc's current (80 mA to 14 ns, 60 mA after) reads 60 mA exactly (from 13 ns
    it would read more), and fewer bits are compared than with the window from 13 ns."""
    seg = segment_files(tmp_path, lambda t: np.where(t < 12.5e-9, -0.100, np.where(t < 14e-9, -0.080, -0.060)))
    lane, facts, plan, vddl = (seg[k] for k in ("lane", "facts", "plan", "vddl"))
    monkeypatch.setattr(lane, "T_OPEN", 0.0)
    r13 = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, plan)
    monkeypatch.setattr(lane, "T_OPEN", 20e-9)
    r20 = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, plan)
    assert r20["ivcc_ma"] == pytest.approx(60.0, rel=1e-6) and r13["ivcc_ma"] > 60.1
    assert r20["errors"] == 0 and 0 < r20["bits"] < r13["bits"]
    assert r20["eye_height_even"] == pytest.approx(0.06, rel=1e-2)


def test_lane_analyse_segment_from_its_files(tmp_path, monkeypatch):
    """benches/lane.py's analyse_segment on written digital.txt and analog.txt of known content: the PRBS in
    q at a latency of 60 UI, the even summer at +-30 or +-100 mV, the odd one at +-80 mV, e following the even
    summer at the plan's threshold of 50 mV, the slicers' clock 10 ps after the pins'. The figures come back;
    the error check uses the plan's threshold (at 0 V, every small one would disagree)."""
    # vcc's current: 100 mA before 12.5 ns, 80 mA from there to 14 ns, 60 mA after: the energy's window opens at
    # 13 ns (the reset release plus 3 ns, and 5 ns after the first bit), so its energy is known and a window that
    # opened at the first bit (8 ns) or a ns late would read another
    seg = segment_files(tmp_path, lambda t: np.where(t < 12.5e-9, -0.100, np.where(t < 14e-9, -0.080, -0.060)))
    lane, facts, plan, dig, names, td, widx, vddl = (seg[k] for k in ("lane", "facts", "plan", "dig", "names", "td",
                                                                       "widx", "vddl"))
    t_stop, t_data0, victim = facts
    # the files are written for the window from 13 ns: the slice's start (T_OPEN, the tap DAC's from power-up) set
    # before it here; T_OPEN's own test follows
    monkeypatch.setattr(lane, "T_OPEN", 0.0)
    r = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, plan)
    assert r["errors"] == 0 and r["bits"] > 200
    assert r["eye_height_even"] == pytest.approx(0.06, rel=1e-2)
    assert r["eye_height_odd"] == pytest.approx(0.16, rel=1e-2)
    assert r["e_agree"] == 1.0 and r["e_checked"] >= 25
    assert r["e_align_ui"] == pytest.approx(0.47, abs=0.01)
    # a wrong e_pos moves the structure's alignment by one even instant: judged there (no search), the
    # decisions disagree, and the alignment printed is still the structure's
    r4 = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, dict(plan, e_pos=4))
    assert r4["e_agree"] < 0.9 and r4["e_align_ui"] == pytest.approx(0.47, abs=0.01)
    assert r["ck_path_ps"] == pytest.approx(10.0, abs=0.1)
    assert r["phase_error_ps"] == pytest.approx(0.0, abs=0.1)
    i_vcc = (0.080 * 1e-9 + 0.060 * (t_stop - 14e-9)) / (t_stop - 13e-9)     # over 13 ns .. t_stop
    assert r["energy"] == pytest.approx((2.5 * i_vcc + 1.2 * 0.003) / 10e9 * 1e12, rel=1e-4)
    assert r["ivcc_ma"] == pytest.approx(i_vcc * 1e3, rel=1e-4) and r["ivddl_ma"] == pytest.approx(3.0, rel=1e-4)
    # the latency: a word's q0 was sent 60 + 32 UI before that word's falling ckw edge (the q bits above; the edge
    # read half a 10 ps grid step off the written one, by the interpolation of its crossing)
    assert r["latency_bits"] == pytest.approx(92.0, rel=0, abs=0.06)
    r0 = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, dict(plan, e_threshold=0.0))
    assert r0["e_agree"] < 0.95
    # three bits of one counted word flipped in q: the segment counts exactly three errors over the same bits
    for i in (5, 17, 30):
        dig["q%d" % i] = np.where(widx == 6, vddl - dig["q%d" % i], dig["q%d" % i])
    write_table(tmp_path / "digital.txt", td, [dig[k] for k in names])
    r3 = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, plan)
    assert r3["errors"] == 3 and r3["bits"] == r["bits"]
    # the AMI's summers set beside the lane's own, even with even: a stand-in for the AMI comparison returns
    # heights 10 % over the lane's even eye and equal to its odd one (swapped, the error would be 167 %)
    seen = {}

    def ami_stand_in(lib, params, codes, t, vpad, victim_bits, t_data0_, ui_, t_min, t_max, t_even, corner=None):
        seen["n_even"] = len(t_even)
        return {"height_even": 0.066, "height_odd": 0.16, "offset_even_s": 2e-12}

    monkeypatch.setattr(lane.amicmp, "ami_summer_eyes", ami_stand_in)
    ra = lane.analyse_segment(str(tmp_path), facts, 2.5, vddl, plan, ami=("lib.so", "p.params"))
    assert ra["ami_note"] == "ok" and seen["n_even"] > 100
    assert ra["ami_eye_error_pct"] == pytest.approx(10.0, abs=1.5)
    assert ra["ami_offset_even_ps"] == pytest.approx(2.0, abs=1e-9)
    # the AMI's even summer's height is the one printed as even (66 mV), the odd one's as odd (160 mV)
    assert ra["ami_eye_height_even"] == 0.066 and ra["ami_eye_height_odd"] == 0.16
    assert lb.ami_lines([ra])[1:3] == ["ami_eye_height_even_mv = 66.00", "ami_eye_height_odd_mv = 160.00"]


def test_segment_windows_the_later_start_in_both_orders():
    """The window opens at the later of the reset release plus 3 ns and the first bit plus eye_after_data, and
    closes 1 ns before the end; an empty window is refused."""
    assert lb.segment_windows(8e-9, 47e-9, 10e-9, 2e-9) == pytest.approx((13e-9, 46e-9), rel=0, abs=1e-15)
    assert lb.segment_windows(8e-9, 47e-9, 6e-9, 5e-9) == pytest.approx((13e-9, 46e-9), rel=0, abs=1e-15)
    assert lb.segment_windows(8e-9, 47e-9, 4e-9, 2e-9) == pytest.approx((10e-9, 46e-9), rel=0, abs=1e-15)
    assert lb.segment_windows(8e-9, 47e-9, 12e-9, 2e-9) == pytest.approx((15e-9, 46e-9), rel=0, abs=1e-15)
    # the slice's start, latest of the three, and not the latest
    assert lb.segment_windows(8e-9, 64e-9, 10e-9, 5e-9, t_open=30e-9) == pytest.approx((30e-9, 63e-9), rel=0, abs=1e-15)
    assert lb.segment_windows(8e-9, 64e-9, 30e-9, 5e-9, t_open=20e-9) == pytest.approx((33e-9, 63e-9), rel=0, abs=1e-15)
    with pytest.raises(ValueError):
        lb.segment_windows(8e-9, 30e-9, 10e-9, 5e-9, t_open=30e-9)
    with pytest.raises(ValueError):
        lb.segment_windows(8e-9, 14e-9, 12e-9, 2e-9)
    with pytest.raises(ValueError):
        lb.segment_windows(float("nan"), 47e-9, 12e-9, 2e-9)


def test_ami_figures_even_beside_even():
    """The AMI's even height is the figure named even, in both orders of unequal heights; the error is the worse
    summer's; a result without a height is refused."""
    for he, ho in ((0.066, 0.16), (0.16, 0.066)):
        f = lb.ami_figures({"height_even": he, "height_odd": ho, "offset_even_s": -3e-12}, (0.06, 0.16))
        assert (f["ami_eye_height_even"], f["ami_eye_height_odd"]) == (he, ho)
        assert f["ami_offset_even_ps"] == pytest.approx(-3.0, rel=0, abs=1e-9) and f["ami_note"] == "ok"
        want = max(abs(he - 0.06) / 0.06, abs(ho - 0.16) / 0.16) * 100
        assert f["ami_eye_error_pct"] == pytest.approx(want, rel=1e-9)
    with pytest.raises(ValueError):
        lb.ami_figures({"height_even": 0.06, "offset_even_s": 0.0}, (0.06, 0.16))


def test_lane_plan_from_a_model_bench_folder(tmp_path):
    """run_model_bench on a model bench's folder (its output and parameter file): the codes, the aggressor's
    delay, the model's phase and the error threshold lvl_v[lvl] + trimx_v[trimx] of that file; the clock's
    delay from the phase; a failed training gives no plan."""
    lane = load_lane()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    params = os.path.join(root, "tests", "cases", "logic", "tt.params")
    mdir = tmp_path / "model"
    mdir.mkdir()
    # the recorded file (e_pos 6) with its error slicer's offset set to 3 mV: both reach the plan
    text = open(params).read()
    assert "\ne_pos = 6\n" in text and len(re.findall(r"\noff_err_v = \S+\n", text)) == 1
    text = re.sub(r"\noff_err_v = \S+\n", "\noff_err_v = 0.003\n", text)
    (mdir / "params.txt").write_text(text)
    fig = model_fig(code_lvl="53", code_trimx="52")
    (mdir / "model.out").write_text("".join("%s = %s\n" % kv for kv in fig.items()))
    out = lane.run_model_bench(str(mdir), reuse=True)
    assert out is not None
    mfig, ppath, plan = out
    p = charac.read_params(str(mdir / "params.txt"))
    assert p["off_err_v"] == 0.003 and plan["e_pos"] == 6
    assert plan["e_threshold"] == pytest.approx(p["lvl_v"][53] + p["trimx_v"][52] - p["sum_k"] * 0.003)
    assert abs(p["trimx_v"][52]) > 1e-3                # the trim's sign shows
    assert plan["agg_delay_s"] == pytest.approx(6.25e-12, abs=1e-15) and plan["codes"]["lvl"] == (6, 53)
    assert plan["slicer_tau_s"] == pytest.approx(1.837667e-12, rel=0, abs=1e-18)      # the file's
    # the clock path's delay as measured at two corners (the lane's clock path deck at ss_hot and ff_cold)
    hot = lane.clock_plan(dict(plan), 13.65)
    lane.clock_plan(plan, 8.51)
    assert plan["ck_delay_ps"] == pytest.approx((1234.5 - lane.CK_SRC_PS - 8.51) % 100.0, rel=0, abs=1e-9)
    assert plan["sample_phase_ps"] == pytest.approx(1234.5, rel=0, abs=1e-9)
    # the slower path (ss_hot) starts its source earlier by the difference
    assert hot["ck_delay_ps"] - plan["ck_delay_ps"] == pytest.approx(8.51 - 13.65, rel=0, abs=1e-9)
    dev = lane.clock_plan(dict(plan), 10.48, 25.0)
    assert dev["ck_delay_ps"] == 25.0
    assert dev["sample_phase_ps"] == pytest.approx((25.0 + lane.CK_SRC_PS + 10.48) % 100.0, rel=0, abs=1e-9)
    for bad in (float("nan"), None, -1.0, "tt"):
        with pytest.raises(ValueError):
            lane.clock_plan(dict(plan), bad)
    (mdir / "model.out").write_text("".join("%s = %s\n" % kv for kv in dict(fig, train_done="0").items()))
    assert lane.run_model_bench(str(mdir), reuse=True) is None


def test_e_alignment_against_the_structure():
    t_even = 13.047e-9 + T_CK * np.arange(100)
    # first counted word's q0: sent bit 16; e_pos 6; the even summer's lag 50: bit 72 at t_data0 + 72 UI
    assert lb.e_alignment_ui(t_even, 11, 16, 50, 6, 8e-9, UI) == pytest.approx(0.47)
    assert lb.e_alignment_ui(t_even, 12, 16, 50, 6, 8e-9, UI) == pytest.approx(2.47)
    assert lb.e_alignment_ui(t_even, 11, 16, 50, 10, 8e-9, UI) == pytest.approx(-3.53)
    with pytest.raises(ValueError):
        lb.e_alignment_ui(t_even, 100, 16, 50, 6, 8e-9, UI)
    a, b = {"e_align_ui": 0.47}, {"e_align_ui": -2.1}
    for order in ([a, b], [b, a]):
        assert lb.e_alignment_lines(order) == ["e_align_ui = -2.10"]
    with pytest.raises(ValueError):
        lb.e_alignment_lines([a, {"e_align_ui": float("nan")}])


@pytest.mark.parametrize("env, args, name", [({"LANE_TAP": "3"}, [], "LANE_TAP"),
                                             ({"LANE_SEGMENTS": ""}, [], "LANE_SEGMENTS"),
                                             ({}, ["--extra-include", "x.sp"], "--extra-include"),
                                             ({}, ["--fixed-codes"], "--fixed-codes"),
                                             ({}, ["--model-dir", "m"], "--model-dir")])
def test_lane_bench_refuses_in_a_signed_run(tmp_path, env, args, name):
    """benches/lane.py itself, with SIGNOFF_DIR set: exit 2 before anything runs, naming what it refused."""
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    e = {k: v for k, v in os.environ.items() if not k.startswith("LANE_")}
    e.update(env, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(root, "benches", "lane.py")] + args, env=e,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and name in p.stderr and "refused" in p.stderr
    assert os.listdir(tmp_path) == []


def test_write_emf_pwl_points_and_refusals(tmp_path):
    """The behavioural source's pwl arguments: every point back in order, commas between, the call closed after
    the last; unequal lengths, one point, a NaN and a time that does not increase are refused."""
    p = tmp_path / "e.pwl"
    t = np.array([0.0, 3e-9, 3.0375e-9, 3.1e-9])
    v = np.array([0.0, -0.4, 0.4, 0.4])
    lb.write_emf_pwl(str(p), t, v)
    lines = p.read_text().splitlines()
    assert len(lines) == 4 and all(ln.startswith("+ ") for ln in lines)
    assert all(ln.endswith(",") for ln in lines[:-1]) and lines[-1].endswith(")")
    back = np.array([ln[2:].rstrip(",)").split(", ") for ln in lines], dtype=float)
    assert np.array_equal(back[:, 0], t) and np.array_equal(back[:, 1], v)
    for bt, bv in ((t, v[:3]), (t[:1], v[:1]), (t, np.array([0.0, np.nan, 0.4, 0.4])),
                   (np.array([0.0, 3e-9, 3e-9, 4e-9]), v), (np.array([3e-9, 0.0, 4e-9, 5e-9]), v)):
        with pytest.raises(ValueError):
            lb.write_emf_pwl(str(tmp_path / "bad.pwl"), bt, bv)


def test_e_before_window_at_the_structures_instant():
    """The first e decision of the word whose q0 is sent bit 40 (e_pos 6, lag 3): bit 49 from t_data0 = 3 ns,
    at 7.9 ns: before a window opening at 8.0 ns, not before one at 7.8 ns; the lag and e_pos count (a sign
    slip or a lag left out moves it by 0.6 ns); a NaN or a zero UI is refused."""
    assert lb.e_before_window(40, 6, 3, 3e-9, UI, 8.0e-9)
    assert not lb.e_before_window(40, 6, 3, 3e-9, UI, 7.8e-9)
    assert not lb.e_before_window(40, 6, 9, 3e-9, UI, 8.0e-9)
    assert lb.e_before_window(40, 0, 3, 3e-9, UI, 7.8e-9)
    for bad in ((np.nan, 6, 3, 3e-9, UI, 8e-9), (40, 6, 3, 3e-9, 0.0, 8e-9), (40, 6, 3, 3e-9, UI, np.nan)):
        with pytest.raises(ValueError):
            lb.e_before_window(*bad)


def test_e_structure_j0():
    """The even instant of the first counted word's e0 by the structure: a known answer, e_pos and the lag
    moving it by whole instants, and no instant near the time failing."""
    t_even = 13.047e-9 + T_CK * np.arange(100)
    assert lb.e_structure_j0(t_even, 16, 50, 6, 8e-9, UI) == 11          # 0.47 UI after 15.2 ns
    assert lb.e_structure_j0(t_even, 16, 50, 10, 8e-9, UI) == 13         # 4 bits later: two instants
    assert lb.e_structure_j0(t_even, 16, 52, 6, 8e-9, UI) == 12
    assert lb.e_structure_j0(t_even, 18, 50, 6, 8e-9, UI) == 12
    assert lb.e_alignment_ui(t_even, lb.e_structure_j0(t_even, 16, 50, 6, 8e-9, UI), 16, 50, 6, 8e-9,
                             UI) == pytest.approx(0.47)
    with pytest.raises(ValueError):
        lb.e_structure_j0(t_even, 16, 500, 6, 8e-9, UI)
    with pytest.raises(ValueError):
        lb.e_structure_j0(t_even, 16, 50, 6, float("nan"), UI)


def test_e_structure_j0_window_edges():
    """The structure's e0 instant ts = t_data0 + (first_sent + e_pos + lag) UI (here 15.2 ns) takes the one even
    instant within a UI of it, before or after (instants 2 UI apart: 0.99 UI before it, or 0.99 UI after it);
    instants 1.01 UI either side leave none in the window, and instants a UI apart two: both fail."""
    ts = 8e-9 + (16 + 6 + 50) * UI
    grid = T_CK * np.arange(-5, 5)
    assert lb.e_structure_j0(ts - 0.99 * UI + grid, 16, 50, 6, 8e-9, UI) == 5
    assert lb.e_structure_j0(ts + 0.99 * UI + grid, 16, 50, 6, 8e-9, UI) == 5
    assert lb.e_structure_j0(ts + 0.5 * UI + grid, 16, 50, 6, 8e-9, UI) == 5
    with pytest.raises(ValueError):                       # two instants a UI apart: two in the window
        lb.e_structure_j0(ts - 0.5 * UI + UI * np.arange(-5, 5), 16, 50, 6, 8e-9, UI)
    with pytest.raises(ValueError):
        lb.e_structure_j0(np.array([ts - 1.01 * UI, ts + 1.01 * UI]), 16, 50, 6, 8e-9, UI)


def test_analyse_analog_judges_the_error_bits_at_the_structure():
    """With e_struct the check sits at the structure's instant, whatever alignment would agree best."""
    bits = prbs.prbs(7, 600, 0x7F)
    t, cols, t_ev, v_ev = analog_columns(0.10, 0.06, bits)
    idx = 5 + 4 * np.arange(40)
    ebits = (v_ev[idx] > 0.0).astype(np.uint8).reshape(-1, 4)
    free = lb.analyse_analog(t, cols, bits, ebits, 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9)
    lag = free["lag_even"]
    t_even = free["t_even"]
    j0 = free["echeck"]["j0"]
    # the structure's e0 instant put where the search found it, and one instant later
    for shift, agree_all in ((0, True), (1, False)):
        jj = j0 + shift
        first = int(round((t_even[jj] - (-3e-9)) / UI - lag)) - 6
        r = lb.analyse_analog(t, cols, bits, ebits, 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9,
                              e_struct=(first, 6))
        assert r["echeck"]["j0"] == jj
        assert (r["echeck"]["e_agree"] == 1.0) == agree_all


def test_analyse_analog_reports_an_unjudged_error_check():
    """At the structure's alignment, too few clear decisions give "unjudged" with the reason (the eyes stand);
    the searched check (no e_struct) still raises."""
    bits = prbs.prbs(7, 600, 0x7F)
    t, cols, t_ev, v_ev = analog_columns(0.10, 0.06, bits)
    idx = 5 + 4 * np.arange(8)
    ebits = (v_ev[idx] > 0.0).astype(np.uint8).reshape(-1, 4)
    free_lag = lb.analyse_analog(t, cols, bits, (v_ev[5 + 4 * np.arange(40)] > 0).astype(np.uint8).reshape(-1, 4),
                                 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9)
    lag, t_even, j0 = free_lag["lag_even"], free_lag["t_even"], free_lag["echeck"]["j0"]
    first = int(round((t_even[j0] - (-3e-9)) / UI - lag)) - 6
    r = lb.analyse_analog(t, cols, bits, ebits, 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9,
                          e_struct=(first, 6))
    assert "unjudged" in r["echeck"] and "needed" in r["echeck"]["unjudged"] and r["echeck"]["j0"] == j0
    assert r["even"].height > 0
    with pytest.raises(ValueError):
        lb.analyse_analog(t, cols, bits, ebits, 0.0, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK, e_lead=2e-9)


@pytest.mark.parametrize("bench", ["lane", "model"])
def test_bench_sh_refuses_another_python_in_a_signed_run(tmp_path, bench):
    """benches/lane.sh and model.sh (benches/bench_env.sh's project_python) with SIGNOFF_DIR set and PY naming
    another interpreter: exit 2, naming the bench and PY, nothing run."""
    import subprocess
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    e = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PY="/bin/true")
    p = subprocess.run(["bash", os.path.join(root, "benches", bench + ".sh")], env=e, cwd=root,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and ("%s: " % bench) in p.stderr and "PY=/bin/true" in p.stderr
    assert "refused" in p.stderr
    assert os.listdir(tmp_path) == []


# ---- benches/lane.py's main() on a stand-in ngspice: what ends the lane ----
FAKE_NGSPICE = '''#!%s
"""A stand-in for ngspice -b DECK in the lane's run folders: copies recorded outputs, or fails as FAKE_NG_<WHAT>
says (CK: the clock path deck; SEG0, SEG1: the segments): ok, fail (exit 1, no output), rc (the outputs, then
exit 1), garbage (a digital.txt and analog.txt that can't be read as the lane's)."""
import os, shutil, sys
deck = sys.argv[-1]
what = "CK" if deck == "ck.sp" else os.path.basename(os.getcwd()).upper()
mode = os.environ.get("FAKE_NG_" + what, "ok")
src = os.environ["FAKE_NG_FILES"]
print("fake ngspice %%s in %%s: %%s" %% (deck, what, mode))
if mode == "fail":
    print("Error: the stand-in failed")
    sys.exit(1)
if mode == "garbage":
    open("digital.txt", "w").write("time q0\\n0 0\\n1e-12 0\\n")
    open("analog.txt", "w").write("time se_p\\n0 0\\n")
    sys.exit(0)
for f in (["ck.txt"] if what == "CK" else ["analog.txt", "digital.txt"]):
    shutil.copy(os.path.join(src, f), f)
sys.exit(1 if mode == "rc" else 0)
'''

FAKE_MODEL = '''import os, shutil, sys
d = os.environ["SIGNOFF_DIR"]
shutil.copy(%r, os.path.join(d, "params.txt"))
print(%r)
sys.exit(int(os.environ.get("FAKE_MODEL_RC", "1")))
'''


def run_lane_main(tmp_path, monkeypatch, capsys, args, env=(), setup=None):
    """benches/lane.py's main() in a development run folder, ngspice a stand-in (FAKE_NGSPICE) that copies a
    segment's recorded files (segment_files) and a clock path run (the source's EMF crossing at CK_SRC_PS, the pins
    0.45 ps later, k5i 10.5 ps after the source); setup(lane) before main(). Returns (exit code, stdout, stderr,
    the lane module)."""
    import sys
    import time as time_mod
    import types
    files = tmp_path / "files"
    files.mkdir()
    segment_files(files)
    lane = load_lane()
    t = np.arange(0.0, 2.4e-9, 0.25e-12)
    src, pins, k5i = ck_waves(t, lane.CK_SRC_PS * 1e-12, 0.45e-12, 10.5e-12)
    write_table(files / "ck.txt", t, [2.5 + src / 2, 2.5 - src / 2, 2.5 + pins / 2, 2.5 - pins / 2, 2.3 + k5i / 2,
                                      2.3 - k5i / 2])
    bindir = tmp_path / "bin"
    bindir.mkdir()
    ng = bindir / "ngspice"
    ng.write_text(FAKE_NGSPICE % sys.executable)
    ng.chmod(0o755)
    for k in ("SIGNOFF_DIR",) + lb.DEV_ENV:
        monkeypatch.delenv(k, raising=False)
    for name in ("h.sp", "n.sp"):
        (tmp_path / name).write_text("* stand-in\n")
    (tmp_path / "pdk").mkdir()
    run = tmp_path / "run"
    run.mkdir()
    for k, v in dict(PATH=str(bindir) + os.pathsep + os.environ["PATH"], SIGNOFF_HEADER=str(tmp_path / "h.sp"),
                     SIGNOFF_NETLIST=str(tmp_path / "n.sp"), PDK_ROOT=str(tmp_path / "pdk"), SIGNOFF_VDD="2.5",
                     SIGNOFF_VDDL="1.2", SIGNOFF_CORNER="tt", FAKE_NG_FILES=str(files), **dict(env)).items():
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(lane, "time", types.SimpleNamespace(time=time_mod.time, sleep=lambda s: time_mod.sleep(0.05)))
    monkeypatch.setattr(sys, "argv", ["lane.py", "--dev-dir", str(run)] + list(args))
    # the recorded segment (segment_files) is 390 bits long, written for the window from 13 ns
    monkeypatch.setattr(lane, "SEG_BITS", 390)
    monkeypatch.setattr(lane, "T_OPEN", 0.0)
    if setup is not None:
        setup(lane)
    rc = lane.main()
    out, err = capsys.readouterr()
    return rc, out, err, lane


def test_lane_main_runs_through_on_good_runs(tmp_path, monkeypatch, capsys):
    """On runs that succeed the lane exits 0 and prints the segment's figures: no errors, the latency of the
    recorded q bits (92 UI), its eyes, the clock path's delay measured first (10.5 ps from the source) and the
    fixed codes' step limit (the rule's floor)."""
    from ilink import figlines
    rc, out, err, lane = run_lane_main(tmp_path, monkeypatch, capsys, ["--fixed-codes", "--segments", "1"])
    assert rc == 0, err
    fig = figlines.parse(out)
    assert fig["errors"] == "0" and int(fig["bits"]) > 200
    assert float(fig["latency_bits"]) == pytest.approx(92.0, rel=0, abs=0.11)
    assert float(fig["eye_height_even_mv"]) == pytest.approx(60.0, abs=0.6)
    assert float(fig["eye_height_odd_mv"]) == pytest.approx(160.0, abs=1.6)
    assert float(fig["ckpath_src_ps"]) == pytest.approx(10.5, abs=0.01)
    assert float(fig["ckpath_pins_ps"]) == pytest.approx(10.05, abs=0.01)
    assert fig["step_limit_ps"] == "3.0"
    # the source placed with the measured delay: sampled at CK_PHASE_PS + CK_SRC_PS + 10.5 ps
    assert float(fig["sample_phase_ps"]) == pytest.approx(lane.CK_PHASE_PS + lane.CK_SRC_PS + 10.5, abs=0.01)
    deck = (tmp_path / "run" / "seg0" / "lane.sp").read_text()
    assert "tran 10p 4.7000e-08 0 3.0p uic" in deck


@pytest.mark.parametrize("args, env, why", [
    (["--segments", "1"], {"FAKE_NG_CK": "fail"}, "clock path"),
    (["--segments", "1"], {"FAKE_NG_SEG0": "fail"}, "ngspice failed"),
    (["--segments", "1"], {"FAKE_NG_SEG0": "rc"}, "ngspice failed"),
    (["--segments", "2"], {"FAKE_NG_SEG1": "garbage"}, "1 of 2 segments failed"),
    (["--segments", "2"], {"FAKE_NG_SEG1": "rc"}, "1 of 2 segments failed"),
])
def test_lane_main_a_failed_run_ends_the_lane(tmp_path, monkeypatch, capsys, args, env, why):
    """A failed ngspice run (the clock path's, or a segment's: no output, or its outputs written and a non-zero
    exit) and a segment whose output can't be read each end the lane with exit 1, however good the other segment."""
    rc, out, err, lane = run_lane_main(tmp_path, monkeypatch, capsys, ["--fixed-codes"] + args, env)
    assert rc == 1 and why in err, err


def test_lane_main_a_failed_model_bench_ends_the_lane(tmp_path, monkeypatch, capsys):
    """A model bench that exits non-zero ends the lane with exit 1, even when it printed a whole plan and wrote its
    parameter file first (the codes of a failed run are not run on)."""
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    params = os.path.join(root, "tests", "cases", "logic", "tt.params")
    script = tmp_path / "fake_model.py"
    script.write_text(FAKE_MODEL % (params, "".join("%s = %s\n" % kv for kv in model_fig().items())))

    def setup(m):
        m.MODEL_CMD = [sys.executable, str(script)]
    rc, out, err, lane = run_lane_main(tmp_path, monkeypatch, capsys, ["--segments", "1"], setup=setup)
    assert rc == 1 and "the model bench failed" in err, err
    assert not (tmp_path / "run" / "seg0").exists()
    # the same bench exiting 0 gives a plan (the codes and the step from its file's slicer_tau_s)
    monkeypatch.setenv("FAKE_MODEL_RC", "0")
    mdir = tmp_path / "m2"
    got = lane.run_model_bench(str(mdir))
    assert got is not None and got[2]["codes"]["lvl"] == (6, 53)
    assert lane.step_plan(got[2])[0] == "3.0p"
