"""The AMI package as a board team takes it (ami/build: the library, its .ami and .ibs, and one parameter file a
corner): AMI_Init from the .ami's own defaults, with the parameter string pyibis-ami builds from the .ami, on a
channel this file writes (a lossy two-pole pulse and a small aggressor); each corner's file with the codes its
header gives; the odd slicer's own trim and the slicers' measured offsets; and bad inputs, each of which must
return 0 quickly (under a second) with a message, the host's buffer zeroed.
"""
import ctypes
import os
import re
import time

import numpy as np
import pytest

from ilink import amicmp

try:
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import ami_params_string
    PYIBISAMI_ERROR = None
except ImportError as exc:
    PYIBISAMI_ERROR = exc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMI = os.path.join(ROOT, "ami")
BUILD = os.path.join(AMI, "build")
LIB = os.path.join(BUILD, "ilinkctlerx_rx.so")
STANDIN = os.path.join(ROOT, "tests", "cases", "model", "standin_tt.params")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
UI = 100e-12
SPB = 32
TS = UI / SPB
ROW = 800                                   # 25 UI
CODE_KEYS = ("ctle1_code", "ctle2_code", "tap_code", "os_code", "trime_code", "trimo_code")


@pytest.fixture(scope="module", autouse=True)
def build():
    import subprocess
    subprocess.run(["make", "-s", "-C", AMI], check=True, capture_output=True)


@pytest.fixture
def pyibis():
    if PYIBISAMI_ERROR is not None:
        pytest.fail("pyibis-ami is not installed (see requirements.txt): %s" % PYIBISAMI_ERROR)


def channel(row=ROW, tau=0.7, gain=0.4, delay=1.0):
    """A lossy channel's impulse (V/s): gain x/tau^2 exp(-x/tau), x the time in UI after `delay` UI; its
    integral is `gain` (a 0.8 V swing halved by the termination, 0.4 V), its pulse cursors 1, 0.58, 0.22 of
    the main one."""
    x = np.arange(row) / SPB - delay
    xp = np.clip(x, 0, None)
    return np.where(x > 0, gain * xp / tau ** 2 * np.exp(-xp / tau), 0.0) / UI


def rows(aggressor=True, row=ROW):
    v = channel(row=row)
    return [v, 0.05 * channel(row=row, delay=1.3)] if aggressor else [v]


def call_init(h, row, aggr, ts, ui, s):
    """AMI_Init through ctypes: (rc, msg, params_out, handle, the matrix after the call, seconds)."""
    L = amicmp.load_library(LIB)
    arr = np.ascontiguousarray(h, dtype=float) if h is not None else None
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    t0 = time.perf_counter()
    rc = L.AMI_Init(None if arr is None else arr.ctypes.data_as(ctypes.c_void_p), row, aggr, ts, ui,
                    s.encode() if isinstance(s, str) else s, ctypes.byref(out), ctypes.byref(handle),
                    ctypes.byref(msg))
    dt = time.perf_counter() - t0
    res = (rc, (msg.value or b"").decode(), (out.value or b"").decode(), handle, arr, dt)
    return res


def close(handle):
    if handle.value:
        amicmp.load_library(LIB).AMI_Close(handle)


def figures(out):
    return {k: float(v) for k, v in re.findall(r"\((\w+) ([-+0-9.eE]+|nan|inf)\)", out)}


def defaults():
    return AMIParamConfigurator(open(os.path.join(AMI, "ilinkctlerx_rx.ami")).read()).input_ami_params


def header_codes(path):
    head = open(path).read().split("\n# run: signoff")[0]
    return dict(re.findall(r"\b(%s) (\d+)" % "|".join(CODE_KEYS), head))


def string(**over):
    d = dict(defaults())
    d.update(over)
    return ami_params_string(d)


