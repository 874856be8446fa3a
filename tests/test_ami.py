"""The IBIS-AMI receiver (ami/): the library built from the model's source, its .ami and .ibs parsed by
pyibis-ami with no message, AMI_Init and AMI_GetWave on a PRBS7 through the project's channel (the pulse
responses of the parameter file), and bad calls that must return an error with a message, never crash.

The channel and the receiver's figures here come from the stand-in parameter file in tests/cases/model/ (a
hand-written test input, whose tap_v is offset-binary, code 32 zero); the package's shipped corner files and its
defaults are tested in tests/test_ami_package.py.
"""
import ctypes
import logging
import os
import re
import subprocess
import time

import numpy as np
import pytest

from ilink import amicmp
from ilink.prbs import prbs

# PyPI pyibis-ami. Without it the tests that host the model through it fail (they are not skipped), and the
# ctypes tests still run.
try:
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ami.parser import parse_ami_file_contents
    from pyibisami.ibis.file import IBISModel
    PYIBISAMI_ERROR = None
except ImportError as exc:                      # reported by the fixture below
    PYIBISAMI_ERROR = exc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMI = os.path.join(ROOT, "ami")
BUILD = os.path.join(AMI, "build")
LIB = os.path.join(BUILD, "ilinkctlerx_rx.so")
STANDIN = os.path.join(ROOT, "tests", "cases", "model", "standin_tt.params")
UI = 100e-12
SPB = 32
TS = UI / SPB
ROW = 1600                       # 5 ns of impulse at 3.125 ps


@pytest.fixture(scope="module", autouse=True)
def build():
    subprocess.run(["make", "-s", "-C", AMI], check=True, capture_output=True)
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], check=True, capture_output=True)


@pytest.fixture
def pyibis():
    if PYIBISAMI_ERROR is not None:
        pytest.fail("pyibis-ami is not installed (pip install pyibis-ami, see requirements.txt): %s" % PYIBISAMI_ERROR)


def read_params(path):
    p = {}
    for line in open(path):
        line = line.split("#")[0].strip()
        if line:
            k, v = [x.strip() for x in line.split("=", 1)]
            p[k] = v
    return p


P = read_params(STANDIN)
TX_AMP = float(P["tx_amp_v"])
PDT = float(P["pulse_dt_s"])


def pulse(key):
    """A parameter file's pad pulse (unit EMF) resampled at TS, ROW samples."""
    v = np.array([float(x) for x in P[key].split()])
    return np.interp(np.arange(ROW) * TS, np.arange(v.size) * PDT, v, right=0.0)


def impulse(key):
    """V/s impulse whose one-UI integral is tx_amp times the pulse: the derivative of the step response."""
    p = TX_AMP * pulse(key)
    step = np.zeros(ROW)
    for k in range(0, ROW, SPB):
        step[k:] += p[:ROW - k]
    return np.diff(np.concatenate(([0.0], step))) / TS


def params(**over):
    d = {"root_name": "ilinkctlerx_rx", "params_file": STANDIN, "corner": "tt", "ctle1_code": 36,
         "ctle2_code": 36, "dfe_mode": "fixed", "tap_code": 24, "os_code": 64, "trime_code": 64, "trimo_code": 64,
         "agg_edges": 1}
    d.update(over)
    return d


def init(rows, **over):
    m = AMIModel(LIB)
    h = np.concatenate(rows)
    ini = AMIModelInitializer(params(**over), channel_response=(ctypes.c_double * h.size)(*h), row_size=ROW,
                              num_aggressors=len(rows) - 1, sample_interval=ctypes.c_double(TS),
                              bit_time=ctypes.c_double(UI))
    m.initialize(ini)
    return m


def out_params(m):
    s = m.ami_params_out
    s = s.decode() if isinstance(s, bytes) else str(s)
    return {k: float(v) for k, v in re.findall(r"\((\w+) ([-+0-9.eE]+)\)", s)}


