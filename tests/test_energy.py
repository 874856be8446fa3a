import numpy as np
import pytest

from ilink.energy import average_power, energy_pj_per_bit

T = np.linspace(0.0, 10e-9, 1001)
ZERO = np.zeros_like(T)


def test_constant_10ma_at_2v5_is_2p5_pj():
    # ngspice: a supply delivering 10 mA reports i(vvcc) = -10 mA
    e = energy_pj_per_bit(T, np.full_like(T, -10e-3), 2.5, T, ZERO, 1.2,
                          1e-9, 9e-9, 10e9)
    assert e == pytest.approx(2.5, rel=1e-12)


def test_delivered_convention():
    e = energy_pj_per_bit(T, np.full_like(T, 10e-3), 2.5, T, ZERO, 1.2,
                          1e-9, 9e-9, 10e9, convention="delivered")
    assert e == pytest.approx(2.5, rel=1e-12)


def test_two_supplies_add_on_their_own_time_grids():
    t2 = np.linspace(0.0, 10e-9, 337)
    e = energy_pj_per_bit(T, np.full_like(T, -10e-3), 2.5, t2, np.full_like(t2, -5e-3), 1.2,
                          1e-9, 9e-9, 10e9)
    assert e == pytest.approx(2.5 + 0.6, rel=1e-12)


def test_sign_flip_rejected():
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(T, np.full_like(T, 10e-3), 2.5, T, ZERO, 1.2, 1e-9, 9e-9, 10e9)
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(T, np.full_like(T, -10e-3), 2.5, T, np.full_like(T, 5e-3), 1.2,
                          1e-9, 9e-9, 10e9)
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(T, np.full_like(T, -10e-3), 2.5, T, ZERO, 1.2, 1e-9, 9e-9, 10e9,
                          convention="delivered")


def test_window_average_of_a_ramp_with_interpolated_ends():
    # i = -(t/10ns) * 20 mA: mean over [2.5, 7.5] ns is -10 mA
    i = -(T / 10e-9) * 20e-3
    assert average_power(T, i, 2.5, 2.5e-9, 7.5e-9) == pytest.approx(25e-3, rel=1e-12)
    # the window ends fall between points: still exact for a linear current
    assert average_power(T, i, 2.5, 2.505e-9, 7.505e-9) == pytest.approx(
        2.5 * 20e-3 * 5.005e-9 / 10e-9, rel=1e-12)


def test_time_varying_voltage():
    v = 2.5 + 0.1 * np.sin(2 * np.pi * T / 10e-9)
    p = average_power(T, np.full_like(T, -10e-3), v, 0.0, 10e-9)
    assert p == pytest.approx(25e-3, rel=1e-6)


def test_bad_window_and_data():
    i = np.full_like(T, -10e-3)
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, i, 2.5, T, ZERO, 1.2, 1e-9, 11e-9, 10e9)     # past the end
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, i, 2.5, T, ZERO, 1.2, -1e-9, 9e-9, 10e9)     # before the start
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, i, 2.5, T, ZERO, 1.2, 5e-9, 5e-9, 10e9)      # empty window
    with pytest.raises(ValueError):
        energy_pj_per_bit([], [], 2.5, T, ZERO, 1.2, 1e-9, 9e-9, 10e9)    # empty data
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, i[:-1], 2.5, T, ZERO, 1.2, 1e-9, 9e-9, 10e9)  # lengths
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, i, 2.5, T, ZERO, 1.2, 1e-9, 9e-9, 0.0)       # bit rate
    with pytest.raises(ValueError):
        average_power(T, i, 2.5, 1e-9, 9e-9, convention="spice")


def test_ngspice_supply_current_sign(tmp_path):
    """ngspice reports a delivering supply's current as negative."""
    import subprocess

    from ilink.wave import read_wrdata

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(
        "supply sign\nvvcc vcc 0 2.5\nr1 vcc 0 250\nvvddl vddl 0 1.2\nr2 vddl 0 240\n"
        ".control\ntran 10p 2n\nwrdata i.txt i(vvcc) v(vcc) i(vvddl) v(vddl)\nquit\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    w = read_wrdata(tmp_path / "i.txt", ["ivcc", "vvcc", "ivddl", "vvddl"])
    assert np.all(w["ivcc"] < 0)
    e = energy_pj_per_bit(w["t"], w["ivcc"], w["vvcc"], w["t"], w["ivddl"], w["vvddl"],
                          0.2e-9, 1.8e-9, 10e9)
    assert e == pytest.approx(2.5 + 0.6, rel=1e-9)     # 25 mW + 6 mW at 10 Gb/s
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(w["t"], w["ivcc"], w["vvcc"], w["t"], w["ivddl"], w["vvddl"],
                          0.2e-9, 1.8e-9, 10e9, convention="delivered")


@pytest.mark.parametrize("which", ["vcc", "vddl"])
def test_sign_tolerance_at_one_microwatt(which):
    """A supply that absorbs 0.5 uW on average (a numerical residue of an idle rail) is within the 1 uW sign
    tolerance and counted as it is; 2 uW absorbed is refused as a wrong sign, on either supply. The other supply
    delivers 25 mW."""
    deliver = np.full_like(T, -10e-3)                        # 10 mA at 2.5 V (ngspice's sign)
    for absorbed, ok in ((0.5e-6, True), (2e-6, False)):
        idle = np.full_like(T, absorbed / 1.2)              # positive: into the source's + terminal
        if which == "vcc":
            args = (T, idle * 1.2 / 2.5, 2.5, T, deliver * 2.5 / 1.2, 1.2)
        else:
            args = (T, deliver, 2.5, T, idle, 1.2)
        if ok:
            e = energy_pj_per_bit(*args, 1e-9, 9e-9, 10e9)
            assert e == pytest.approx((25e-3 - absorbed) / 10e9 * 1e12, rel=1e-9)
        else:
            with pytest.raises(ValueError, match="sign"):
                energy_pj_per_bit(*args, 1e-9, 9e-9, 10e9)
    # the tolerance given is the one used
    idle = np.full_like(T, 2e-6 / 1.2)
    e = energy_pj_per_bit(T, deliver, 2.5, T, idle, 1.2, 1e-9, 9e-9, 10e9, negative_tolerance=5e-6)
    assert e == pytest.approx((25e-3 - 2e-6) / 10e9 * 1e12, rel=1e-9)