# ---- from the package's own defaults ------------------------------------------------------------------
def test_defaults_open_the_eye(pyibis):
    r = rows()
    rc, msg, out, handle, _, dt = call_init(np.concatenate(r), ROW, 1, TS, UI, string())
    close(handle)
    assert rc == 1, msg
    f = figures(out)
    # the shipped tt file, found beside the library (the host's working directory is the repository's root)
    assert msg.startswith("ilinkctlerx_rx: " + os.path.join(BUILD, "ilinkctlerx_tt.params") + " (corner tt; run: ")
    assert f["eye_height_1e12_mv"] > 0 and f["margin_1e12_ui"] > 0
    assert f["agg_edges"] == 64 and f["aggressors"] == 1
    assert dt < 10
    # the aggressor's edge offset swept over one UI gives no better eye than the host's alignment alone
    rc1, msg1, out1, h1, _, _ = call_init(np.concatenate(r), ROW, 1, TS, UI, string(agg_edges=1))
    close(h1)
    assert rc1 == 1, msg1
    g = figures(out1)
    assert g["agg_edges"] == 1
    assert f["eye_height_1e12_mv"] <= g["eye_height_1e12_mv"] and f["margin_1e12_ui"] <= g["margin_1e12_ui"]


def test_defaults_through_pyibis_ami_decide_the_prbs(pyibis):
    """As a host runs it: the .ibs's executable, the .ami's defaults, AMI_Init then AMI_GetWave on a PRBS7 (and a
    PRBS9 aggressor) through the test's channel; the slicer input's sign at the clock times is the PRBS sent."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ibis.file import IBISModel
    from ilink.prbs import prbs
    model = IBISModel(os.path.join(BUILD, "ilinkctlerx_rx.ibs"))._models["ilinkctlerx_rx"]
    dll, ami = model.get_ami_files()             # named relative to the .ibs
    assert (dll, ami) == ("ilinkctlerx_rx.so", "ilinkctlerx_rx.ami")
    m = AMIModel(os.path.join(BUILD, dll))
    r = np.concatenate(rows())
    m.initialize(AMIModelInitializer(defaults(), channel_response=(ctypes.c_double * r.size)(*r), row_size=ROW,
                                     num_aggressors=1, sample_interval=ctypes.c_double(TS),
                                     bit_time=ctypes.c_double(UI)))
    s = m.ami_params_out
    assert figures(s.decode() if isinstance(s, bytes) else str(s))["eye_height_1e12_mv"] > 0
    nbits = 400
    a = 2.0 * prbs(7, nbits, 0x7F) - 1
    b = 2.0 * prbs(9, nbits, 0x1FF) - 1
    pv = np.convolve(channel(), np.ones(SPB))[:ROW] * TS        # the pulse: the impulse over one UI
    pf = np.convolve(0.05 * channel(delay=1.3), np.ones(SPB))[:ROW] * TS
    w = np.zeros(nbits * SPB + ROW)
    for k in range(nbits):
        w[k * SPB:k * SPB + ROW] += a[k] * pv + b[k] * pf
    out, clocks, _ = m.getWave(w[:nbits * SPB], bits_per_call=nbits)
    c = np.array(clocks)
    c = c[c > 0] + UI / 2
    d = np.interp(c, np.arange(out.size) * TS, out) > 0
    sent = a > 0
    errs = [np.count_nonzero(d[40:340] != sent[40 - lat:340 - lat]) for lat in range(0, 8)]
    assert min(errs) == 0 and max(errs) > 50


def test_tap_code_0_is_no_tap(pyibis):
    """The tap DAC is unipolar: code 0 is no tap and h1 grows with the code."""
    h1 = []
    for code in (0, 8, 24, 63):
        rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(tap_code=code))
        close(handle)
        assert rc == 1, msg
        h1.append(figures(out)["h1_mv"])
    assert abs(h1[0]) < 0.05 and 0 < h1[1] < h1[2] < h1[3]
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(dfe_mode="off"))
    close(handle)
    assert figures(out)["h1_mv"] == 0.0


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_file_with_its_codes(pyibis, corner):
    path = os.path.join(AMI, "ilinkctlerx_%s.params" % corner)
    text = open(path).read()
    lines = text.splitlines()
    assert lines[0].startswith("# ilinkctlerx_rx AMI parameter file, corner %s, written by scripts/ami_params.py"
                               % corner)
    assert lines[1].startswith("# run: .ci/run (the model bench's parameter file build/signoff/")
    assert lines[2] == "# corner: %s" % corner
    assert re.fullmatch(r"# commit: [0-9a-f]{40} \(committed tree\)", lines[3])
    assert re.findall(r"^corner = (\S+)$", text, re.M) == [corner]
    assert not re.search(r"/(work|tmp|opt|home)/", text)
    codes = header_codes(path)
    assert len(codes) == 6
    s = string(params_file="ilinkctlerx_%s.params" % corner, corner=corner, **{k: int(v) for k, v in codes.items()})
    rc, msg, out, handle, _, _ = call_init(np.concatenate(rows()), ROW, 1, TS, UI, s)
    close(handle)
    assert rc == 1, msg
    assert "corner %s" % corner in msg and lines[3][2:] in msg
    assert figures(out)["eye_height_1e12_mv"] > 0


def test_init_on_the_files_own_channel_is_the_model_benchs_eye(pyibis):
    """The shipped tt file's channel (its pad pulses as the host's impulse, 128 samples a bit: the internal step
    is rx_stateye's UI/128) at its trained codes, 8 edge offsets: AMI_Init's eye is rx_stateye's to its digits."""
    import subprocess
    from ilink import charac
    path = os.path.join(AMI, "ilinkctlerx_tt.params")
    P = charac.read_params(path)
    spb, row = 128, 9600
    ts = UI / spb

    def impulse(key):
        v = P[key]
        p = P["tx_amp_v"] * np.interp(np.arange(row) * ts, np.arange(v.size) * P["pulse_dt_s"], v, right=0.0)
        step = np.zeros(row)
        for k in range(0, row, spb):
            step[k:] += p[:row - k]
        return np.diff(np.concatenate(([0.0], step))) / ts

    codes = {k: int(v) for k, v in header_codes(path).items()}
    h = np.concatenate([impulse("pulse_victim_v"), impulse("pulse_fext_v")])
    rc, msg, out, handle, _, _ = call_init(h, row, 1, ts, UI, string(agg_edges=8, **codes))
    close(handle)
    assert rc == 1, msg
    f = figures(out)
    r = subprocess.run([os.path.join(ROOT, "model", "build", "rx_stateye"), path, "--c1", str(codes["ctle1_code"]),
                        "--c2", str(codes["ctle2_code"]), "--tap", str(codes["tap_code"]), "--os",
                        str(codes["os_code"]), "--trime", str(codes["trime_code"]), "--trimo",
                        str(codes["trimo_code"]), "--edges", "8"], capture_output=True, text=True, check=True)
    ref = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    assert f["eye_height_1e12_mv"] == pytest.approx(ref["eye_height_1e12_mv"], abs=2e-3)
    assert f["margin_1e12_ui"] == pytest.approx(ref["margin_1e12_ui"], abs=1e-4)
    assert f["sample_phase_ps"] == pytest.approx(ref["sample_phase_ps"], abs=0.01)
    assert f["agg_edge_offset_ps"] == pytest.approx(ref["agg_edge_offset_ps"], abs=1e-3)
    assert f["h1_mv"] == pytest.approx(ref["h1_mv"], abs=1e-3)


