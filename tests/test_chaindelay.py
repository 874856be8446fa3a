"""Known-answer tests of the chain's excess delay (py/ilink/chaindelay.py), its parameter keys (py/ilink/charac.py,
model/params.cpp) and the model's sampling phase that carries it (rx_stateye)."""
import os
import re
import subprocess

import numpy as np
import pytest

from ilink import chaindelay, charac, fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
F = np.logspace(7, np.log10(15e9), 65)          # the ac deck's grid: 20 points a decade, 10 MHz .. 15 GHz


def delayed(h, tau):
    return h * np.exp(-2j * np.pi * F * tau)


H_CTLE = fit.h_ctle(F, 0.8, 1.2e9, 4.5e9, 21e9)


def test_a_known_delay_is_recovered_with_its_sign():
    for tau in (2.5e-12, 0.4e-12, -1.5e-12):
        t, phi0 = chaindelay.excess_delay(F, delayed(H_CTLE, tau), H_CTLE)
        assert t == pytest.approx(tau, abs=0.005e-12) and abs(phi0) < 1e-6
    # the ratio taken the other way round (fit over measured) gives the opposite sign: a slip shows
    t, _ = chaindelay.excess_delay(F, H_CTLE, delayed(H_CTLE, 2.5e-12))
    assert t == pytest.approx(-2.5e-12, abs=0.005e-12)


def test_the_band_is_1_to_5_ghz():
    # an extra phase outside 1..5 GHz only (a step at 8 GHz) changes nothing; inside it, it counts
    extra = np.where(F > 8e9, np.exp(-0.5j), 1.0)
    t, _ = chaindelay.excess_delay(F, delayed(H_CTLE, 2e-12) * extra, H_CTLE)
    assert t == pytest.approx(2e-12, abs=0.005e-12)
    t2, _ = chaindelay.excess_delay(F, delayed(H_CTLE, 2e-12), H_CTLE, band=(1e9, 10e9))
    assert t2 == pytest.approx(2e-12, abs=0.005e-12)


def test_not_a_delay_fails():
    with pytest.raises(ValueError, match="constant phase"):
        chaindelay.excess_delay(F, -delayed(H_CTLE, 2e-12), H_CTLE)             # an inverted polarity
    with pytest.raises(ValueError, match="constant phase"):
        chaindelay.excess_delay(F, delayed(H_CTLE, 2e-12) * np.exp(0.3j), H_CTLE)
    with pytest.raises(ValueError, match="not a stage's delay"):
        chaindelay.excess_delay(F, delayed(H_CTLE, 30e-12), H_CTLE)


def test_garbled_input_fails():
    h = delayed(H_CTLE, 2e-12)
    bad = h.copy()
    bad[30] = np.nan
    for args in ((F, bad, H_CTLE), (F[:-1], h, H_CTLE), (F[::-1], h, H_CTLE), (F, h, np.zeros_like(H_CTLE))):
        with pytest.raises(ValueError):
            chaindelay.excess_delay(*args)
    few = F < 1.5e9                                   # 4 points of the band left
    with pytest.raises(ValueError, match="points within"):
        chaindelay.excess_delay(F[few], h[few], H_CTLE[few])


# ---- from a characterisation's run folder -----------------------------------------------------------------
def tau1(code):
    return (1.0 + 0.02 * code) * 1e-12


def tau2(code):
    return (2.0 - 0.015 * code) * 1e-12


def fake_run(rd, vals, skip=None, garble=None):
    """ac_<code> (f, h1, h2) with the stages delayed by tau1, tau2 against their fits in vals; nsum_mid (f, hs,
    hb, ho) at a 20 a decade grid from 1 MHz, the summer 0.5 ps and the buffer 0.25 ps late."""
    for code in range(64):
        if code == skip:
            continue
        h1 = delayed(fit.h_ctle(F, *[vals["ctle1_" + k][code] for k in ("k", "z_hz", "p1_hz", "p2_hz")]), tau1(code))
        h2 = delayed(fit.h_ctle(F, *[vals["ctle2_" + k][code] for k in ("k", "z_hz", "p1_hz", "p2_hz")]), tau2(code))
        rows = np.column_stack([F, h1.real, h1.imag, h2.real, h2.imag])
        path = os.path.join(rd, "ac_%d" % code)
        np.savetxt(path, rows)
        if code == garble:
            with open(path, "a") as f:
                f.write("1e10 x y z w\n")
    fn = np.logspace(6, np.log10(20e9), 87)
    hs = fit.h_pole(fn, vals["sum_k"], vals["sum_p_hz"]) * np.exp(-2j * np.pi * fn * 0.5e-12)
    hb = fit.h_pole(fn, vals["buf_k"], vals["buf_p_hz"]) * np.exp(-2j * np.pi * fn * 0.25e-12)
    np.savetxt(os.path.join(rd, "nsum_mid"), np.column_stack([fn, hs.real, hs.imag, hb.real, hb.imag, hs.real,
                                                              hs.imag]))


