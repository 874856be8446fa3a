"""Tests of the lane's own measurements (py/ilink/lanemeas.py), on signals whose answer is known.

Each test would fail on one slip of the lane's measurement: the even eye taken on the falling edge,
vddl left out of the energy, the eye height scaled at print, the compare run without its start, q's
bit order reversed, the error check not looking at the summer."""
import numpy as np
import pytest

from ilink import lanemeas as lm
from ilink import prbs

UI = 100e-12
T_CK = 200e-12
VDDL = 1.2


def clock(t, t0=37e-12, amp=0.3):
    """A 5 GHz differential clock, rising through zero at t0 + k*T_CK, falling at t0 + T_CK/2 + k*T_CK."""
    ph = 2 * np.pi * (t - t0) / T_CK
    return amp / 2 * np.sin(ph), -amp / 2 * np.sin(ph)


def test_crossings_known_times_and_direction():
    t = np.linspace(0, 2e-9, 20001)
    ckp, ckn = clock(t)
    r = lm.crossings(t, ckp - ckn, 0.0, rising=True)
    f = lm.crossings(t, ckp - ckn, 0.0, rising=False)
    assert np.allclose(r, 37e-12 + T_CK * np.arange(r.size), atol=0.05e-12)
    assert np.allclose(f, 137e-12 + T_CK * np.arange(f.size), atol=0.05e-12)
    ev, od = lm.slicer_instants(t, ckp, ckn)
    assert ev[0] == pytest.approx(37e-12, abs=0.05e-12) and od[0] == pytest.approx(137e-12, abs=0.05e-12)
    bad = (ckp - ckn).copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        lm.crossings(t, bad, 0.0)


def half_rate_summers(bits, t_data0, lag, a_even, a_odd, t0=37e-12, n_inst=120):
    """se holds +-a_even at the even instants (rising crossings) and 0 at the odd ones; so holds
    +-a_odd at the odd instants and 0 at the even ones; linear in between. The bit at instant t is
    sent bit round((t - t_data0)/UI) - lag."""
    tk = t0 + UI * np.arange(2 * n_inst)          # even, odd, even, ...
    n = np.round((tk - t_data0) / UI).astype(int) - lag
    s = 2.0 * bits[n] - 1.0
    even = (np.arange(tk.size) % 2) == 0
    se = np.where(even, a_even * s, 0.0)
    so = np.where(~even, a_odd * s, 0.0)
    t = np.arange(tk[0], tk[-1], 0.5e-12)
    return t, np.interp(t, tk, se), np.interp(t, tk, so)


def test_segment_eyes_even_on_rising_odd_on_falling():
    bits = prbs.prbs(7, 400, 0x7F)
    t_data0, lag = -3e-9, 12
    for a_even, a_odd in ((0.10, 0.06), (0.06, 0.10)):        # unequal, both orders
        t, se, so = half_rate_summers(bits, t_data0, lag, a_even, a_odd)
        ckp, ckn = clock(t)
        ee, eo, le, lo, _, _ = lm.segment_eyes(t, ckp, ckn, se, so, bits, t_data0, t[0] + 1e-9,
                                               t[-1] - 1e-9, UI, T_CK)
        assert ee.height == pytest.approx(2 * a_even, rel=1e-3)
        assert eo.height == pytest.approx(2 * a_odd, rel=1e-3)
        assert le == lag and lo == lag
        # sampled on the other edge, the even summer shows no eye at all
        _, t_odd = lm.slicer_instants(t, ckp, ckn)
        with pytest.raises(ValueError):
            lm.summer_eye(t, se, t_odd, bits, t_data0, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK)


def test_summer_eye_rejects_nan_and_unrelated_signal():
    bits = prbs.prbs(7, 400, 0x7F)
    t, se, so = half_rate_summers(bits, -3e-9, 12, 0.1, 0.1)
    ckp, ckn = clock(t)
    t_even, _ = lm.slicer_instants(t, ckp, ckn)
    bad = se.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError):
        lm.summer_eye(t, bad, t_even, bits, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK)
    rng = np.random.default_rng(1)
    noise = rng.normal(0, 0.1, se.size)
    with pytest.raises(ValueError):
        lm.summer_eye(t, noise, t_even, bits, -3e-9, t[0] + 1e-9, t[-1] - 1e-9, UI, T_CK)


