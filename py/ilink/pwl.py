"""NRZ piecewise-linear waveforms and the bench transmitter's PWL files.

Waveform
--------
``nrz_pwl(bits, ui, t_edge_10_90, v_low, v_high, t0)`` returns the corner
points (t, v) of an NRZ waveform.  Bit k occupies [t0 + k*ui, t0 + (k+1)*ui]
and is at v_high for a 1, v_low for a 0.  Each transition is one straight
ramp centred on the bit boundary t_b = t0 + k*ui; its full 0-100 % duration is
t_ramp = t_edge_10_90 / 0.8, so that the 10 %-90 % time is t_edge_10_90.
The ramp runs from t_b - t_ramp/2 to t_b + t_ramp/2 and crosses 50 % at t_b.
The first point is (0, level of bit 0) and the last one (t0 + n*ui, level of
the last bit).  t0 may be 0, since bit 0 has no leading edge.  t_ramp must
be shorter than ui, so that neighbouring ramps never overlap.

File format
-----------
ngspice has no ``PWL file=`` option, so ``write_pwl`` writes the points as
continuation lines of an inline ``pwl(...)``: one point a line, two columns
after the continuation mark, ``+ <time s> <value V>``, in %.15e.  The deck
reads it as

    vtxp txp_emf vss pwl(
    .include tx_p.pwl
    + )

(ngspice expands ``.include`` before it joins continuation lines).

Bench transmitter
-----------------
The specification's bench transmitter delivers 800 mVppd with 30 ps edges
into 100 ohm.  Each leg is an EMF behind 50 ohm; the load is 100 ohm
differential (50 ohm a side to the common mode).  With leg EMFs
e_p = v_cm + a*s and e_n = v_cm - a*s (s = +1 for a one, -1 for a zero), the
differential EMF 2*a*s divides over 50 + 100 + 50 ohm, so the differential
voltage across the load is (100/200) * 2*a*s = a*s.  800 mVppd across the
load is +-400 mV differential, hence a = 0.4 V: each leg EMF swings +-400 mV
open circuit around v_cm (800 mV peak-to-peak per leg, +-800 mV
differential EMF), and each leg pin swings +-200 mV across its matched load.
``transmitter_pwl`` returns the two leg EMFs, p high for a one.
"""

import numpy as np

TX_LEG_EMF = 0.4          # V, leg EMF amplitude (open circuit), around v_cm
TX_EDGE_10_90 = 30e-12    # s
TX_RSOURCE = 50.0         # ohm per leg
UI_10G = 100e-12          # s


def _bits(bits):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if np.any((b != 0) & (b != 1)):
        raise ValueError("bits must be 0 or 1")
    return b.astype(np.uint8)


def nrz_pwl(bits, ui, t_edge_10_90, v_low, v_high, t0=0.0):
    """Corner points (t, v) of an NRZ waveform with linear, centred edges."""
    b = _bits(bits)
    if not ui > 0:
        raise ValueError("ui must be > 0")
    if not t_edge_10_90 > 0:
        raise ValueError("t_edge_10_90 must be > 0")
    if t0 < 0:
        raise ValueError("t0 must be >= 0")
    t_ramp = t_edge_10_90 / 0.8
    if t_ramp >= ui:
        raise ValueError("full ramp %.3g s must be shorter than the UI %.3g s" % (t_ramp, ui))
    lev = np.where(b == 1, float(v_high), float(v_low))
    t = [0.0]
    v = [lev[0]]
    for k in range(1, b.size):
        if b[k] != b[k - 1]:
            tb = t0 + k * ui
            t += [tb - t_ramp / 2, tb + t_ramp / 2]
            v += [lev[k - 1], lev[k]]
    t_end = t0 + b.size * ui
    if t_end > t[-1]:
        t.append(t_end)
        v.append(lev[-1])
    return np.array(t), np.array(v)


def checked_points(t, v):
    """t and v as float arrays, checked as a PWL's points: raises on unequal lengths, an empty set, a
    non-finite value or a time that does not increase strictly (from >= 0)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size == 0:
        raise ValueError("no points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite point")
    if t[0] < 0 or np.any(np.diff(t) <= 0):
        raise ValueError("times must start at >= 0 and increase strictly")
    return t, v


def write_pwl(path, t, v):
    """Write points as ``+ t v`` continuation lines for an inline pwl(...).

    Raises on unequal lengths, an empty set, a non-finite value or a time
    that does not increase strictly.
    """
    t, v = checked_points(t, v)
    with open(path, "w") as f:
        for tk, vk in zip(t, v):
            f.write("+ %.15e %.15e\n" % (tk, vk))


def transmitter_pwl(bits, ui=UI_10G, t_edge_10_90=TX_EDGE_10_90,
                    v_cm=0.0, leg_emf=TX_LEG_EMF, t0=0.0):
    """Leg EMFs of the bench transmitter: (t, e_p, e_n).

    e_p = v_cm + leg_emf for a one and v_cm - leg_emf for a zero; e_n is
    the complement.  Put each behind 50 ohm (TX_RSOURCE): into a matched
    100 ohm differential load the defaults give 800 mVppd with 30 ps
    10-90 % edges.
    """
    b = _bits(bits)
    t, ep = nrz_pwl(b, ui, t_edge_10_90, v_cm - leg_emf, v_cm + leg_emf, t0)
    en = 2.0 * v_cm - ep
    return t, ep, en