def fits():
    c = np.arange(64)
    v = {"buf_k": 1.1, "buf_p_hz": 30e9, "sum_k": 1.2, "sum_p_hz": 20e9}
    for st, kk in (("ctle1", 0.7), ("ctle2", 0.9)):
        v[st + "_k"] = list(kk * (1 - 0.005 * c))
        v[st + "_z_hz"] = list(1e9 + 2e7 * c)
        v[st + "_p1_hz"] = list(5e9 + 1e7 * c)
        v[st + "_p2_hz"] = list(22e9 - 5e7 * c)
    return v


def test_from_run_recovers_each_stage_and_code(tmp_path):
    v = fits()
    fake_run(str(tmp_path), v)
    d, note = chaindelay.from_run(str(tmp_path), v)
    assert set(d) == set(chaindelay.KEYS)
    assert np.allclose(d["ctle1_delay_s"], [tau1(c) for c in range(64)], atol=0.01e-12)
    assert np.allclose(d["ctle2_delay_s"], [tau2(c) for c in range(64)], atol=0.01e-12)    # not ctle1's
    assert d["buf_delay_s"] == pytest.approx(0.25e-12, abs=0.01e-12)
    assert d["sum_delay_s"] == pytest.approx(0.5e-12, abs=0.01e-12)                    # not the buffer's column
    assert "ctle1 1.00 .. 2.26 ps" in note
    # the model's sum at two unequal codes, in the right order (ctle1's code into ctle1's list)
    p = dict(v, **d)
    want = tau1(57) + tau2(10) + 0.75e-12
    assert chaindelay.model_delay(p, 57, 10) == pytest.approx(want, abs=0.03e-12)
    assert abs(chaindelay.model_delay(p, 10, 57) - want) > 0.5e-12


def test_from_run_missing_or_garbled_fails(tmp_path):
    v = fits()
    for i, kw in enumerate(({"skip": 17}, {"garble": 40})):
        rd = tmp_path / ("r%d" % i)
        rd.mkdir()
        fake_run(str(rd), v, **kw)
        with pytest.raises(ValueError):
            chaindelay.from_run(str(rd), v)
    rd = tmp_path / "ok"
    rd.mkdir()
    fake_run(str(rd), v)
    with pytest.raises(ValueError, match="sum_p_hz"):
        chaindelay.from_run(str(rd), {k: x for k, x in v.items() if k != "sum_p_hz"})
    os.remove(str(rd / "nsum_mid"))
    with pytest.raises(ValueError, match="nsum_mid"):
        chaindelay.from_run(str(rd), v)


def test_model_delay_inputs():
    p = {"ctle1_delay_s": [-3e-12] * 64, "ctle2_delay_s": [-1e-12] * 64, "buf_delay_s": 0.5e-12, "sum_delay_s": 1e-12}
    assert chaindelay.model_delay(p, 0, 0) == 0.0                   # an advance counts as 0, as in the model
    for c1, c2 in ((64, 0), (0, -1)):
        with pytest.raises(ValueError):
            chaindelay.model_delay(p, c1, c2)
    with pytest.raises(ValueError, match="buf_delay_s"):
        chaindelay.model_delay({k: x for k, x in p.items() if k != "buf_delay_s"}, 0, 0)


# ---- the parameter file ---------------------------------------------------------------------------------
def test_charac_params_with_and_without_delays(tmp_path):
    v = {k: (0.5 if n == 0 else list(np.linspace(0.1, 1, n or 40))) for k, n in charac.KEYS.items() if n != -1}
    v["e_pos"] = 6
    v["ctle1_delay_s"] = list(np.linspace(1e-12, 2e-12, 64))
    env = {"corner": "tt", "vdd": 2.5, "vddl": 1.2}
    path = str(tmp_path / "p.txt")
    charac.write_params(path, env, v, [], [], 1.0, commit="test")
    r = charac.read_params(path)
    assert r["ctle1_delay_s"][63] == pytest.approx(2e-12, abs=1e-15) and r["sum_delay_s"] == 0.5
    text = open(path).read()
    old = re.sub(r"^(ctle1_delay_s|ctle2_delay_s|buf_delay_s|sum_delay_s) = .*\n", "", text, flags=re.M)
    open(path, "w").write(old)
    r = charac.read_params(path)                                    # a file from before: no delays, none made up
    assert not any(k in r for k in chaindelay.KEYS)
    open(path, "w").write(re.sub(r"^buf_delay_s = .*\n", "", text, flags=re.M))
    with pytest.raises(ValueError, match="in part"):
        charac.read_params(path)
    del v["sum_delay_s"]
    with pytest.raises(ValueError, match="sum_delay_s"):
        charac.write_params(path, env, v, [], [], 1.0, commit="test")


# ---- the model's sampling phase ------------------------------------------------------------------------
@pytest.fixture(scope="module")
def stateye_exe():
    subprocess.run(["make", "-s", "-C", MODEL], check=True, capture_output=True)
    return os.path.join(MODEL, "build", "rx_stateye")


