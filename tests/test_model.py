"""Known-answer tests of the C++ model (model/): the time-domain run (rx_run, the class behind the DPI
entry points), the statistical eye (rx_stateye) and the parameter file's reader.

The parameter files here are test inputs written by the tests: an ideal channel (a one-UI rectangle at the
pads) with flat stages, so that every figure has an answer by hand.
"""
import os
import re
import subprocess

import numpy as np
import pytest

from ilink.prbs import prbs, words_to_bits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
BUILD = os.path.join(MODEL, "build")
STANDIN = os.path.join(ROOT, "tests", "cases", "model", "standin_tt.params")


@pytest.fixture(scope="module", autouse=True)
def build():
    subprocess.run(["make", "-s", "-C", MODEL], check=True, capture_output=True)


def flat_params(**over):
    """An ideal channel: the pads see tx_amp_v for one UI (2 ps list), nothing from the aggressor; flat stages."""
    n = 200
    p = {
        "corner": "test", "ui_s": 1e-10, "tx_amp_v": 0.1, "pulse_dt_s": 2e-12,
        "pulse_victim_v": [1.0 if i < 50 else 0.0 for i in range(n)],
        "pulse_fext_v": [0.0] * n,
        "buf_k": 1, "buf_p_hz": 1e15, "sum_k": 1, "sum_p_hz": 1e15,
        "os_v": [0.0] * 128, "tap_v": [0.0] * 64, "trim_v": [0.0] * 128, "trimo_v": [0.0] * 128,
        "trimx_v": [0.0] * 128, "lvl_v": [0.0] * 64,
        "slicer_sens_v": 1e-3, "slicer_ckq_s": 17e-12, "slicer_tau_s": 3e-12, "dfe_loop_s": 60e-12,
        "noise_in_v_rms": 0.0, "slicer_noise_v_rms": 0.0, "jitter_rms_s": 0.0,
        "off_buf_v": 0, "off_even_v": 0, "off_odd_v": 0, "off_err_v": 0,
        "e_pos": 0, "agg_bit_phase": 0, "agg_edge_offset_s": 0,
    }
    for s in ("ctle1", "ctle2"):
        p[s + "_k"] = [1.0] * 64
        for k in ("_z_hz", "_p1_hz", "_p2_hz"):
            p[s + k] = [1e15] * 64
        p[s + "_fit_err_db"] = [0.0] * 64
    p.update(over)
    return p


def write(tmp_path, p, name="t.params"):
    path = tmp_path / name
    lines = ["# test input written by tests/test_model.py"]
    for k, v in p.items():
        if isinstance(v, (list, tuple, np.ndarray)):
            v = " ".join("%.12g" % x for x in v)
        lines.append("%s = %s" % (k, v))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(path, seed=1, nwords=20, *extra, trace=None):
    args = [os.path.join(BUILD, "rx_run"), path, str(seed), str(nwords)] + [str(x) for x in extra]
    if trace:
        args += ["--trace", trace]
    r = subprocess.run(args, capture_output=True, text=True)
    return r


def words(out):
    q, e = [], []
    for m in re.finditer(r"^word = \d+ q = 0x([0-9a-f]+) e = 0x([0-9a-f]+)$", out, re.M):
        q.append(int(m.group(1), 16))
        e.append(int(m.group(2), 16))
    boff = int(re.search(r"^bit_offset = (\d+)$", out, re.M).group(1))
    return q, e, boff