def word_columns(words_bits, ebits, t_word0=5e-9, tw=3.2e-9, dt=10e-12):
    """ckw: high for the first half of each word period; q and e change 100 ps after its rising edge."""
    n = len(words_bits)
    t = np.arange(0, t_word0 + (n + 1) * tw, dt)
    ph = (t - t_word0) % tw
    cols = {"ckw": np.where((ph < tw / 2) & (t >= t_word0), VDDL, 0.0)}
    w = np.clip(np.floor((t - t_word0 - 100e-12) / tw).astype(int), 0, n - 1)
    for i in range(32):
        cols["q%d" % i] = VDDL * np.asarray(words_bits)[w, i]
    for i in range(4):
        cols["e%d" % i] = VDDL * np.asarray(ebits)[w, i]
    return t, cols


def test_sample_words_and_stream_order():
    rng = np.random.default_rng(7)
    qb = rng.integers(0, 2, (12, 32)).astype(np.uint8)
    eb = rng.integers(0, 2, (12, 4)).astype(np.uint8)
    t, cols = word_columns(qb, eb)
    tf, q, e = lm.sample_words(t, cols, VDDL, t_after=1e-9, settle_words=2)
    # falling edges at t_word0 + tw/2 + k*tw (6.6, 9.8, 13.0 ns ...): the first two are dropped
    assert tf[0] == pytest.approx(5e-9 + 1.6e-9 + 2 * 3.2e-9, abs=6e-12)   # half a 10 ps grid step
    assert q.shape[0] >= 10
    assert np.array_equal(q[:10], qb[2:12])
    assert np.array_equal(e[:10], eb[2:12])
    s = lm.word_stream(q)
    assert np.array_equal(s[:32], qb[2])            # q0 first
    assert s[0] == qb[2, 0] and s[31] == qb[2, 31] and s[32] == qb[3, 0]