def test_every_file_from_one_run():
    heads = [open(os.path.join(AMI, "ilinkctlerx_%s.params" % c)).read().splitlines()[1:4:2] for c in CORNERS]
    runs = {(h[0].split(" (")[0], h[1]) for h in heads}
    assert len(runs) == 1


def test_corner_not_the_file_names_the_corners_file(pyibis):
    rc, msg, out, handle, m, _ = call_init(channel(), ROW, 0, TS, UI,
                                           string(corner="ss_hot", params_file="ilinkctlerx_tt.params"))
    assert rc == 0 and "ilinkctlerx_ss_hot.params" in msg and "corner 'tt'" in msg
    assert not handle.value


@pytest.mark.parametrize("corner", CORNERS)
def test_one_parameter_switches_the_corner(pyibis, corner):
    """The .ami's defaults with corner alone changed: that corner's own file, and its trained codes (its header's),
    as the message names them; the same call with the codes given explicitly gives the same figures."""
    path = os.path.join(AMI, "ilinkctlerx_%s.params" % corner)
    codes = {k: int(v) for k, v in header_codes(path).items()}
    assert len(codes) == 6
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(corner=corner))
    close(handle)
    assert rc == 1, msg
    assert ("ilinkctlerx_%s.params (corner %s;" % (corner, corner)) in msg
    assert ("ctle1 %d, ctle2 %d," % (codes["ctle1_code"], codes["ctle2_code"])) in msg
    assert (", tap %d, os %d, trims %d/%d," % (codes["tap_code"], codes["os_code"], codes["trime_code"],
                                               codes["trimo_code"])) in msg
    rc2, msg2, out2, handle2, _, _ = call_init(channel(), ROW, 0, TS, UI,
                                               string(corner=corner, params_file=path, **codes))
    close(handle2)
    assert rc2 == 1, msg2
    assert figures(out2) == figures(out)


