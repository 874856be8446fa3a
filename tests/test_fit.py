"""Tests of the frequency-response fits (py/ilink/fit.py)."""

import numpy as np
import pytest

from ilink import fit

F = np.logspace(7, np.log10(15e9), 60)


@pytest.mark.parametrize("pars", [(0.5, 1e9, 4e9, 20e9), (0.9, 3e9, 5e9, 12e9), (0.3, 0.5e9, 6e9, 15e9)])
def test_known_ctle_recovered(pars):
    r = fit.fit_ctle(F, fit.h_ctle(F, *pars))
    assert r.k == pytest.approx(pars[0], rel=1e-3)
    assert r.fz == pytest.approx(pars[1], rel=1e-3)
    assert r.fp1 == pytest.approx(pars[2], rel=1e-3)
    assert r.fp2 == pytest.approx(pars[3], rel=1e-3)
    assert r.err_db < 0.01


def test_poles_given_in_either_order():
    a = fit.fit_ctle(F, fit.h_ctle(F, 0.5, 1e9, 20e9, 4e9))
    assert a.fp1 == pytest.approx(4e9, rel=1e-3) and a.fp2 == pytest.approx(20e9, rel=1e-3)


def test_factor_of_two_caught():
    base = fit.fit_ctle(F, fit.h_ctle(F, 0.5, 1e9, 4e9, 20e9))
    for i, name in enumerate(("k", "fz", "fp1")):
        pars = [0.5, 1e9, 4e9, 20e9]
        pars[i] *= 2
        r = fit.fit_ctle(F, fit.h_ctle(F, *pars))
        assert getattr(r, name) / getattr(base, name) == pytest.approx(2.0, rel=0.02)


def test_extra_delay_and_pole_small_error():
    h = fit.h_ctle(F, 0.5, 1e9, 4e9, 20e9) * np.exp(-2j * np.pi * F * 5e-12) * fit.h_pole(F, 1, 60e9)
    r = fit.fit_ctle(F, h)
    assert 0.001 < r.err_db < 0.2
    assert r.fz == pytest.approx(1e9, rel=0.02)


def test_known_pole_recovered():
    r = fit.fit_pole(F, fit.h_pole(F, 1.1, 17e9))
    assert r.k == pytest.approx(1.1, rel=1e-4) and r.fp1 == pytest.approx(17e9, rel=1e-3)
    r2 = fit.fit_pole(F, fit.h_pole(F, 1.1, 8.5e9))
    assert r.fp1 / r2.fp1 == pytest.approx(2.0, rel=1e-3)


def test_garbled_input_fails():
    h = fit.h_ctle(F, 0.5, 1e9, 4e9, 20e9)
    with pytest.raises(ValueError):
        fit.fit_ctle(F[:-1], h)                      # lengths differ
    with pytest.raises(ValueError):
        fit.fit_ctle(F[::-1], h)                     # frequency not increasing
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        fit.fit_ctle(F, bad)
    with pytest.raises(ValueError):
        fit.fit_ctle(F[:5], h[:5])                   # too few points
    with pytest.raises(ValueError):
        fit.fit_ctle(F, np.zeros_like(h))
    rng = np.random.default_rng(1)
    noise = 10 ** (rng.uniform(-2, 2, F.size))       # garbage: 80 dB of random magnitude
    with pytest.raises(ValueError):
        fit.fit_ctle(F, noise)
    with pytest.raises(ValueError):
        fit.fit_pole(F, noise)