# ---- files parsed by pyibis-ami ------------------------------------------------------------------------
def test_ami_file_parses_without_message(pyibis, caplog):
    text = open(os.path.join(AMI, "ilinkctlerx_rx.ami")).read()
    with caplog.at_level(logging.INFO):
        errors, warnings, root, _desc, reserved, specific = parse_ami_file_contents(text)
        cfg = AMIParamConfigurator(text)
    assert errors == [] and warnings == []
    assert root == "ilinkctlerx_rx"
    assert list(reserved)[:1] == ["AMI_Version"]
    assert "Use_Init_Output" not in reserved
    assert reserved["Max_Init_Aggressors"].pvalue == 1
    for k in ("params_file", "corner", "ctle1_code", "ctle2_code", "dfe_mode", "tap_code"):
        assert k in specific
    # the defaults: every code -1 (the corner's trained code, from its file's header: tests/test_ami_package.py runs
    # them), no parameter file (the corner's own), the corner tt
    for k in ("ctle1_code", "ctle2_code", "tap_code", "os_code", "trime_code", "trimo_code"):
        assert cfg.input_ami_params[k] == -1, k
    assert cfg.input_ami_params["params_file"] == ""
    assert cfg.input_ami_params["corner"] == "tt"
    assert cfg.input_ami_params["agg_edges"] == 64
    assert not [r for r in caplog.records if r.levelno >= logging.WARNING]
    # Reserved_Parameters first
    assert text.index("(Reserved_Parameters") < text.index("(Model_Specific")


def test_ibs_file_parses_without_message(pyibis, caplog):
    with caplog.at_level(logging.INFO):
        ibis = IBISModel(os.path.join(BUILD, "ilinkctlerx_rx.ibs"))
    assert not [r for r in caplog.records if r.levelno >= logging.WARNING]
    model = ibis._models["ilinkctlerx_rx"]
    assert model.mtype.lower() == "input"
    # the host's load of each pad: rx_term's 50 ohm to vcm (100 ohm differential) and the pad with its diodes
    assert model.zin == pytest.approx(50.0, rel=1e-3)
    assert model.ccomp[0] == pytest.approx(0.26e-12, abs=1e-16)
    text = open(os.path.join(AMI, "ilinkctlerx_rx.ibs")).read()
    assert "Executable linux_gcc4.1.2_64  ilinkctlerx_rx.so  ilinkctlerx_rx.ami" in text
    assert "[Voltage Range]" in text and text.rstrip().endswith("[End]")


# ---- AMI_Init and AMI_GetWave through pyibis-ami -------------------------------------------------------
def test_init_equalises_victim_and_aggressor(pyibis):
    hv, hf = impulse("pulse_victim_v"), impulse("pulse_fext_v")
    m = init([hv, hf])
    out = np.array(m.initOut[:]).reshape(2, ROW)
    assert "aggressor" in (m.msg.decode() if isinstance(m.msg, bytes) else str(m.msg))
    # The aggressor row is equalised too: it equals the victim row of a call given the aggressor as victim, with the
    # DFE off (a victim row carries the DFE's tap, an aggressor row none).
    m1 = init([hf], dfe_mode="off")
    alone = np.array(m1.initOut[:ROW])
    assert not np.allclose(out[1], hf)
    assert np.allclose(out[1], alone, rtol=1e-9, atol=1e-6 * np.abs(alone).max())
    # and it closes the eye by some: the eye with it is lower than without it
    with_agg = out_params(m)["eye_height_1e12_mv"]
    without = out_params(init([hv]))["eye_height_1e12_mv"]
    assert 0 < with_agg < without


def test_init_eye_agrees_with_rx_stateye(pyibis):
    hv, hf = impulse("pulse_victim_v"), impulse("pulse_fext_v")
    f = out_params(init([hv, hf]))
    r = subprocess.run([os.path.join(ROOT, "model", "build", "rx_stateye"), STANDIN, "--c1", "36", "--c2", "36",
                        "--tap", "24", "--edges", "1"], capture_output=True, text=True, check=True)
    ref = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    assert f["h1_mv"] == pytest.approx(ref["h1_mv"])
    assert f["eye_height_1e12_mv"] == pytest.approx(ref["eye_height_1e12_mv"], rel=0.05)
    assert f["eye_height_pd_mv"] == pytest.approx(ref["eye_height_pd_mv"], rel=0.05)
    assert f["noise_v_rms"] == pytest.approx(ref["assumed_noise_v_rms"])
    # one sampling phase: the AMI's is rx_stateye's (modulo UI), and GetWave's clock times sit there
    d = (f["sample_phase_ps"] - ref["sample_phase_ps"] + 50) % 100 - 50
    assert abs(d) < 1.0
    m = init([hv, hf])
    wave, _ = prbs_wave(64)
    _, clocks, _ = m.getWave(wave, bits_per_call=64)
    c = np.array(clocks)
    c = c[c > 0]
    ph = ((c + UI / 2) % UI) * 1e12
    assert np.allclose((ph - f["sample_phase_ps"] + 50) % 100 - 50, 0.0, atol=0.05)
    assert abs((f["sample_phase_ps"] - f["cursor_phase_ps"] + 50) % 100 - 50) < 20