def test_a_stale_file_in_the_working_directory_is_not_read(pyibis, tmp_path, monkeypatch):
    """params_file empty: the corner's own file is read from the library's folder alone, named in full. From a
    working directory holding a garbled ilinkctlerx_tt.params (and a stand-in copy of ilinkctlerx_ss_hot.params)
    the .ami's defaults and corner ss_hot give the figures of the shipped files, as from the repository's root."""
    ref = {}
    for corner in ("tt", "ss_hot"):
        rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(corner=corner))
        close(handle)
        assert rc == 1, msg
        ref[corner] = figures(out)
    (tmp_path / "ilinkctlerx_tt.params").write_text(open(STANDIN).read().replace("sum_k = ", "sum_k = x"))
    (tmp_path / "ilinkctlerx_ss_hot.params").write_text(open(STANDIN).read().replace("corner = tt", "corner = ss_hot"))
    monkeypatch.chdir(tmp_path)
    for corner in ("tt", "ss_hot"):
        rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(corner=corner))
        close(handle)
        assert rc == 1, msg
        want = os.path.join(os.path.realpath(BUILD), "ilinkctlerx_%s.params" % corner)
        assert msg.startswith("ilinkctlerx_rx: %s (corner %s; run: .ci/run" % (want, corner)), msg
        assert figures(out) == ref[corner]


def test_an_explicit_relative_file_is_named_in_full_and_never_ambiguous(tmp_path, monkeypatch):
    """params_file given as a relative name: the working directory's file, named by its full path; a name that both
    the working directory and the library's folder hold as different files is refused, naming both."""
    (tmp_path / "mine.params").write_text(open(STANDIN).read())
    (tmp_path / "ilinkctlerx_tt.params").write_text(open(STANDIN).read())
    monkeypatch.chdir(tmp_path)
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, GOOD.replace(STANDIN, "mine.params"))
    close(handle)
    assert rc == 1, msg
    assert msg.startswith("ilinkctlerx_rx: %s (corner tt; run: python3 tests/cases/model/"
                          % os.path.join(os.path.realpath(str(tmp_path)), "mine.params")), msg
    h = channel()
    rc, msg, out, handle, m, _ = call_init(h, ROW, 0, TS, UI, GOOD.replace(STANDIN, "ilinkctlerx_tt.params"))
    assert rc == 0 and not handle.value
    assert "names two different files" in msg, msg
    assert os.path.join(os.path.realpath(str(tmp_path)), "ilinkctlerx_tt.params") in msg
    assert os.path.join(os.path.realpath(BUILD), "ilinkctlerx_tt.params") in msg