def smooth_params(delays=None):
    """A one-UI rectangle at the pads through poles at 8 GHz (ugbuf, summer), flat CTLE stages."""
    n = 200
    lines = ["corner = test", "ui_s = 1e-10", "tx_amp_v = 0.1", "pulse_dt_s = 2e-12",
             "pulse_victim_v = " + " ".join("1" if i < 50 else "0" for i in range(n)),
             "pulse_fext_v = " + " ".join("0" for _ in range(n)),
             "buf_k = 1", "buf_p_hz = 8e9", "sum_k = 1", "sum_p_hz = 8e9",
             "os_v = " + " ".join(["0"] * 128), "tap_v = " + " ".join(["0"] * 64),
             "trim_v = " + " ".join(["0"] * 128), "trimo_v = " + " ".join(["0"] * 128),
             "trimx_v = " + " ".join(["0"] * 128), "lvl_v = " + " ".join(["0"] * 64),
             "slicer_sens_v = 1e-3", "slicer_ckq_s = 17e-12", "slicer_tau_s = 3e-12", "dfe_loop_s = 60e-12",
             "noise_in_v_rms = 1e-3", "slicer_noise_v_rms = 0", "jitter_rms_s = 0", "off_buf_v = 0", "off_even_v = 0", "off_odd_v = 0",
             "off_err_v = 0", "e_pos = 0", "agg_bit_phase = 0", "agg_edge_offset_s = 0"]
    for s in ("ctle1", "ctle2"):
        lines += ["%s_k = %s" % (s, " ".join(["1"] * 64))]
        lines += ["%s%s = %s" % (s, k, " ".join(["1e15"] * 64)) for k in ("_z_hz", "_p1_hz", "_p2_hz")]
        lines += ["%s_fit_err_db = %s" % (s, " ".join(["0"] * 64))]
    for k, val in (delays or {}).items():
        lines.append("%s = %s" % (k, " ".join("%.6g" % x for x in val) if isinstance(val, list) else "%.6g" % val))
    return "\n".join(lines) + "\n"


def stateye(exe, path, *args):
    r = subprocess.run([exe, path] + [str(a) for a in args], capture_output=True, text=True)
    return r, {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def test_the_sampling_phase_carries_the_delay(stateye_exe, tmp_path):
    p0 = tmp_path / "none.params"
    p0.write_text(smooth_params())
    c1d = [0.0] * 64
    c1d[20] = 6e-12                                                     # at ctle1 code 20 only
    d = {"ctle1_delay_s": c1d, "ctle2_delay_s": [2e-12] * 64, "buf_delay_s": 1e-12, "sum_delay_s": 1.5e-12}
    p1 = tmp_path / "delayed.params"
    p1.write_text(smooth_params(d))
    r0, f0 = stateye(stateye_exe, str(p0), "--c1", 20, "--c2", 36, "--edges", 1)
    r1, f1 = stateye(stateye_exe, str(p1), "--c1", 20, "--c2", 36, "--edges", 1)
    r2, f2 = stateye(stateye_exe, str(p1), "--c1", 36, "--c2", 20, "--edges", 1)
    assert r0.returncode == 0 and r1.returncode == 0 and r2.returncode == 0, r1.stderr
    assert f0["chain_delay_counted"] == 0 and f0["chain_delay_ps"] == 0
    assert f1["chain_delay_counted"] == 1 and f1["chain_delay_ps"] == pytest.approx(10.5)
    assert f2["chain_delay_ps"] == pytest.approx(4.5)                   # ctle1's list read at ctle1's code
    # the phase grid is UI/128 (0.78 ps): the phase moves later by the delay
    assert f1["sample_phase_ps"] - f0["sample_phase_ps"] == pytest.approx(10.5, abs=0.8)
    assert f2["sample_phase_ps"] - f0["sample_phase_ps"] == pytest.approx(4.5, abs=0.8)


def test_the_model_refuses_delays_in_part_or_garbled(stateye_exe, tmp_path):
    d = {"ctle1_delay_s": [1e-12] * 64, "ctle2_delay_s": [1e-12] * 64, "buf_delay_s": 1e-12}
    p = tmp_path / "part.params"
    p.write_text(smooth_params(d))
    r, _ = stateye(stateye_exe, str(p))
    assert r.returncode != 0 and "sum_delay_s" in r.stderr
    d["sum_delay_s"] = 1e-12
    d["ctle2_delay_s"] = [1e-12] * 63
    p.write_text(smooth_params(d))
    r, _ = stateye(stateye_exe, str(p))
    assert r.returncode != 0 and "ctle2_delay_s" in r.stderr
    p.write_text(smooth_params(d).replace("sum_delay_s = 1e-12", "sum_delay_s = 1e-12x").replace(
        "ctle2_delay_s = " + " ".join(["1e-12"] * 63), "ctle2_delay_s = " + " ".join(["1e-12"] * 64)))
    r, _ = stateye(stateye_exe, str(p))
    assert r.returncode != 0 and "sum_delay_s" in r.stderr