def test_sample_words_fails_on_bad_input():
    qb = np.zeros((10, 32), dtype=np.uint8)
    eb = np.zeros((10, 4), dtype=np.uint8)
    t, cols = word_columns(qb, eb)
    mid = dict(cols)
    mid["q5"] = np.full_like(t, 0.6)                # half of vddl: neither 0 nor 1
    with pytest.raises(ValueError):
        lm.sample_words(t, mid, VDDL, 1e-9, 2)
    flat = dict(cols)
    flat["ckw"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        lm.sample_words(t, flat, VDDL, 1e-9, 2)
    gone = dict(cols)
    del gone["e3"]
    with pytest.raises(ValueError):
        lm.sample_words(t, gone, VDDL, 1e-9, 2)
    with pytest.raises(ValueError):
        lm.sample_words(t, cols, VDDL, 1e-9, 40)     # too few words


def test_compare_stream_counts_from_its_start():
    sent = prbs.prbs(7, 2000, 0x7F)
    t_data0 = 8e-9
    first_sent, latency_ui = 700, 60.0                # word 0 carries sent bits 700 .. 731
    tw0 = t_data0 + (first_sent + latency_ui) * UI
    received = sent[first_sent:first_sent + 32 * 30].copy()
    r = lm.compare_stream(received, sent, tw0, t_data0, UI)
    assert r["errors"] == 0 and r["bits"] == received.size
    assert r["first_sent"] == first_sent and r["latency_bits"] == pytest.approx(latency_ui)
    received[100] ^= 1
    received[500] ^= 1
    r = lm.compare_stream(received, sent, tw0, t_data0, UI)
    assert r["errors"] == 2 and r["bits"] == received.size
    # reversed bit order within each word is no alignment at all
    rev = sent[first_sent:first_sent + 32 * 30].reshape(-1, 32)[:, ::-1].reshape(-1)
    with pytest.raises(ValueError):
        lm.compare_stream(rev, sent, tw0, t_data0, UI)
    with pytest.raises(ValueError):
        lm.compare_stream(received[:20], sent, tw0, t_data0, UI)


def even_summer(n_even=400, seed=3):
    rng = np.random.default_rng(seed)
    t_even = 1e-9 + T_CK * np.arange(n_even)
    v = rng.choice([-1.0, 1.0], n_even) * rng.uniform(0.03, 0.15, n_even)
    t = np.arange(0, t_even[-1] + 1e-9, 1e-12)
    return t, np.interp(t, t_even, v), t_even, v


def error_words(v, thr, j0, n=None):
    """The error decisions of a right error slicer from even instant j0 on, every fourth, as words x 4."""
    idx = j0 + 4 * np.arange((v.size - j0) // 4 if n is None else n)
    seq = (v[idx] > thr).astype(np.uint8)
    return seq[: (seq.size // 4) * 4].reshape(-1, 4), idx[: (seq.size // 4) * 4]


def test_error_check_follows_the_summer():
    t, vd, t_even, v = even_summer()
    thr = 0.05
    j0 = 7
    words, idx = error_words(v, thr, j0)
    r = lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12)
    assert r["e_errors"] == 0 and r["j0"] == j0 and r["e_agree"] == 1.0
    # near-threshold samples are skipped, not judged
    assert r["e_skipped"] == int(np.sum(np.abs(v[idx] - thr) <= 0.02))
    assert r["e_checked"] == idx.size - r["e_skipped"]
    w2 = words.copy()
    k = np.flatnonzero(np.abs(v[idx] - thr) > 0.02)[5]
    w2.reshape(-1)[k] ^= 1
    r2 = lm.error_check(t, vd, t_even, w2, thr, 0.5e-9, t_even[-1] + 1e-12)
    assert r2["e_errors"] == 1 and r2["e_agree"] == pytest.approx(1 - 1 / r2["e_checked"])
    # the wrong threshold sign is a different answer
    r_neg = lm.error_check(t, vd, t_even, words, -thr, 0.5e-9, t_even[-1] + 1e-12)
    assert r_neg["e_errors"] > 0 and r_neg["e_agree"] < 0.95


def test_error_check_returns_a_low_agreement():
    """Decisions that do not follow the summer are a figure (a low agreement), not a stop."""
    t, vd, t_even, v = even_summer()
    rng = np.random.default_rng(11)
    words = rng.integers(0, 2, (24, 4)).astype(np.uint8)
    r = lm.error_check(t, vd, t_even, words, 0.05, 0.5e-9, t_even[-1] + 1e-12)
    assert 0.4 < r["e_agree"] < 0.9
    assert r["e_errors"] == round((1 - r["e_agree"]) * r["e_checked"])
    # 3 of 24 clear decisions flipped: 87.5 %, returned
    thr = 0.0
    words, idx = error_words(v, thr, 3, n=24)
    assert np.all(np.abs(v[idx]) > 0.02)
    flip = words.copy()
    flip.reshape(-1)[[2, 9, 17]] ^= 1
    r = lm.error_check(t, vd, t_even, flip, thr, 0.5e-9, t_even[-1] + 1e-12)
    assert r["e_checked"] == 24 and r["e_errors"] == 3 and r["e_agree"] == pytest.approx(21 / 24)


def test_error_check_judges_inside_its_window_only():
    """Decisions whose instants lie past t_max (or before t_min) are not judged: there the summer is
    garbled (its sign reversed), so judging them would count errors."""
    t, vd, t_even, v = even_summer()
    thr = 0.0
    j0 = 10
    words, idx = error_words(v, thr, j0, n=60)
    t_max = t_even[idx[40]] + 1e-12            # decisions 0 .. 40 inside, 41 .. 59 past the end
    bad = vd.copy()
    bad[t > t_max] *= -1
    r = lm.error_check(t, bad, t_even, words, thr, t_even[j0] - 1e-12, t_max)
    assert r["e_errors"] == 0 and r["j0"] == j0
    assert r["e_checked"] + r["e_skipped"] == 41
    # the same window's start: decisions before t_min (the summer garbled there) are left out too
    t_min = t_even[idx[0]] - 1e-12
    bad2 = vd.copy()
    bad2[t < t_min] *= -1
    r = lm.error_check(t, bad2, t_even, words, thr, t_min, t_max)
    assert r["e_errors"] == 0 and r["j0"] == j0
    # a window that starts after the first decision: no alignment may put a judged decision before its start
    t_late = t_even[j0] + 1e-12
    r = lm.error_check(t, vd, t_even, words, thr, t_late, t_max)
    assert t_even[r["j0"]] > t_late and r["e_agree"] < 0.9


def test_error_check_fails_on_what_it_cannot_judge():
    t, vd, t_even, v = even_summer()
    thr = 0.05
    words, idx = error_words(v, thr, 7)
    with pytest.raises(ValueError, match="20 are needed"):
        lm.error_check(t, vd, t_even, words[:4], thr, 0.5e-9, t_even[-1] + 1e-12)   # 16 decisions
    few = lm.error_check(t, vd, t_even, words[:4], thr, 0.5e-9, t_even[-1] + 1e-12, min_judged=8)
    assert few["e_checked"] >= 8
    nan = vd.copy()
    nan[500] = np.nan
    with pytest.raises(ValueError):
        lm.error_check(t, nan, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12)
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, words, float("nan"), 0.5e-9, t_even[-1] + 1e-12)
    garbled = words.astype(int)
    garbled[3, 2] = 2
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, garbled, thr, 0.5e-9, t_even[-1] + 1e-12)
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, words.reshape(-1, 2), thr, 0.5e-9, t_even[-1] + 1e-12)
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, words, thr, 1.0, 2.0)          # no instant in the window