def prbs_wave(nbits):
    """The pad waveform of a PRBS7 victim (tx_amp, unit-EMF pulses of the parameter file) and a PRBS9 aggressor."""
    a = 2.0 * prbs(7, nbits, 0x7F) - 1
    b = 2.0 * prbs(9, nbits, 0x1FF) - 1
    pv, pf = pulse("pulse_victim_v"), pulse("pulse_fext_v")
    n = nbits * SPB
    w = np.zeros(n + ROW)
    for k in range(nbits):
        w[k * SPB:k * SPB + ROW] += TX_AMP * (a[k] * pv + b[k] * pf)
    return w[:n], a


@pytest.mark.parametrize("bits_per_call", [1016, 127])
def test_getwave_prbs7_through_the_channel(pyibis, bits_per_call):
    hv, hf = impulse("pulse_victim_v"), impulse("pulse_fext_v")
    m = init([hv, hf])
    nbits = 1016
    wave, a = prbs_wave(nbits)
    out, clocks, _ = m.getWave(wave, bits_per_call=bits_per_call)
    assert out.size == wave.size and np.all(np.isfinite(out))
    # The clock times (sampling instant - UI/2) of the first call: one a UI.
    if bits_per_call == nbits:
        c = np.array(clocks)
        c = c[c > 0]
        # one UI apart to 1 fs (np.allclose's default atol of 1e-8 s, 1e5 UI, could not fail)
        assert np.allclose(np.diff(c), UI, rtol=0, atol=1e-15)
        t_s = c + UI / 2
    else:
        t_s = None
    # Decisions at the sampling phase of the instants: the PRBS7 sent, at some latency.
    phase = (float(np.array(clocks)[0]) + UI / 2) % UI if t_s is None else t_s[0] % UI
    t = np.arange(out.size) * TS
    ts = np.arange(phase, t[-1], UI)
    d = (np.interp(ts, t, out) > 0).astype(int)
    sent = ((a + 1) / 2).astype(int)
    best = None
    for lat in range(0, 12):
        rx = d[lat + 40:lat + 40 + 800]
        tx = sent[40:40 + 800]
        if rx.size == tx.size:
            e = int(np.count_nonzero(rx != tx))
            best = e if best is None else min(best, e)
    assert best == 0