def expected_bits(boff, nbits):
    """Slot j carries PRBS7 bit j + bit_offset (the word boundary's phase)."""
    p = prbs(7, 127 * (nbits // 127 + 3), 0x7F)
    return p[boff:boff + nbits]


def trace_rows(path):
    a = np.loadtxt(path, comments="#")
    return a


# ---- time domain -----------------------------------------------------------------------------------------
def test_flat_channel_gives_prbs_back(tmp_path):
    r = run(write(tmp_path, flat_params()), 5, 20)
    assert r.returncode == 0, r.stderr
    q, e, boff = words(r.stdout)
    got = words_to_bits(q, 32)
    exp = expected_bits(boff, got.size)
    assert np.array_equal(got, exp)
    # The same words read with q31 as the earliest bit (the order swapped) do not give the PRBS.
    swapped = words_to_bits([int("{:032b}".format(w)[::-1], 2) for w in q], 32)
    assert np.count_nonzero(swapped != exp) > 100


@pytest.mark.parametrize("e_pos", [0, 2, 6, 10])
def test_error_slicer_bits(tmp_path, e_pos):
    """lvl_v = 0: the error slicer decides the even data bit of slot 8k + e_pos (counted from the word's q0,
    into the next word for e_pos >= 8), kept as e[k]."""
    r = run(write(tmp_path, flat_params(e_pos=e_pos)), 7, 20)
    assert r.returncode == 0, r.stderr
    q, e, _ = words(r.stdout)
    bits = words_to_bits(q, 32)
    n = len(q) - 1                               # the last word's e may reach past the words printed
    for w in range(n):
        for k in range(4):
            assert (e[w] >> k) & 1 == bits[32 * w + 8 * k + e_pos]
    # e read in the other order (e3 earliest) or at a neighbouring even bit does not match.
    bad_order = sum(((e[w] >> (3 - k)) & 1) != bits[32 * w + 8 * k + e_pos] for w in range(n) for k in range(4))
    bad_bit = sum(((e[w] >> k) & 1) != bits[32 * w + 8 * k + e_pos + 2] for w in range(n) for k in range(4))
    assert bad_order > 5 and bad_bit > 5


def test_error_slicer_level_sign(tmp_path):
    """A positive level above the data (+100 mV) gives e = 0; below -100 mV gives e = 1."""
    hi = run(write(tmp_path, flat_params(lvl_v=[0.15] * 64)), 1, 10)
    lo = run(write(tmp_path, flat_params(lvl_v=[-0.15] * 64), "lo.params"), 1, 10)
    assert all(x == 0 for x in words(hi.stdout)[1])
    assert all(x == 0xF for x in words(lo.stdout)[1])
    # lvl just under the data level: e follows the data
    mid = run(write(tmp_path, flat_params(lvl_v=[0.08] * 64), "mid.params"), 1, 10)
    q, e, _ = words(mid.stdout)
    assert all((ew >> k) & 1 == (qw >> (8 * k)) & 1 for qw, ew in zip(q, e) for k in range(4))


def test_tap_factor_two_and_sign(tmp_path):
    """The summer's feedback is -h1 g(t): twice tap_v gives twice the change; a previous 1 lowers the output."""
    rows = []
    for scale, name in ((1.0, "a"), (2.0, "b")):
        tap = [0.01 * scale * (c - 32) / 32 for c in range(64)]
        path = write(tmp_path, flat_params(tap_v=tap, dfe_loop_s=30e-12), name + ".params")
        tr = str(tmp_path / (name + ".trace"))
        r = run(path, 3, 10, "--codes", 4, 4, 4, 4, 64, 63, 64, 64, 64, 32, trace=tr)
        assert r.returncode == 0, r.stderr
        rows.append(trace_rows(tr))
    a, b = rows
    da = a[:, 4] - a[:, 3]
    db = b[:, 4] - b[:, 3]
    data = a[:, 1] < 2
    assert np.allclose(db[data][2:], 2 * da[data][2:], rtol=1e-9, atol=1e-12)
    # h1 = 0.01 * 31/32 V; the previous decision (the other path) settles within 10 % by dfe_loop_s < UI
    dec = a[data]
    h1 = 0.01 * 31 / 32
    prev = 2 * dec[:-1, 6] - 1
    assert np.all(np.abs(da[data][1:] + h1 * prev) < 0.1 * h1)


def test_offset_and_trim_move_the_decision(tmp_path):
    """Even slicer: q = [y + off - trim > 0], the trim a 7-bit code (mid code 64 zero). With trim_v[c] =
    0.2 (c - 64) / 63 V, code 127 (+0.2 V) makes every even bit 0, code 1 (-0.2 V) every even bit 1, and the
    default (mid) code reads 0 V: the PRBS comes back whole (at a mid code of 32 the trim would be -0.1 V, over
    the 0.1 V data, and every even bit 1). An even offset drift of +0.4 V at code 127 makes them 1 again."""
    trim = [0.2 * (c - 64) / 63 for c in range(128)]
    path = write(tmp_path, flat_params(trim_v=trim))
    hi = words(run(path, 1, 6, "--codes", 4, 4, 4, 4, 64, 32, 127, 64, 64, 32).stdout)[0]
    assert all(w & 0x55555555 == 0 for w in hi)
    assert any(w & 0xAAAAAAAA for w in hi)
    lo = words(run(path, 1, 6, "--codes", 4, 4, 4, 4, 64, 32, 1, 64, 64, 32).stdout)[0]
    assert all(w & 0x55555555 == 0x55555555 for w in lo[1:])
    up = words(run(path, 1, 6, "--codes", 4, 4, 4, 4, 64, 32, 127, 64, 64, 32, "--offset", 1, 0.4).stdout)[0]
    assert all(w & 0x55555555 == 0x55555555 for w in up[1:])
    # odd path untouched by the even trim
    assert any(w & 0xAAAAAAAA != 0xAAAAAAAA for w in hi)
    # the default codes: the trims at 64, entry 64 of the list (0 V)
    q, _, boff = words(run(path, 1, 6).stdout)
    got = words_to_bits(q, 32)
    assert np.array_equal(got, expected_bits(boff, got.size))


def test_trim_codes_are_7_bit(tmp_path):
    """The three trims take codes 0..127 (rx_run's --codes and rx_stateye's options): 127 and 0 are taken, 128
    and -1 are refused naming the code; tap stays 6 bits (64 refused). A code between 64 and 127 reads its own
    entry of the 128-entry list: trim code 100 with +0.2 V at entry 100 alone makes every even bit 0."""
    trim = [0.0] * 128
    trim[100] = 0.2
    path = write(tmp_path, flat_params(trim_v=trim))
    ok = run(path, 1, 4, "--codes", 4, 4, 4, 4, 64, 32, 127, 0, 127, 32)
    assert ok.returncode == 0, ok.stderr
    for i, name in ((6, "trime"), (7, "trimo"), (8, "trimx")):
        for bad in (128, -1):
            codes = [4, 4, 4, 4, 64, 32, 64, 64, 64, 32]
            codes[i] = bad
            r = run(path, 1, 4, "--codes", *codes)
            assert r.returncode != 0 and ("%s = %d is outside 0..127" % (name, bad)) in r.stderr, r.stderr
    r = run(path, 1, 4, "--codes", 4, 4, 4, 4, 64, 64, 64, 64, 64, 32)
    assert r.returncode != 0 and "tap = 64 is outside 0..63" in r.stderr
    for opt in ("--trime", "--trimo", "--trimx"):
        r = subprocess.run([os.path.join(BUILD, "rx_stateye"), path, opt, "128"], capture_output=True, text=True)
        assert r.returncode != 0 and "= 128 is outside 0..127" in r.stderr
    hi = words(run(path, 1, 6, "--codes", 4, 4, 4, 4, 64, 32, 100, 64, 64, 32).stdout)[0]
    assert all(w & 0x55555555 == 0 for w in hi) and any(w & 0xAAAAAAAA for w in hi)
    nxt = words(run(path, 1, 6, "--codes", 4, 4, 4, 4, 64, 32, 99, 64, 64, 32).stdout)[0]
    assert any(w & 0x55555555 for w in nxt)                          # entry 99 is 0 V: the data again


def test_each_slicer_its_own_trim(tmp_path):
    """trimo_v moves the odd slicer alone, trimx_v the error slicer alone, trim_v the even slicer alone; a file
    without trimo_v or trimx_v fails (no other slicer's list stands for it)."""
    up = [0.2] * 128
    odd = words(run(write(tmp_path, flat_params(trimo_v=up)), 1, 6).stdout)
    assert all(w & 0xAAAAAAAA == 0 for w in odd[0])                  # every odd bit 0
    assert any(w & 0x55555555 for w in odd[0])                       # the even bits still follow the data
    assert any(x for x in odd[1])                                    # the error slicer still follows the data
    err = words(run(write(tmp_path, flat_params(trimx_v=up), "x.params"), 1, 6).stdout)
    assert all(x == 0 for x in err[1]) and any(w & 0xAAAAAAAA for w in err[0])
    even = words(run(write(tmp_path, flat_params(trim_v=up), "t.params"), 1, 6).stdout)
    assert all(w & 0x55555555 == 0 for w in even[0][1:])              # every even bit 0
    assert any(w & 0xAAAAAAAA for w in even[0][1:]) and any(x for x in even[1][1:])
    for key in ("trimo_v", "trimx_v"):
        p = flat_params()
        del p[key]
        r = run(write(tmp_path, p, "m.params"), 1, 6)
        assert r.returncode != 0 and key in r.stderr and "missing" in r.stderr


def test_idle_gives_noise_only(tmp_path):
    path = write(tmp_path, flat_params(noise_in_v_rms=1e-3))
    q, _, _ = words(run(path, 2, 40, "--idle").stdout)
    bits = words_to_bits(q[2:], 32)
    assert 0.4 < bits.mean() < 0.6          # the seeded noise toss, no data


def test_standin_runs_and_is_seeded(tmp_path):
    a = run(STANDIN, 11, 30)
    b = run(STANDIN, 11, 30)
    c = run(STANDIN, 12, 30)
    assert a.returncode == 0, a.stderr
    assert a.stdout == b.stdout
    assert a.stdout != c.stdout


# ---- the reader ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("edit, key", [
    (lambda p: p.update(sum_k="x1"), "sum_k"),
    (lambda p: p.pop("e_pos"), "e_pos"),
    (lambda p: p.update(tap_v=[0.0] * 63), "tap_v"),
    (lambda p: p.update(os_v=[0.0] * 64), "os_v"),
    (lambda p: p.update(trim_v=[0.0] * 64), "trim_v"),          # the trims take 7-bit codes: 128 entries
    (lambda p: p.update(trimo_v=[0.0] * 64), "trimo_v"),
    (lambda p: p.update(trimx_v=[0.0] * 127), "trimx_v"),
    (lambda p: p.update(pulse_fext_v=[0.0] * 10), "pulse_fext_v"),
    (lambda p: p.update(bogus_key=1), "bogus_key"),
    (lambda p: p.update(ui_s=0), "ui_s"),
    (lambda p: p.update(corner="two words"), "corner"),
    (lambda p: p.update(e_pos=3), "e_pos"),
    (lambda p: p.update(e_pos=32), "e_pos"),
    (lambda p: p.update(slicer_noise_v_rms=-1e-3), "slicer_noise_v_rms"),
    (lambda p: p.update(slicer_noise_v_rms="1e-3 2e-3"), "slicer_noise_v_rms"),
])
def test_garbled_file_fails(tmp_path, edit, key):
    p = flat_params()
    edit(p)
    path = write(tmp_path, p)
    for exe in (["rx_run", path, "1", "2"], ["rx_stateye", path]):
        r = subprocess.run([os.path.join(BUILD, exe[0])] + exe[1:], capture_output=True, text=True)
        assert r.returncode != 0
        assert key in r.stderr