def test_compare_stream_latency_window():
    """The first word's bit 0 was sent at least one word (32 bits) and at most 32 + max_latency (126) bits
    before the word was sampled: latencies of 40 and 150 UI are found as they are. The window is one PRBS7
    period long, so a latency is known modulo 127 only: one of 20 UI (under a word, impossible) reads as 147."""
    sent = prbs.prbs(7, 2000, 0x7F)
    t_data0 = 8e-9
    first_sent = 700
    received = sent[first_sent:first_sent + 32 * 20].copy()
    for latency_ui in (40.0, 150.0):
        tw0 = t_data0 + (first_sent + latency_ui) * UI
        r = lm.compare_stream(received, sent, tw0, t_data0, UI)
        assert r["first_sent"] == first_sent and r["latency_bits"] == pytest.approx(latency_ui)
        assert r["errors"] == 0
    r = lm.compare_stream(received, sent, t_data0 + (first_sent + 20.0) * UI, t_data0, UI)
    assert r["latency_bits"] == pytest.approx(147.0) and r["errors"] == 0


def test_energy_counts_both_supplies_in_both_orders():
    t = np.linspace(0, 10e-9, 1001)
    for ia, ib in ((50e-3, 10e-3), (10e-3, 50e-3)):
        epb, ivcc, ivddl = lm.lane_energy(t, np.full_like(t, -ia), 2.5, np.full_like(t, -ib), 1.2,
                                          1e-9, 9e-9, UI)
        assert epb == pytest.approx((2.5 * ia + 1.2 * ib) / 10e9 * 1e12, rel=1e-9)
        assert ivcc == pytest.approx(ia * 1e3) and ivddl == pytest.approx(ib * 1e3)
    bad = np.full_like(t, -10e-3)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        lm.lane_energy(t, np.full_like(t, -50e-3), 2.5, bad, 1.2, 1e-9, 9e-9, UI)


def test_figure_lines_units():
    fig = {"errors": 0, "bits": 704, "latency_bits": 61.0, "eye_height_even": 0.0712,
           "eye_height_odd": 0.0735, "eye_width_even": 0.757, "eye_width_odd": 0.745, "energy": 14.41,
           "ivcc_ma": 52.0, "ivddl_ma": 8.0, "e_agree": 21 / 24, "e_errors": 3, "e_checked": 46}
    lines = lm.figure_lines(fig)
    assert "eye_height_even_mv = 71.20" in lines and "eye_height_odd_mv = 73.50" in lines
    assert "eye_width_even_ui = 0.757" in lines and "eye_width_odd_ui = 0.745" in lines
    assert "energy_pj_per_bit = 14.410" in lines
    assert "ivcc_ma = 52.00" in lines and "ivddl_ma = 8.00" in lines
    assert "errors = 0" in lines and "bits = 704" in lines and "latency_bits = 61.0" in lines
    assert "e_agree_pct = 87.5" in lines and "e_errors = 3" in lines and "e_checked = 46" in lines
    for k in ("e_agree", "e_checked"):
        gone = dict(fig)
        del gone[k]
        with pytest.raises(ValueError):
            lm.figure_lines(gone)
    with pytest.raises(ValueError):
        lm.figure_lines(dict(fig, e_agree=87.5))       # a percentage where a fraction belongs
    bad = dict(fig, eye_height_odd=float("nan"))
    with pytest.raises(ValueError):
        lm.figure_lines(bad)
    del bad["eye_height_odd"]
    with pytest.raises(ValueError):
        lm.figure_lines(bad)