def test_a_file_of_another_corner_loads(pyibis, tmp_path):
    """A parameter file naming a corner that is not shipped (ff_hot: the shipped tt file with its `corner =` line
    changed) loads when given explicitly with that corner, and gives the tt file's figures at the same codes; a
    corner that is not a name is refused; corner ff_hot with params_file empty is refused naming the full path of
    the file it would read beside the library."""
    tt = os.path.join(AMI, "ilinkctlerx_tt.params")
    text = open(tt).read()
    assert text.count("\ncorner = tt\n") == 1
    other = tmp_path / "ilinkctlerx_ff_hot.params"
    other.write_text(text.replace("\ncorner = tt\n", "\ncorner = ff_hot\n"))
    codes = {k: int(v) for k, v in header_codes(tt).items()}
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI,
                                           string(params_file=str(other), corner="ff_hot", **codes))
    close(handle)
    assert rc == 1, msg
    assert ("%s (corner ff_hot;" % os.path.realpath(str(other))) in msg
    rc, msg_tt, out_tt, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(params_file=tt, corner="tt", **codes))
    close(handle)
    assert rc == 1, msg_tt
    assert figures(out) == figures(out_tt)
    # the file's own corner must still be the one asked (any name, checked against the file)
    rc, msg, _, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(params_file=str(other), corner="tt"))
    assert rc == 0 and "corner 'tt' asked" in msg and "is corner 'ff_hot'" in msg
    for bad in ("ff hot", "../tt", "tt.params", "", "x" * 65):
        rc, msg, _, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(params_file=str(other), corner=bad))
        assert rc == 0 and not handle.value
        assert "is not a corner name" in msg and "AMI_parameters_in" in msg, (bad, msg)
    rc, msg, _, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, string(corner="ff_hot"))
    assert rc == 0 and "corner 'ff_hot'" in msg
    assert os.path.join(os.path.realpath(BUILD), "ilinkctlerx_ff_hot.params") + ": cannot open" in msg, msg