def test_missing_file_fails(tmp_path):
    r = run(str(tmp_path / "none.params"))
    assert r.returncode != 0 and "cannot open" in r.stderr


def test_selftest():
    r = subprocess.run([os.path.join(BUILD, "rx_selftest")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout


# ---- the statistical eye ---------------------------------------------------------------------------------
def stateye(path, *args):
    r = subprocess.run([os.path.join(BUILD, "rx_stateye"), path] + [str(a) for a in args], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def test_stateye_prints_its_figures(tmp_path):
    f = stateye(STANDIN, "--c1", 36, "--c2", 36, "--tap", 24)
    for k in ("agg_bit_phase", "agg_edge_offset_ps", "margin_1e12_ui", "eye_height_1e12_mv",
              "assumed_noise_v_rms", "assumed_jitter_s_rms"):
        assert k in f
    assert f["assumed_noise_v_rms"] == pytest.approx(1.0e-3)


def test_stateye_flat_noise(tmp_path):
    """No ISI: height 2 (A - Q sigma), Q(1e-12) = 7.034; sigma = 1 mV gives 185.9 mV, 2 mV 171.9 mV."""
    for sig, h in ((1e-3, 2 * (0.1 - 7.034e-3)), (2e-3, 2 * (0.1 - 2 * 7.034e-3))):
        f = stateye(write(tmp_path, flat_params(noise_in_v_rms=sig)), "--edges", 1)
        assert f["eye_height_1e12_mv"] == pytest.approx(h * 1e3, abs=0.5)
        assert 0.9 < f["margin_1e12_ui"] <= 1.0


@pytest.mark.parametrize("tap_code, h1, height", [
    (32, 0.0, 2 * (0.1 - 0.03)),        # no DFE: the post-cursor closes 2 * 30 mV
    (48, 0.015, 2 * (0.1 - 0.015)),     # half the tap
    (63, 0.03, 0.2),                    # the tap cancels the post-cursor
    (16, -0.015, 2 * (0.1 - 0.045)),    # the wrong sign doubles it
])
def test_stateye_dfe(tmp_path, tap_code, h1, height):
    n = 200
    pv = [1.0 if i < 50 else (0.3 if i < 100 else 0.0) for i in range(n)]
    tap = [0.0] * 64
    tap[48], tap[63], tap[16] = 0.015, 0.03, -0.015
    p = flat_params(pulse_victim_v=pv, tap_v=tap, dfe_loop_s=10e-12)
    f = stateye(write(tmp_path, p), "--tap", tap_code, "--edges", 1)
    assert f["h1_mv"] == pytest.approx(h1 * 1e3, abs=1e-6)
    assert f["eye_height_1e12_mv"] == pytest.approx(height * 1e3, abs=0.5)
    assert f["eye_height_pd_mv"] == pytest.approx(height * 1e3, abs=0.5)


def test_stateye_peak_distortion_counts_every_cursor(tmp_path):
    """Cursors +20 % and -10 % after the main one: peak distortion 2 (100 - 20 - 10) = 140 mV with no tap;
    with 1 mV of noise the worst pattern (probability 1/4) sets the 1e-12 eye: Q(z) = 4e-12, z = 6.839, so
    2 (100 - 30 - 6.84) = 126.3 mV (7.03 sigma, as if the pattern were certain, would give 125.9 mV)."""
    n = 200
    pv = [1.0 if i < 50 else (0.2 if i < 100 else (-0.1 if i < 150 else 0.0)) for i in range(n)]
    f = stateye(write(tmp_path, flat_params(pulse_victim_v=pv, noise_in_v_rms=1e-3)), "--edges", 1)
    assert f["eye_height_pd_mv"] == pytest.approx(140.0, abs=0.5)
    assert f["eye_height_1e12_mv"] == pytest.approx(2 * (100 - 30 - 6.839), abs=0.25)


@pytest.mark.parametrize("blip_ps, worst_ps", [(0, 40), (20, 20), (60, 80)])
def test_stateye_worst_aggressor_edge(tmp_path, blip_ps, worst_ps):
    """A 20 ps aggressor blip bigger than the eye splits it; the worst edge offset centres the blip on the
    victim's cursor (49 ps into its UI): offset = 49 - blip - 10 (mod 100), within a step of 6.25 ps."""
    n = 200
    i0 = blip_ps // 2
    pf = [1.5 if i0 <= i < i0 + 10 else 0.0 for i in range(n)]   # 0.15 V at tx_amp_v = 0.1 V
    f = stateye(write(tmp_path, flat_params(pulse_fext_v=pf)))
    d = (f["agg_edge_offset_ps"] - worst_ps + 50) % 100 - 50
    assert abs(d) <= 6.3
    assert f["margin_1e12_ui"] < 0.5


# ---- the DPI entry points, from C ------------------------------------------------------------------------
@pytest.fixture(scope="module")
def dpi_driver(tmp_path_factory):
    exe = str(tmp_path_factory.mktemp("dpi") / "dpi_driver")
    subprocess.run(["gcc", "-std=c99", "-O2", "-I", MODEL, os.path.join(ROOT, "tests", "cases", "model", "dpi_driver.c"),
                    os.path.join(BUILD, "librx_model.a"), "-lstdc++", "-lm", "-o", exe], check=True)
    return exe


def test_dpi_from_c(dpi_driver):
    """open, set_codes, set_idle, word and close from C: the PRBS7 after idle; bad calls print their reason."""
    r = subprocess.run([dpi_driver, STANDIN, "9", "60", "10"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "no model open" in r.stderr and "tap = 99" in r.stderr and "'which' = 7" in r.stderr
    # the 7-bit trims: 127, 0 and 127 taken, trime 128 refused (two calls ignored in all: trime 128 and tap 99)
    assert "trime = 128 is outside 0..127" in r.stderr and r.stderr.count("rx_model_set_codes ignored") == 2
    q = [int(x, 16) for x in re.findall(r"^q = 0x([0-9a-f]+)", r.stdout, re.M)]
    assert len(q) == 60
    bits = words_to_bits(q[14:], 32)          # after idle and the channel's delay
    ref = prbs(7, 127 * 3, 0x7F)
    # the PRBS7 at some phase: every later bit follows b[n] = b[n-7] xor b[n-6]
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert any(np.array_equal(bits[:127], np.roll(ref[:127], -k)) for k in range(127))


def test_dpi_open_fails_with_reason(dpi_driver, tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text(re.sub(r"^e_pos = .*\n", "", open(STANDIN).read(), flags=re.M))
    r = subprocess.run([dpi_driver, str(bad), "1", "4"], capture_output=True, text=True)
    assert "open = 1" in r.stdout and "e_pos" in r.stderr and r.returncode == 1


def test_stateye_bathtub(tmp_path):
    """No ISI, 1 mV of noise at the summer input against a 100 mV cursor: inside the UI the bathtub is under
    1e-12 on both paths, and its phases under 1e-12 add up to the printed widths. With the even path's
    threshold at +95 mV (trim code 100, a 7-bit code past 63), 4 sigma under the cursor, the even column reads about 1.6e-5 there
    while the odd column stays under 1e-12 (a swapped column or a lost threshold shows)."""
    tub = tmp_path / "tub.txt"

    def rows_of(f):
        return [list(map(float, ln.split())) for ln in tub.read_text().splitlines() if not ln.startswith("#")]

    f = stateye(write(tmp_path, flat_params(noise_in_v_rms=1e-3)), "--edges", 1, "--bathtub", tub)
    rows = rows_of(f)
    assert rows and all(len(r) == 3 for r in rows)
    ph = [r[0] for r in rows]
    assert ph == sorted(ph) and ph[0] < -0.5 < 0.5 < ph[-1]
    step = ph[1] - ph[0]
    for path, key in ((1, "width_even_1e12_ui"), (2, "width_odd_1e12_ui")):
        assert sum(1 for r in rows if r[path] <= 1e-12) * step == pytest.approx(f[key], abs=0.5 * step)
    inside = [r for r in rows if abs(r[0]) < 0.1]
    assert inside and all(r[1] < 1e-12 and r[2] < 1e-12 for r in inside)
    trim = [0.0] * 128
    trim[100] = 0.095
    f = stateye(write(tmp_path, flat_params(noise_in_v_rms=1e-3, trim_v=trim)), "--edges", 1, "--trime", 100,
                "--bathtub", tub)
    inside = [r for r in rows_of(f) if abs(r[0]) < 0.1]
    assert all(5e-6 < r[1] < 5e-5 and r[2] < 1e-12 for r in inside)
    assert f["width_even_1e12_ui"] == 0.0 and f["width_odd_1e12_ui"] > 0.9


def test_stateye_bathtub_bad_file_fails(tmp_path):
    r = subprocess.run([os.path.join(BUILD, "rx_stateye"), write(tmp_path, flat_params()), "--bathtub",
                        str(tmp_path / "no" / "such" / "dir" / "tub.txt")], capture_output=True, text=True)
    assert r.returncode != 0 and "cannot write" in r.stderr


def _triangle(rise_ps, fall_ps, n=200, step_ps=2.0):
    """A triangle pulse, 1 at its peak as the file gives it: rising over rise_ps, then falling over fall_ps."""
    out = []
    for i in range(n):
        t = step_ps * i
        out.append(t / rise_ps if t <= rise_ps else max(0.0, (rise_ps + fall_ps - t) / fall_ps))
    return out


def test_stateye_sampling_phase_is_the_centre_of_the_common_opening(tmp_path):
    """A triangle pulse, rising over 60 ps and falling over 100 ps (0.1 V peak), no noise: a phase tau is open
    where p(tau) - |p(tau - UI)| - |p(tau + UI)| exceeds the 1 mV sensitivity, 22.9 to 122.1 ps, so the sampling
    phase is their centre, 72.5 ps, not the peak at 60 ps; the height printed is the one there, 2 x 87.5 mV,
    and the best phase's (the peak's, 200 mV) beside it."""
    f = stateye(write(tmp_path, flat_params(pulse_victim_v=_triangle(60, 100))), "--edges", 1)
    assert f["sample_phase_ps"] == pytest.approx(72.5, abs=1.2)
    assert f["eye_height_1e12_mv"] == pytest.approx(175.0, abs=2.0)
    assert f["eye_height_best_1e12_mv"] == pytest.approx(200.0, abs=1.0)
    assert f["best_phase_ps"] == pytest.approx(60.0, abs=1.2)
    # the mirror image (rising over 100 ps, falling over 60 ps): open 37.9 .. 137.1 ps, centre 87.5 ps, before
    # the peak at 100 ps
    g = stateye(write(tmp_path, flat_params(pulse_victim_v=_triangle(100, 60))), "--edges", 1)
    assert g["sample_phase_ps"] == pytest.approx(87.5, abs=1.2)
    assert g["best_phase_ps"] == pytest.approx(100.0, abs=1.2)


def _open_centre(p_of, level, ui=100.0):
    """Centre (ps) of the phases tau where p(tau) - |p(tau - UI)| - |p(tau + UI)| > level (peak distortion)."""
    tau = np.arange(0.0, 200.0, 0.05)
    g = p_of(tau) - np.abs(p_of(tau - ui)) - np.abs(p_of(tau + ui))
    op = tau[g > level]
    return 0.5 * (op.min() + op.max())


def test_stateye_sampling_phase_serves_both_paths(tmp_path):
    """A linear rise over 30 ps and a cubic fall to 160 ps: the opening's centre depends on the level it is cut
    at (52.6 ps at 1 mV, 41.5 ps at 31 mV). With the odd path's threshold 30 mV up (trim code 100), that path
    needs p - isi > 31 mV, the even one > 1 mV; the phase is the centre of the opening common to both (the odd
    one's), not the even path's alone."""
    def p_of(t):
        t = np.asarray(t, dtype=float)
        return np.where(t < 0, 0.0, np.where(t <= 30, t / 30, np.maximum(0.0, 1 - (t - 30) / 130) ** 3))
    pv = list(p_of(2.0 * np.arange(200)))
    trim = [0.0] * 128
    trim[100] = 0.03
    f = stateye(write(tmp_path, flat_params(pulse_victim_v=pv, trimo_v=trim)), "--edges", 1, "--trimo", 100)
    both = _open_centre(p_of, 0.31)
    even_only = _open_centre(p_of, 0.01)
    assert abs(both - even_only) > 5.0
    assert f["sample_phase_ps"] == pytest.approx(both, abs=1.5)


def test_stateye_counts_the_slicers_own_noise(tmp_path):
    """No ISI, 1 mV at the summer input (sum_k 1): height 2 (A - Q sigma), Q(1e-12) = 7.034. With the slicer's
    own 1 mV the noise at the slicer is sqrt(2) mV: 180.1 mV instead of 185.9 mV; 2 mV of its own, sqrt(5) mV:
    168.5 mV. Written as 0, none is counted; absent from the file, the file fails (nothing stands for it)."""
    f0 = stateye(write(tmp_path, flat_params(noise_in_v_rms=1e-3)), "--edges", 1)
    assert f0["slicer_noise_counted"] == 1 and f0["assumed_slicer_noise_v_rms"] == 0.0
    p = flat_params(noise_in_v_rms=1e-3)
    del p["slicer_noise_v_rms"]
    r = subprocess.run([os.path.join(BUILD, "rx_stateye"), write(tmp_path, p, "n.params"), "--edges", "1"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "slicer_noise_v_rms" in r.stderr and "missing" in r.stderr
    assert f0["eye_height_1e12_mv"] == pytest.approx(2 * (100 - 7.034), abs=0.5)
    for sn, sig in ((1e-3, 2 ** 0.5 * 1e-3), (2e-3, 5 ** 0.5 * 1e-3)):
        f = stateye(write(tmp_path, flat_params(noise_in_v_rms=1e-3, slicer_noise_v_rms=sn)), "--edges", 1)
        assert f["slicer_noise_counted"] == 1 and f["assumed_slicer_noise_v_rms"] == pytest.approx(sn)
        assert f["noise_at_slicer_v_rms"] == pytest.approx(sig, rel=1e-3)
        assert f["eye_height_1e12_mv"] == pytest.approx(2 * (0.1 - 7.034 * sig) * 1e3, abs=0.5)
        assert f["assumed_jitter_s_rms"] == 0.0


def test_time_domain_slicer_noise(tmp_path):
    """The slicer's own noise in the time-domain model: 40 mV rms against a 40 mV bit turns about 16 % of the
    decisions (Q(1)), each slicer drawing its own; with none the PRBS comes back whole. (40 mV: under the parameter
    file's 50 mV bound on a slicer's noise, model/params.cpp.)"""
    r = run(write(tmp_path, flat_params(slicer_noise_v_rms=0.04, tx_amp_v=0.04)), 5, 20)
    assert r.returncode == 0, r.stderr
    q, e, boff = words(r.stdout)
    got = words_to_bits(q, 32)
    frac = np.count_nonzero(got != expected_bits(boff, got.size)) / got.size
    assert 0.10 < frac < 0.22
    r = run(write(tmp_path, flat_params(slicer_noise_v_rms=0.0, tx_amp_v=0.04), "z.params"), 5, 20)
    q, e, boff = words(r.stdout)
    got = words_to_bits(q, 32)
    assert np.array_equal(got, expected_bits(boff, got.size))