def test_error_check_at_a_given_alignment_searches_none():
    """With j0 given the decisions are judged there only: at the right alignment every clear one agrees; at
    an alignment one even instant off the agreement is that alignment's (lower), not the best of a search;
    the decisions before the window are left out; a j0 past the window fails."""
    t, vd, t_even, v = even_summer()
    thr = 0.05
    j0 = 7
    words, idx = error_words(v, thr, j0)
    r = lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12, j0=j0)
    assert r["j0"] == j0 and r["e_errors"] == 0 and r["e_agree"] == 1.0
    off = lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12, j0=j0 + 1)
    assert off["j0"] == j0 + 1 and off["e_agree"] < 0.9
    searched = lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12)
    assert searched["j0"] == j0 and searched["e_agree"] == 1.0
    # a window opening after the first decisions: those are left out, the alignment kept
    t_late = t_even[j0 + 8] - 1e-12
    late = lm.error_check(t, vd, t_even, words, thr, t_late, t_even[-1] + 1e-12, j0=j0)
    assert late["j0"] == j0 and late["e_errors"] == 0
    assert late["e_checked"] + late["e_skipped"] == r["e_checked"] + r["e_skipped"] - 2
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12, j0=t_even.size + 3)
    with pytest.raises(ValueError):
        lm.error_check(t, vd, t_even, words, thr, 0.5e-9, t_even[-1] + 1e-12, j0=-1)


def test_figure_lines_without_a_judged_agreement():
    fig = {"errors": 0, "bits": 704, "latency_bits": 61.0, "eye_height_even": 0.0712,
           "eye_height_odd": 0.0735, "eye_width_even": 0.757, "eye_width_odd": 0.745, "energy": 14.41,
           "ivcc_ma": 52.0, "ivddl_ma": 8.0, "e_unjudged": "segment 1: at most 18 decisions; a = b"}
    lines = lm.figure_lines(fig)
    assert "eye_height_even_mv = 71.20" in lines and "errors = 0" in lines
    assert not [ln for ln in lines if ln.startswith(("e_agree", "e_errors", "e_checked"))]
    note = [ln for ln in lines if ln.startswith("error slicer's agreement not judged")]
    assert len(note) == 1 and "=" not in note[0] and "segment 1" in note[0]
    gone = dict(fig)
    del gone["eye_width_odd"]
    with pytest.raises(ValueError):
        lm.figure_lines(gone)


def test_too_few_clear_decisions_is_its_own_failure():
    """Too few clear decisions raise TooFewDecisions (a ValueError); garbled input a plain ValueError."""
    t, vd, t_even, v = even_summer()
    words, idx = error_words(v, 0.05, 7)
    with pytest.raises(lm.TooFewDecisions):
        lm.error_check(t, vd, t_even, words[:3], 0.05, 0.5e-9, t_even[-1] + 1e-12, j0=7)
    try:
        lm.error_check(t, vd, t_even, words.reshape(-1, 2), 0.05, 0.5e-9, t_even[-1] + 1e-12)
    except lm.TooFewDecisions:
        pytest.fail("garbled input reported as too few decisions")
    except ValueError:
        pass


# ---- the bit each instant decides: the instants' common phase out before rounding ----------------------
def _half_ui_instants(n, t_data0, step=1, seed=7):
    """n instants exactly half a UI after a bit boundary, one every `step` UI, each moved by a rounding-sized
    time (1e-22 s, either sign at random): what an AMI's instants on a UI/64 grid give."""
    rng = np.random.default_rng(seed)
    k = 40 + step * np.arange(n)
    return k, t_data0 + (k + 0.5) * UI + rng.choice([-1e-22, 1e-22], n)


def test_bit_index_at_exactly_half_a_ui_takes_one_neighbour_for_all():
    t_data0 = 1e-9
    for step in (1, 2):
        k, ts = _half_ui_instants(200, t_data0, step)
        naive = np.round((ts - t_data0) / UI).astype(int)
        assert len(set(naive - k)) == 2                     # the slip: some instants up, some down
        n = lm.bit_index(ts, t_data0, UI)
        assert np.all(np.diff(n) == step)                   # one neighbour for every instant
        assert np.all(n - k == 0)                           # the bit before: phi = +0.5 takes the earlier one


