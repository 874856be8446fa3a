import numpy as np
import pytest

from ilink.eye import eye, heights_at
from ilink.prbs import prbs

UI = 100e-12
T = 200e-12          # half-rate decision period


def triangle_eye(bits, amp, beta, dt=0.5e-12):
    """Full-rate waveform, linear between bit centres (triangle eye).

    Centre value of bit k: c_k = amp*s_k + beta*amp*s_(k-1), s = +-1.
    By hand, at offset x from a centre (|x| <= UI/2):
      x >= 0: min ones = amp(1-beta)(1 - 2x/UI), max zeros = -min ones,
              so h = 2 amp (1-beta)(1 - 2x/UI), zero at x = +UI/2;
      x <= 0: min ones = amp(1-beta) - 2 amp |x|/UI, max zeros = -that,
              so h = 2 amp (1-beta) - 4 amp |x|/UI, zero at x = -(1-beta) UI/2.
    Height 2 amp (1-beta); width (1-beta)/2 + 1/2 = 1 - beta/2 UI.
    """
    s = 2.0 * np.asarray(bits, dtype=float) - 1.0
    c = amp * s + beta * amp * np.concatenate(([s[0]], s[:-1]))
    tc = (np.arange(s.size) + 0.5) * UI
    t = np.arange(tc[0], tc[-1] + dt / 2, dt)
    return t, np.interp(t, tc, c)


BITS = prbs(7, 4 * 127, 0x7F)


def half_rate(amp=0.1, beta=0.2, first=2, n=240):
    t, v = triangle_eye(BITS, amp, beta)
    t_s = (first + 0.5) * UI                      # centre of bit `first`
    d = BITS[first:first + 2 * n:2]
    return t, v, t_s, d


def test_triangle_eye_known_answer():
    t, v, t_s, d = half_rate(0.1, 0.2)
    e = eye(t, v, t_s, T, d, UI)
    assert e.height == pytest.approx(2 * 0.1 * 0.8, abs=1e-9)
    assert e.width_ui == pytest.approx(1 - 0.2 / 2, abs=1e-6)
    assert e.left_ui == pytest.approx(-0.4, abs=1e-6)
    assert e.ones_min == pytest.approx(0.08, abs=1e-9)
    assert e.zeros_max == pytest.approx(-0.08, abs=1e-9)
    # margin scan: h(-20 ps) = 2a(1-b) - 4a*0.2
    k = np.argmin(np.abs(e.offsets + 20e-12))
    assert e.heights[k] == pytest.approx(0.16 - 0.08, abs=1e-9)
    assert e.n_samples == 240 and e.n_ones + e.n_zeros == 240


def test_width_independent_of_step():
    t, v, t_s, d = half_rate(0.1, 0.3)
    w1 = eye(t, v, t_s, T, d, UI, step=1e-12).width_ui
    w2 = eye(t, v, t_s, T, d, UI, step=3e-12).width_ui
    assert w1 == pytest.approx(0.85, abs=1e-6) and w2 == pytest.approx(0.85, abs=1e-6)


def test_amplitude_factor_two():
    t, v, t_s, d = half_rate(0.1, 0.2)
    e1 = eye(t, v, t_s, T, d, UI)
    e2 = eye(t, 2 * v, t_s, T, d, UI)
    assert e2.height == pytest.approx(2 * e1.height, rel=1e-9)
    assert e2.width_ui == pytest.approx(e1.width_ui, abs=1e-6)


def test_swapped_polarity_is_negative():
    t, v, t_s, d = half_rate(0.1, 0.2)
    e = eye(t, -v, t_s, T, d, UI)
    # inverted: min of ones = -a(1+b), max of zeros = +a(1+b)
    assert e.height == pytest.approx(-2 * 0.1 * 1.2, abs=1e-9)
    assert e.width_ui == 0.0


def test_wrong_bits_close_the_eye():
    t, v, t_s, d = half_rate(0.1, 0.2)
    e = eye(t, v, t_s, T, np.roll(d, 1), UI)
    assert e.height < 0 and e.width_ui == 0.0


def flat_samples(values, dt=1e-12):
    """Waveform flat at values[k] around t_k = 100 ps + k*T."""
    tk = 100e-12 + T * np.arange(len(values))
    t = np.arange(0.0, tk[-1] + 100e-12 + dt / 2, dt)
    idx = np.clip(np.round((t - 100e-12) / T).astype(int), 0, len(values) - 1)
    return t, np.asarray(values, dtype=float)[idx], 100e-12


@pytest.mark.parametrize("order", ["weak_first", "weak_last"])
def test_unequal_levels(order):
    ones = [0.30, 0.25, 0.32, 0.31]
    zeros = [-0.10, -0.20, -0.05, -0.15]
    if order == "weak_last":
        ones, zeros = ones[::-1], zeros[::-1]
    vals, d = [], []
    for a, b in zip(ones, zeros):
        vals += [a, b]
        d += [1, 0]
    t, v, t_s = flat_samples(vals)
    e = eye(t, v, t_s, T, d, UI, half_span_ui=0.3)
    assert e.ones_min == pytest.approx(0.25)
    assert e.zeros_max == pytest.approx(-0.05)
    assert e.height == pytest.approx(0.30)
    # zeros above ones: same picking, negative height
    t, v, t_s = flat_samples([-x for x in vals])
    e = eye(t, v, t_s, T, d, UI, half_span_ui=0.3)
    assert e.ones_min == pytest.approx(-0.32)
    assert e.zeros_max == pytest.approx(0.20)
    assert e.height == pytest.approx(-0.52)


def test_errors():
    t, v, t_s, d = half_rate()
    with pytest.raises(ValueError):
        eye(t, v[:-1], t_s, T, d, UI)                 # mismatched lengths
    with pytest.raises(ValueError):
        eye(t, v, t_s, T, d[:4], UI)                  # too few samples
    with pytest.raises(ValueError):
        eye(t, v, t_s, T, np.ones(20, dtype=int), UI)  # no zeros
    with pytest.raises(ValueError):
        eye(t, v, t_s, T, d.tolist() + [1] * 100, UI)  # beyond the waveform
    with pytest.raises(ValueError):
        eye(t, v, 10e-12, T, d, UI)                   # scan starts before t[0]
    with pytest.raises(ValueError):
        heights_at(t, v, t_s, T, [0, 1, 2] * 4, [0.0])


def test_nan_in_waveform_raises():
    t, v, t_s, d = half_rate(0.1, 0.2)
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        eye(t, v, t_s, T, d, UI)
    t2 = t.copy()
    t2[5] = np.nan
    with pytest.raises(ValueError):
        eye(t2, half_rate(0.1, 0.2)[1], t_s, T, d, UI)
    with pytest.raises(ValueError):
        eye(t, half_rate(0.1, 0.2)[1], float("nan"), T, d, UI)