def init_rows(tap_code, dfe_mode="fixed"):
    """AMI_Init through ctypes on the stand-in's victim row alone: (the returned row in V/s, Init's figures)."""
    L = lib()
    h = impulse("pulse_victim_v")
    buf = (ctypes.c_double * ROW)(*h)
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    s = GOOD.replace("(tap_code 24)", "(tap_code %d)(dfe_mode %s)" % (tap_code, dfe_mode))
    rc = L.AMI_Init(buf, ROW, 0, TS, UI, s.encode(), ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    assert rc == 1, msg.value
    f = {k: float(v) for k, v in re.findall(r"\((\w+) ([-+0-9.eE]+)\)", out.value.decode())}
    assert L.AMI_Close(handle) == 1
    return np.array(buf[:]), f


def host_pulse(row):
    """A host's pulse response from a returned impulse row: its integral over one UI, at each sample."""
    c = np.cumsum(row) * TS
    return c - np.concatenate((np.zeros(SPB), c[:-SPB]))


def pd_height(p, t_s, cursors=range(-2, 30)):
    """Peak-distortion height 2 (c0 - sum |c_k|) of a pulse response sampled at t_s + k UI."""
    t = np.arange(p.size) * TS
    c = {k: np.interp(t_s + k * UI, t, p) for k in cursors}
    return 2 * (c[0] - sum(abs(v) for k, v in c.items() if k != 0))


def test_init_impulse_carries_the_dfe_as_ideal_decisions():
    """The returned victim row with dfe_mode fixed is the one of dfe_mode off less the tap: its pulse response one UI
    after the sampling phase is lower by h1 (1 - r) (r the unsettled feedback, from the file's slicer_ckq_s and
    dfe_loop_s), by h1 r three UI after, and equal at the main cursor and two UI after (a flipped sign doubles it)."""
    tap = 40
    row_on, f_on = init_rows(tap)
    row_off, _ = init_rows(tap, "off")
    h1 = f_on["h1_mv"] * 1e-3
    assert h1 > 5e-3
    ckq, loop = float(P["slicer_ckq_s"]), float(P["dfe_loop_s"])
    r = np.exp(-(UI - ckq) / ((loop - ckq) / np.log(10)))
    t_s = f_on["sample_phase_ps"] * 1e-12
    t = np.arange(ROW) * TS
    d = host_pulse(row_on) - host_pulse(row_off)
    at = lambda k: float(np.interp(t_s + k * UI, t, d))         # noqa: E731
    assert at(1) == pytest.approx(-h1 * (1 - r), abs=0.02 * h1)
    assert at(3) == pytest.approx(-h1 * r, abs=0.02 * h1)
    assert at(0) == pytest.approx(0.0, abs=1e-6) and at(2) == pytest.approx(0.0, abs=1e-6)


def test_init_eye_with_the_dfe_within_20_pct_of_getwave():
    """An Init-only host's eye against GetWave's, on the same 1016 bits of PRBS7 of the stand-in's victim: the host
    convolves the bits with the returned row (the DFE in it) and samples at Init's sampling phase; GetWave slices
    its own waveform with its own decisions fed back. Each eye: the least one less the greatest zero at the instants
    after the first 100 bits. Within 20 %. With the row of dfe_mode off the Init-only eye is more than 20 % apart:
    the test tells the two apart. The tap at the channel's first post-cursor (the code whose h1 is nearest it)."""
    row0, f0 = init_rows(0, "off")
    t = np.arange(ROW) * TS
    t0 = f0["sample_phase_ps"] * 1e-12
    c1 = float(np.interp(t0 + UI, t, host_pulse(row0)))
    tap_v = np.array([float(x) for x in P["tap_v"].split()])
    tap = int(np.argmin(np.abs(tap_v - c1)))
    row_on, f_on = init_rows(tap)
    nbits = 1016
    a = 2.0 * prbs(7, nbits, 0x7F) - 1
    n = nbits * SPB

    def eye(v):
        ones, zeros = v[v > 0], v[v <= 0]
        assert ones.size > 300 and zeros.size > 300
        return ones.min() - zeros.max()

    def host_eye(row, phase):
        """The bits through the row (its one-UI integral, the pulse response of tx_amp_v, a bit each), sampled at
        phase + j UI for j from 100 bits on."""
        p = host_pulse(row)
        y = np.zeros(n + ROW)
        for k in range(nbits):
            y[k * SPB:k * SPB + ROW] += a[k] * p
        ts = phase + np.arange(100, nbits - 40) * UI
        return eye(np.interp(ts, np.arange(y.size) * TS, y))     # the row is of the impulse times tx_amp_v

    h_init = host_eye(row_on, f_on["sample_phase_ps"] * 1e-12 % UI)
    h_nodfe = host_eye(row0, t0 % UI)
    # GetWave on the same bits at the pads (the stand-in's victim pulse), its own DFE
    L = lib()
    rc, msg, handle = call_init(L, list(impulse("pulse_victim_v")), ROW, 0, TS, UI,
                                GOOD.replace("(tap_code 24)", "(tap_code %d)" % tap))
    assert rc == 1, msg
    pv = pulse("pulse_victim_v")
    w = np.zeros(n + ROW)
    for k in range(nbits):
        w[k * SPB:k * SPB + ROW] += TX_AMP * a[k] * pv
    wave, c = getwave_close(L, handle, w[:n], nbits + 2)
    ts = c + UI / 2
    ts = ts[(ts > 100 * UI) & (ts < (nbits - 40) * UI)]
    h_gw = eye(np.interp(ts, np.arange(n) * TS, wave))
    assert abs(h_init - h_gw) / h_gw < 0.20, (h_init, h_gw, h_nodfe)
    assert abs(h_nodfe - h_gw) / h_gw > 0.20, (h_init, h_gw, h_nodfe)


def test_getwave_is_one_continuous_waveform():
    """GetWave on PRBS7 with the DFE at a tap of about 45 mV: where the sampling moves from one summer to the other
    (their feedbacks differ by up to 2 h1) the output steps no more than the signal's own slope does: its largest
    sample-to-sample step at most 1.5 times that of the same run with the DFE off (about 30 mV against 10 mV when the
    output switched summers at the midpoint)."""
    L = lib()
    steps = {}
    for dfe in ("fixed", "off"):
        rc, msg, handle = call_init(L, list(impulse("pulse_victim_v")), ROW, 0, TS, UI,
                                    GOOD.replace("(tap_code 24)", "(tap_code 40)(dfe_mode %s)" % dfe))
        assert rc == 1, msg
        w, _ = prbs_wave(508)
        o, _ = getwave_close(L, handle, w, 600)
        o = o[200 * SPB:]                                  # after the chain's start
        steps[dfe] = np.abs(np.diff(o)).max()
    assert steps["off"] > 1e-3
    assert steps["fixed"] <= 1.5 * steps["off"], steps


def test_dfe_mode_changes_the_wave(pyibis):
    hv = impulse("pulse_victim_v")
    wave, _ = prbs_wave(254)
    o1, _, _ = init([hv]).getWave(wave.copy(), bits_per_call=254)
    o2, _, _ = init([hv], dfe_mode="off").getWave(wave.copy(), bits_per_call=254)
    assert np.max(np.abs(o1 - o2)) > 5e-3


# ---- bad calls through ctypes: an error with a message, never a crash -----------------------------------
def lib():
    return amicmp.load_library(LIB)


def call_init(L, h, row, aggr, ts, ui, s):
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    buf = None if h is None else (ctypes.c_double * len(h))(*h)
    rc = L.AMI_Init(buf, row, aggr, ts, ui, s.encode() if isinstance(s, str) else s, ctypes.byref(out),
                    ctypes.byref(handle), ctypes.byref(msg))
    return rc, (msg.value or b"").decode(), handle


GOOD = '(ilinkctlerx_rx (params_file "%s")(ctle1_code 36)(ctle2_code 36)(tap_code 24))' % STANDIN


def getwave_close(L, handle, w, nclk):
    """One AMI_GetWave on the samples w (the model's memory then closed): (the returned wave, the clock times before
    the end mark). nclk: the clock_times buffer's length."""
    buf = (ctypes.c_double * len(w))(*w)
    clk = (ctypes.c_double * nclk)()
    out = ctypes.c_char_p()
    assert L.AMI_GetWave(buf, len(w), clk, ctypes.byref(out), handle) == 1
    assert L.AMI_Close(handle) == 1
    c = list(clk)
    return np.array(buf[:]), np.array(c[:c.index(-1.0)])


@pytest.mark.parametrize("case, args, word", [
    ("garbled string", dict(s='(ilinkctlerx_rx (ctle1_code 36'), "AMI_parameters_in"),
    ("garbled string 2", dict(s='ilinkctlerx_rx ctle1_code 36)'), "AMI_parameters_in"),
    ("wrong root", dict(s='(other (ctle1_code 36))'), "root"),
    ("unknown parameter", dict(s=GOOD[:-1] + '(bogus 1))'), "bogus"),
    ("code out of range", dict(s=GOOD.replace("(ctle1_code 36)", "(ctle1_code 99)")), "ctle1_code"),
    ("code not an integer", dict(s=GOOD.replace("(ctle1_code 36)", "(ctle1_code 3x)")), "ctle1_code = '3x'"),
    ("code beyond a long", dict(s=GOOD.replace("(ctle1_code 36)", "(ctle1_code 99999999999999999999)")),
     "is not an integer in -1..63"),
    ("trim code out of range", dict(s=GOOD[:-1] + '(trime_code 128))'), "trime_code = '128' is not an integer in -1..127"),
    ("odd trim code out of range", dict(s=GOOD[:-1] + '(trimo_code 128))'),
     "trimo_code = '128' is not an integer in -1..127"),
    ("a corner with no shipped file", dict(s='(ilinkctlerx_rx (corner "sf_hot")(ctle1_code 36))'), "corner 'sf_hot'"),
    ("a corner that is not a name", dict(s='(ilinkctlerx_rx (corner "../sf_hot")(ctle1_code 36))'),
     "is not a corner name"),
    ("trained code asked of a file without them", dict(s=GOOD[:-1] + '(os_code -1))'), "names no trained os_code"),
    ("code below -1", dict(s=GOOD.replace("(tap_code 24)", "(tap_code -2)")), "tap_code"),
    ("missing parameter file", dict(s=GOOD.replace(STANDIN, "/nonexistent.params")), "cannot open"),
    ("wrong corner", dict(s=GOOD[:-1] + '(corner "ss_hot"))'), "corner"),
    ("zero sample interval", dict(ts=0.0), "sample interval"),
    ("empty impulse", dict(h=None), "empty"),
    ("zero rows", dict(row=0), "empty"),
    ("absurd row size", dict(row=10 ** 12), "absurd"),
    ("negative aggressors", dict(aggr=-3), "aggressors"),
    ("bit time not the UI", dict(ui=2 * UI, ts=TS), "bit time"),
    ("a null string", dict(s=None), "parameter string"),
])
def test_bad_init_returns_an_error(case, args, word):
    L = lib()
    a = dict(h=list(impulse("pulse_victim_v")), row=ROW, aggr=0, ts=TS, ui=UI, s=GOOD)
    a.update(args)
    rc, msg, handle = call_init(L, a["h"], a["row"], a["aggr"], a["ts"], a["ui"], a["s"])
    assert rc == 0, case
    assert word in msg, (case, msg)
    assert not handle.value


def test_garbled_parameter_file_returns_an_error(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text(open(STANDIN).read().replace("sum_k = 1.2", "sum_k = 1.2.3"))
    rc, msg, _ = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD.replace(STANDIN, str(bad)))
    assert rc == 0 and "sum_k" in msg


def test_trims_take_7_bit_codes(tmp_path):
    """trime_code and trimo_code take 0..127 (127 and 0 give an Init of 1; 128 is refused in the bad calls above);
    a parameter file whose trim list has the 6-bit length (64 entries) is refused, naming the key and its line."""
    L = lib()
    for s in (GOOD[:-1] + "(trime_code 127)(trimo_code 0))", GOOD[:-1] + "(trime_code 0)(trimo_code 127))"):
        rc, msg, handle = call_init(L, list(impulse("pulse_victim_v")), ROW, 0, TS, UI, s)
        if rc:
            L.AMI_Close(handle)
        assert rc == 1, msg
        assert "trims %s," % ("127/0" if "trime_code 127" in s else "0/127") in msg, msg
    text = open(STANDIN).read()
    for key in ("trim_v", "trimo_v"):
        m = re.search(r"^%s = (.*)$" % key, text, re.M)
        n = text[:m.start()].count("\n") + 1
        short = tmp_path / ("%s.params" % key)
        short.write_text(text.replace(m.group(0), "%s = %s" % (key, " ".join(m.group(1).split()[32:96]))))
        rc, msg, _ = call_init(L, list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD.replace(STANDIN, str(short)))
        assert rc == 0
        assert ("%s:%d: key '%s': list of 64 numbers, expected 128" % (os.path.realpath(str(short)), n, key)) in msg, msg


# Values out of each key's physical range (model/params.cpp says why each bound): refused with the key named, before
# any statistical eye is worked out, so in milliseconds. Timed with perf_counter around the call; the bound of one
# second is the refusal's, and a call that took longer fails the test.
@pytest.mark.parametrize("key, value", [
    ("jitter_rms_s", "1e-9"),          # ns typed for ps: ran for minutes before
    ("jitter_rms_s", "1e-6"),          # asked for about 150 GB before
    ("noise_in_v_rms", "1"),
    ("slicer_noise_v_rms", "1"),
    ("slicer_tau_s", "1"),
    ("dfe_loop_s", "1"),
    ("slicer_ckq_s", "1e-9"),
])
def test_parameter_out_of_range_is_refused_quickly(tmp_path, key, value):
    text = open(STANDIN).read()
    if re.search(r"^%s = " % key, text, flags=re.M):
        text = re.sub(r"^%s = .*$" % key, "%s = %s" % (key, value), text, flags=re.M)
    else:                                  # an optional key the stand-in leaves out (slicer_noise_v_rms)
        text += "%s = %s\n" % (key, value)
    bad = tmp_path / "bad.params"
    bad.write_text(text)
    line = [i for i, l in enumerate(text.splitlines(), 1) if l.startswith(key + " = ")]
    assert len(line) == 1 and line[0] > 1
    t0 = time.perf_counter()
    rc, msg, handle = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD.replace(STANDIN, str(bad)))
    dt = time.perf_counter() - t0
    assert rc == 0 and key in msg, msg
    # the range is checked once the whole file is read: the message still gives the key's own line
    assert "%s:%d: key '%s': " % (os.path.realpath(str(bad)), line[0], key) in msg, msg
    assert not handle.value
    assert dt < 1.0, "refused after %.2f s" % dt