@pytest.mark.parametrize("phase_ui", [0.3, -0.3, 0.0, 0.45, -0.45])
def test_bit_index_is_the_plain_rounding_off_the_half(phase_ui):
    rng = np.random.default_rng(2)
    k = np.arange(10, 310)
    ts = -2e-9 + (k + phase_ui) * UI + rng.normal(0, 0.5e-12, k.size)    # 0.5 ps rms of clock wander
    assert np.array_equal(lm.bit_index(ts, -2e-9, UI), k)
    assert np.array_equal(lm.bit_index(ts, -2e-9, UI), np.round((ts + 2e-9) / UI).astype(int))


def test_bit_index_straddling_the_half_stays_one_neighbour():
    # phases 0.49 and 0.51 alternately (one ps either side of the half): each instant still takes one bit
    k = np.arange(0, 100)
    ts = (k + 0.5 + np.where(k % 2 == 0, -0.01, 0.01)) * UI
    n = lm.bit_index(ts, 0.0, UI)
    assert np.all(np.diff(n) == 1)


def test_bit_index_refuses_what_it_cannot_place():
    with pytest.raises(ValueError):
        lm.bit_index([], 0.0, UI)
    with pytest.raises(ValueError):
        lm.bit_index([1e-10, float("nan")], 0.0, UI)
    with pytest.raises(ValueError):
        lm.bit_index([1e-10, 2e-10], 0.0, 0.0)
    with pytest.raises(ValueError):                          # instants at every phase: no sampling clock
        lm.bit_index((np.arange(400) * 0.37 + 0.01) * UI, 0.0, UI)


def test_summer_eye_at_exactly_half_a_ui():
    bits = prbs.prbs(7, 800, 0x7F)
    t_data0, lag, a = 1e-9, 9, 0.1
    k, t_even = _half_ui_instants(120, t_data0, step=2)
    s = 2.0 * bits[k - lag] - 1.0
    t = np.arange(t_even[0] - 0.2e-9, t_even[-1] + 0.2e-9, 0.5e-12)
    se = np.interp(t, t_even, a * s)
    e, got_lag = lm.summer_eye(t, se, t_even, bits, t_data0, t_even[2], t_even[-3], UI, T_CK)
    assert got_lag == lag
    assert e.height == pytest.approx(2 * a, abs=1e-4)


def test_bit_index_phase_spread_at_its_bound():
    """39 instants on the bit grid and one 0.2 UI off it (either side) are one sampling clock: their bits back;
    one 0.3 UI off is over MAX_PHASE_SPREAD_UI (0.25) about the common phase and refused."""
    k = np.arange(40)
    for sign in (1, -1):
        for d, ok in ((0.2, True), (0.3, False)):
            x = k.astype(float)
            x[7] += sign * d
            if ok:
                assert np.array_equal(lm.bit_index(x * UI, 0.0, UI), k)
            else:
                with pytest.raises(ValueError, match="spread"):
                    lm.bit_index(x * UI, 0.0, UI)


def half_rate_summer(n_inst, bits, lag=3, t0=0.4e-9):
    """A half-rate summer at +-0.1 V at instants t0 + 2 k UI (bit n decided at t0 + n UI, lag bits late), linear
    between its instants; returns t, vd, the instants."""
    tk = t0 + 2 * UI * np.arange(n_inst)
    n = np.round(tk / UI).astype(int) - lag
    v = 0.1 * (2.0 * bits[n] - 1.0)
    t = np.arange(tk[0] - 2 * UI, tk[-1] + 2 * UI, 1e-12)
    return t, np.interp(t, tk, v), tk


def test_summer_eye_needs_16_instants_in_its_window():
    """16 instants inside the window give the eye (0.2 V, the lag); 15 are refused."""
    bits = prbs.prbs(7, 200, 0x7F)
    t, vd, tk = half_rate_summer(40, bits)
    for n_in, ok in ((16, True), (15, False)):
        t_min, t_max = tk[5] - 1e-12, tk[5 + n_in - 1] + 1e-12
        if ok:
            e, lag = lm.summer_eye(t, vd, tk, bits, 0.0, t_min, t_max, UI, 2 * UI)
            assert lag == 3 and e.height == pytest.approx(0.2, rel=0, abs=1e-9) and e.n_samples == 16
        else:
            with pytest.raises(ValueError, match="too few"):
                lm.summer_eye(t, vd, tk, bits, 0.0, t_min, t_max, UI, 2 * UI)