# ---- the slicers' own trims and measured offsets ------------------------------------------------------
def wave_out(params_file, n=64 * SPB, trime=100, trimo=30):
    """GetWave's slicer input (less its threshold) on 0 V at the pads, DFE off: the even and the odd slicer's level.
    The trims at 7-bit codes (100 past a 6-bit code's reach)."""
    L = amicmp.load_library(LIB)
    s = ('(ilinkctlerx_rx (params_file "%s")(ctle1_code 36)(ctle2_code 36)(dfe_mode off)(trime_code %d)'
         '(trimo_code %d))' % (params_file, trime, trimo))
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, s)
    assert rc == 1, msg
    w = np.zeros(n)
    clk = np.zeros(n // SPB + 2)
    po = ctypes.c_char_p()
    assert L.AMI_GetWave(w.ctypes.data_as(ctypes.c_void_p), n, clk.ctypes.data_as(ctypes.c_void_p),
                         ctypes.byref(po), handle) == 1
    close(handle)
    # instant j (j even: the even slicer) at clock_times[j] + UI/2 = j UI + phi; a sample within UI/4 of an
    # instant is that slicer's alone (the middle half of the UI blends the two summers: those are left out, and
    # those within 1 % of a UI of the blend's edges)
    phi = clk[0] + UI / 2
    x = (np.arange(n) * TS - phi) / UI
    path = np.floor(x + 0.5).astype(int) % 2
    path[np.abs(x - np.round(x)) > 0.24] = -1
    # 0 V at the pads and no feedback: each path's slicer input less its threshold is one constant
    levels = []
    for k in (0, 1):
        v = w[path == k]
        assert v.size > 0.2 * n and np.ptp(v) < 1e-12
        levels.append(v[0])
    return np.array(levels)


@pytest.mark.parametrize("trime, trimo", [(100, 30), (127, 0), (0, 127), (64, 64)])
def test_trim_codes_read_their_own_entries(trime, trimo):
    """On the stand-in (os at its mid code 64 and every offset 0: os_v[64] = 0), 0 V at the pads and no feedback,
    each slicer's input less its threshold is -trim_v[trime] (even) and -trimo_v[trimo] (odd): the stand-in's
    lists are 0.5 mV a code from the mid code 64, so -(code - 64) x 0.5 mV (a factor of 2 in the step, a sign, the
    slicers swapped or a 6-bit mid code of 32 each show)."""
    text = open(STANDIN).read()
    lists = {k: [float(x) for x in re.search(r"^%s = (.*)$" % k, text, re.M).group(1).split()]
             for k in ("trim_v", "trimo_v", "os_v")}
    assert len(lists["trim_v"]) == len(lists["trimo_v"]) == 128 and lists["os_v"][64] == 0.0
    assert lists["trim_v"][trime] == pytest.approx((trime - 64) * 0.5e-3, abs=1e-15)
    got = wave_out(STANDIN, trime=trime, trimo=trimo)
    assert got[0] == pytest.approx(-(trime - 64) * 0.5e-3, abs=1e-12)
    assert got[1] == pytest.approx(-(trimo - 64) * 0.5e-3, abs=1e-12)


def edited(tmp_path, name, key, fn):
    text = open(STANDIN).read()
    m = re.search(r"^%s = (.*)$" % key, text, re.M)
    vals = [float(x) for x in (m.group(1) if m else re.search(r"^trim_v = (.*)$", text, re.M).group(1)).split()]
    line = "%s = %s" % (key, " ".join("%.9g" % fn(x) for x in vals))
    text = text.replace(m.group(0), line) if m else text + line + "\n"
    p = tmp_path / name
    p.write_text(text)
    return str(p)


@pytest.mark.parametrize("key, delta, path, shift", [
    ("trimo_v", 0.010, 1, -0.010),             # the odd slicer's own trim transfer raises its threshold
    ("off_odd_v", 0.005, 1, None),             # its offset at the summer input: sum_k x 5 mV at the slicer
    ("off_even_v", -0.004, 0, None),
])
def test_slicers_trim_and_offsets_reach_their_own_path(tmp_path, key, delta, path, shift):
    sum_k = float(re.search(r"^sum_k = (\S+)$", open(STANDIN).read(), re.M).group(1))
    if shift is None:
        shift = sum_k * delta
    d = wave_out(edited(tmp_path, "e.params", key, lambda x: x + delta)) - wave_out(STANDIN)
    assert d[path] == pytest.approx(shift, abs=1e-12)
    assert d[1 - path] == pytest.approx(0.0, abs=1e-12)


# ---- bad inputs: 0, a message, quickly, the host's matrix zeroed ---------------------------------------
GOOD = '(ilinkctlerx_rx (params_file "%s")(ctle1_code 36)(ctle2_code 36)(tap_code 24))' % STANDIN


def bad_file(tmp_path, kind):
    p = tmp_path / ("%s.params" % kind)
    if kind == "empty":
        p.write_text("")
    elif kind == "binary":
        p.write_bytes(bytes(range(256)) * 4)
    elif kind == "huge":
        with open(p, "wb") as f:
            f.truncate(5 << 20)
    elif kind == "long_line":
        p.write_text("corner = " + "x" * (3 << 19) + "\n")
    elif kind == "garbled":
        p.write_text(open(STANDIN).read().replace("ui_s = 1e-10", "ui_s = 1e-10 1e-10"))
    elif kind == "directory":
        p = tmp_path / "dir.params"
        p.mkdir()
    return str(p)


def with_sample(i, x):
    h = channel().copy()
    h[i] = x
    return h


# untouched: refused before the call's sizes passed their bounds (the samples a bit, the work bound), so the matrix
# is left as the host gave it; every other refusal zeroes it.
@pytest.mark.parametrize("case, args, word", [
    ("sample interval 1e-30 s", dict(ts=1e-30, untouched=True), "sample interval 1e-18 ps is outside"),
    ("sample interval 0", dict(ts=0.0, untouched=True), "sample interval must be a number > 0"),
    ("negative sample interval", dict(ts=-TS, untouched=True), "sample interval must be a number > 0"),
    ("NaN sample interval", dict(ts=float("nan"), untouched=True), "sample interval must be a number > 0"),
    ("infinite sample interval", dict(ts=float("inf"), untouched=True), "sample interval must be a number > 0"),
    ("sample interval larger than a UI", dict(ts=2 * UI, untouched=True), "is outside the bit time's 1/1024 to 1/2"),
    ("one sample a UI", dict(ts=UI, untouched=True), "is outside"),
    ("non-integer samples a bit", dict(ts=UI / 32.5, untouched=True), "integer number"),
    ("bit time not the UI", dict(ts=2 * TS, ui=2 * UI), "bit time 200 ps is not the model's UI 100 ps"),
    ("1e308 in the impulse", dict(h=with_sample(40, 1e308)), "absurd"),
    ("-1e308 in the impulse", dict(h=with_sample(40, -1e308)), "absurd"),
    ("NaN in the impulse", dict(h=with_sample(40, float("nan"))), "non-finite number at 40"),
    ("inf in the impulse", dict(h=with_sample(7, float("inf"))), "non-finite number at 7"),
    ("1e308 in the aggressor row", dict(h=np.concatenate([channel(), with_sample(3, 1e308)]), aggr=1), "absurd"),
    ("parameter file /dev/zero", dict(file="/dev/zero"), "not a regular file"),
    ("parameter file missing", dict(file="/nonexistent/x.params"), "cannot open"),
    ("parameter file empty", dict(file="empty"), "empty or unreadable"),
    ("parameter file a directory", dict(file="directory"), "not a regular file"),
    ("parameter file binary", dict(file="binary"), "NUL byte"),
    ("parameter file over 4 MiB", dict(file="huge"), "more than 4 MiB"),
    ("parameter file with a line over 1 MiB", dict(file="long_line"), "a line longer than 1 MiB"),
    ("parameter file garbled", dict(file="garbled"), "key 'ui_s'"),
    ("2^18 samples and one aggressor", dict(h=np.full(2 << 18, 1e9), row=1 << 18, aggr=1, edges=64, untouched=True),
     "beyond the bound"),
    ("2^18 samples, one aggressor, agg_edges 1", dict(h=np.full(2 << 18, 1e9), row=1 << 18, aggr=1, edges=1,
                                                      untouched=True), "beyond the bound"),
    ("2^15 samples and 64 aggressors", dict(h=np.full(65 << 15, 1e9), row=1 << 15, aggr=64, untouched=True),
     "beyond the bound"),
])
def test_bad_input_fails_quickly_with_a_message(tmp_path, case, args, word):
    h = args.get("h", channel())
    s = GOOD
    if "file" in args:
        f = args["file"] if args["file"].startswith("/") else bad_file(tmp_path, args["file"])
        s = GOOD.replace(STANDIN, f)
    if "edges" in args:
        s = s[:-1] + "(agg_edges %d))" % args["edges"]
    h0 = np.array(h, dtype=float)                  # a copy: the call writes into h itself
    rc, msg, out, handle, m, dt = call_init(h, args.get("row", ROW), args.get("aggr", 0), args.get("ts", TS),
                                            args.get("ui", UI), s)
    assert rc == 0, case
    assert word in msg, (case, msg)
    assert not handle.value
    assert dt < 1.0, (case, dt)
    # a host that ignores the return code sees the reason, and no signal once the sizes were checked
    assert out.startswith('(ilinkctlerx_rx (error "AMI_Init: ') and word.split(" ")[0] in out
    if args.get("untouched"):
        assert np.array_equal(m, h0), case           # the matrix as the host gave it: nothing written
    else:
        assert np.any(h0) and not np.any(m), case    # zeroed


def test_a_refused_call_leaves_a_short_buffer_untouched():
    """A host's buffer of 800 samples followed by a guard region, the call claiming 2 rows of 250016 samples (the
    work 250016 x 2 steps x 2 = 1000064, beyond the bound): refused, and not one sample of the buffer or the guard
    written (the region the claim spans is allocated here, so that a library that zeroes it fails this test
    rather than crashing it). The same with a bad sample interval (the work can't be bounded) and with a garbled
    parameter string (agg_edges unknown). The message gives the work and the bound as exact integers."""
    row = 250016
    h = np.concatenate([channel(), np.full(2 * row - ROW, 7.25)])   # the host's 800 samples, then the guard
    before = h.copy()
    s = GOOD[:-1] + "(agg_edges 1))"
    rc, msg, out, handle, m, dt = call_init(h, row, 1, TS, UI, s)
    assert rc == 0 and not handle.value and dt < 1.0
    assert "work 1000064, beyond the bound 1000000 " in msg, msg
    assert np.array_equal(m, before)
    for ts, string_in in ((UI / 32.5, s), (TS, s[:-1])):
        rc, msg, out, handle, m, _ = call_init(h, row, 1, ts, UI, string_in)
        assert rc == 0 and not handle.value
        assert np.array_equal(m, before), msg
    # 250000 samples a row: the work 1000000 is the bound itself, within it; the sizes pass, and a refusal after
    # them (a missing parameter file) zeroes the 2 x 250000 samples of the matrix and nothing after them
    n = 2 * 250000
    rc, msg, out, handle, m, _ = call_init(h, 250000, 1, TS, UI, s.replace(STANDIN, "/nonexistent/x.params"))
    assert rc == 0 and "cannot open" in msg
    assert not np.any(m[:n]) and np.array_equal(m[n:], before[n:])


def test_the_work_bound_prints_exact_integers():
    """Just over the bound by 64 and by 4 (2 rows at 2 internal steps a sample: 4 x row_size): the work printed as
    the integer it is, never rounded to the bound's own figure."""
    for row, work in ((250016, 1000064), (250001, 1000004)):
        h = np.zeros(2 * row)
        rc, msg, _, handle, _, _ = call_init(h, row, 1, TS, UI, GOOD[:-1] + "(agg_edges 1))")
        assert rc == 0 and not handle.value
        assert ("2 rows of %d samples (32 a bit, 2 internal steps a sample) with 1 aggressor edge offsets: work %d, "
                "beyond the bound 1000000 " % (row, work)) in msg, msg


def test_a_good_call_after_a_failed_one_is_unchanged():
    rc, msg, out, handle, m, _ = call_init(channel(), ROW, 0, TS, UI, GOOD)
    close(handle)
    call_init(channel(), ROW, 0, 1e-30, UI, GOOD)
    rc2, msg2, out2, handle2, m2, _ = call_init(channel(), ROW, 0, TS, UI, GOOD)
    close(handle2)
    assert rc == rc2 == 1 and out == out2 and np.array_equal(m, m2)


def test_bad_getwave_zeroes_the_wave():
    L = amicmp.load_library(LIB)
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, GOOD)
    assert rc == 1, msg
    po = ctypes.c_char_p()
    clk = np.full(8, 7.0)
    for bad in (float("nan"), float("inf"), 1e308):
        w = np.full(4 * SPB, 0.1)
        w[5] = bad
        t0 = time.perf_counter()
        assert L.AMI_GetWave(w.ctypes.data_as(ctypes.c_void_p), w.size, clk.ctypes.data_as(ctypes.c_void_p),
                             ctypes.byref(po), handle) == 0
        assert time.perf_counter() - t0 < 1.0
        assert b"sample 5 is not a finite voltage" in po.value and not np.any(w) and clk[0] == -1.0
    # the model's state is untouched by the refused calls: the next good call is the first one's
    w = np.full(4 * SPB, 0.1)
    assert L.AMI_GetWave(w.ctypes.data_as(ctypes.c_void_p), w.size, clk.ctypes.data_as(ctypes.c_void_p),
                         ctypes.byref(po), handle) == 1
    close(handle)
    rc, msg, out, handle, _, _ = call_init(channel(), ROW, 0, TS, UI, GOOD)
    w2 = np.full(4 * SPB, 0.1)
    assert L.AMI_GetWave(w2.ctypes.data_as(ctypes.c_void_p), w2.size, clk.ctypes.data_as(ctypes.c_void_p),
                         ctypes.byref(po), handle) == 1
    close(handle)
    assert np.array_equal(w, w2)
    # no model memory: the wave is zeroed too
    w = np.full(64, 0.1)
    assert L.AMI_GetWave(w.ctypes.data_as(ctypes.c_void_p), 64, None, ctypes.byref(po), None) == 0
    assert b"no model memory" in po.value and not np.any(w)