def test_file_messages_give_the_line_and_string_messages_say_so(tmp_path):
    """A parameter file's messages name its line (a key out of range: the key's; a key missing: no line, never line
    0); a parameter of the host's string out of range says it comes from AMI_parameters_in, with no line."""
    text = open(STANDIN).read()
    lines = text.splitlines()
    n = [i for i, l in enumerate(lines, 1) if l.startswith("pulse_fext_v = ")][0]
    bad = tmp_path / "short_fext.params"
    bad.write_text(re.sub(r"^pulse_fext_v = (\S+) (\S+) .*$", r"pulse_fext_v = \1 \2", text, flags=re.M))
    rc, msg, _ = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD.replace(STANDIN, str(bad)))
    assert rc == 0 and ("%s:%d: key 'pulse_fext_v': list of 2 numbers" % (os.path.realpath(str(bad)), n)) in msg, msg
    miss = tmp_path / "missing.params"
    miss.write_text(re.sub(r"^sum_p_hz = .*$", "", text, flags=re.M))
    rc, msg, _ = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD.replace(STANDIN, str(miss)))
    assert rc == 0 and ("%s: key 'sum_p_hz': missing" % os.path.realpath(str(miss))) in msg, msg
    assert ":0:" not in msg
    rc, msg, _ = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI,
                           GOOD.replace("(ctle1_code 36)", "(ctle1_code 99)"))
    assert rc == 0
    assert ("the host's parameter string (AMI_parameters_in, the .ami's Model_Specific): parameter ctle1_code = '99' "
            "is not an integer in -1..63") in msg, msg


def test_the_library_loads_on_glibc_2_34():
    """The symbol versions the built library needs (objdump -T): glibc at most 2.34 (dladdr@GLIBC_2.34; no
    __isoc23_strtol, fmod@GLIBC_2.38 or hypot@GLIBC_2.35) and libstdc++ at most GLIBCXX_3.4.29 (gcc 11's), the
    minimum ami/README.md states. A missing objdump fails the test."""
    r = subprocess.run(["objdump", "-T", LIB], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "__isoc23_" not in r.stdout
    ver = lambda tag: {tuple(int(x) for x in v.split(".")) for v in re.findall(r"\(%s_([0-9.]+)\)" % tag, r.stdout)}  # noqa: E731
    glibc, cxx = ver("GLIBC"), ver("GLIBCXX")
    assert glibc and cxx, r.stdout[:2000]
    assert max(glibc) == (2, 34), sorted(glibc)
    assert max(cxx) <= (3, 4, 29), sorted(cxx)


def test_values_at_the_parameter_files_own_levels_are_accepted():
    """The stand-in's own values pass the same checks (the bounds are not set below a working slice's)."""
    rc, msg, handle = call_init(lib(), list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD)
    assert rc == 1, msg
    assert lib().AMI_Close(handle) == 1


def test_fifo_as_parameter_file_is_refused(tmp_path):
    """A FIFO as params_file: refused at once (opening one to read would wait for a writer forever). The call runs in
    a child process, so that a library that blocks fails this test by the child's bound instead of hanging it."""
    fifo = tmp_path / "params.fifo"
    os.mkfifo(fifo)
    code = (
        "import ctypes, sys; sys.path.insert(0, %r); from ilink import amicmp; L = amicmp.load_library(%r); "
        "out, h, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p(); imp = (ctypes.c_double * 64)(*([1e9] + [0.0] * 63)); "
        "rc = L.AMI_Init(imp, 64, 0, %r, %r, %r, ctypes.byref(out), ctypes.byref(h), ctypes.byref(msg)); "
        "print(rc); print((msg.value or b'').decode())"
    ) % (os.path.join(ROOT, "py"), LIB, TS, UI,
         ('(ilinkctlerx_rx (params_file "%s")(ctle1_code 36)(ctle2_code 36)(tap_code 24))' % fifo).encode())
    try:
        r = subprocess.run(["python3", "-c", code], capture_output=True, text=True, timeout=30)
    except subprocess.TimeoutExpired:
        pytest.fail("AMI_Init blocked on a FIFO as its parameter file")
    assert r.returncode == 0, r.stderr
    rc, msg = r.stdout.split("\n", 1)
    assert rc.strip() == "0"
    assert "not a regular file" in msg


def test_clock_times_never_negative():
    """With the sampling phase under UI/2 (the impulse delayed by 75 ps puts it at about 30 ps) the first instant's
    clock time t_0 - UI/2 would be negative: it is left out, and every clock time before the end mark is >= 0 and one
    UI after the last. Undelayed (phase about 55 ps) the first is kept: the two cases differ by one entry."""
    L = lib()
    got = {}
    for shift in (0, 24):
        h = np.concatenate((np.zeros(shift), impulse("pulse_victim_v")[:ROW - shift]))
        rc, msg, handle = call_init(L, list(h), ROW, 0, TS, UI, GOOD)
        assert rc == 1, msg
        _, c = getwave_close(L, handle, [0.1] * (SPB * 8), 16)
        assert c.size >= 6 and np.all(c >= 0), c
        assert np.allclose(np.diff(c), UI, rtol=0, atol=1e-15)         # one UI apart, to 1 fs
        got[shift] = c
    phi = {k: (v[0] + UI / 2) % UI for k, v in got.items()}          # the sampling phase, instants at j UI + phi
    assert phi[0] > UI / 2 and phi[24] < UI / 2
    assert got[0][0] == pytest.approx(phi[0] - UI / 2, abs=1e-15)       # t_0 kept
    assert got[24][0] == pytest.approx(phi[24] + UI / 2, abs=1e-15)     # t_0 left out: the first is t_1's
    assert got[0].size == got[24].size + 1


def test_good_init_then_bad_getwave_and_close():
    L = lib()
    rc, msg, handle = call_init(L, list(impulse("pulse_victim_v")), ROW, 0, TS, UI, GOOD)
    assert rc == 1, msg
    out = ctypes.c_char_p()
    w = (ctypes.c_double * 64)(*([0.1] * 64))
    clk = (ctypes.c_double * 16)()
    assert L.AMI_GetWave(w, 64, clk, ctypes.byref(out), handle) == 1
    assert out.value == b"(ilinkctlerx_rx)"          # the root alone (a host reads any entry as its own figure)
    assert clk[2] == -1.0 or clk[3] == -1.0          # two or three instants in 2 UI, then the end mark
    assert L.AMI_GetWave(None, 64, clk, ctypes.byref(out), handle) == 0
    assert b"no waveform" in out.value
    nan = (ctypes.c_double * 4)(0.0, float("nan"), 0.0, 0.0)
    assert L.AMI_GetWave(nan, 4, clk, ctypes.byref(out), handle) == 0
    assert L.AMI_GetWave(w, 64, clk, ctypes.byref(out), None) == 0
    assert b"no model memory" in out.value
    assert L.AMI_Close(handle) == 1
    assert L.AMI_Close(None) == 0


def test_getwave_agrees_with_the_time_domain_model(pyibis, tmp_path):
    """The same source in both: with no noise and no jitter, AMI_GetWave's slicer input at the sampling
    instants equals the DPI model's (rx_run's trace) for the same pad waveform, codes and DFE. Both trims at code
    72, off the mid code 64 (+4 mV on the stand-in's 0.5 mV a code; entry 72 & 63 = 8 would be -28 mV), so that
    both read the same entry of the 128-entry lists. The two trims are equal because the instants each slicer takes
    differ: the DPI's even slicer takes the even bit slots, the AMI's the even instants of the host's time (j UI +
    phi), which on this channel's delay are the DPI's odd slots."""
    quiet = tmp_path / "quiet.params"
    text = open(STANDIN).read()
    text = re.sub(r"^noise_in_v_rms = .*$", "noise_in_v_rms = 0", text, flags=re.M)
    text = re.sub(r"^jitter_rms_s = .*$", "jitter_rms_s = 0", text, flags=re.M)
    quiet.write_text(text)
    trace = tmp_path / "trace.txt"
    r = subprocess.run([os.path.join(ROOT, "model", "build", "rx_run"), str(quiet), "4", "20", "--codes",
                        "4", "4", "4", "4", "64", "24", "72", "72", "64", "32", "--trace", str(trace)],
                       capture_output=True, text=True, check=True)
    boff = int(re.search(r"^bit_offset = (\d+)$", r.stdout, re.M).group(1))
    tr = np.loadtxt(trace)
    tr = tr[tr[:, 1] < 2]                                   # data slicers
    nbits = 640
    a = 2.0 * prbs(7, nbits + boff, 0x7F)[boff:] - 1        # slot j carries PRBS7 bit j + bit_offset
    b = 2.0 * prbs(9, nbits, 0x1FF) - 1
    pv, pf = pulse("pulse_victim_v"), pulse("pulse_fext_v")
    w = np.zeros(nbits * SPB + ROW)
    for k in range(nbits):
        w[k * SPB:k * SPB + ROW] += TX_AMP * (a[k] * pv + b[k] * pf)
    m = AMIModel(LIB)
    h = np.concatenate([impulse("pulse_victim_v"), impulse("pulse_fext_v")])
    ini = AMIModelInitializer(params(params_file=str(quiet), trime_code=72, trimo_code=72),
                              channel_response=(ctypes.c_double * h.size)(*h),
                              row_size=ROW, num_aggressors=1, sample_interval=ctypes.c_double(TS),
                              bit_time=ctypes.c_double(UI))
    m.initialize(ini)
    out, _, _ = m.getWave(w[:nbits * SPB], bits_per_call=nbits)
    t = np.arange(out.size) * TS
    sel = (tr[:, 0] > 20) & (tr[:, 0] < nbits - 20)
    v_ami = np.interp(tr[sel, 2], t, out)
    v_dpi = tr[sel, 5]
    assert np.max(np.abs(v_ami - v_dpi)) < 1.5e-3
    assert np.array_equal(v_ami > 0, v_dpi > 0)
