"""Energy per bit from supply current waveforms.

Sign convention
---------------
ngspice reports the current of a voltage source, i(vname), as the current
that flows INTO its + terminal, through the source, and out of its -
terminal.  A supply `vvcc vcc 0 {vdd}` that feeds the circuit pushes current
out of its + terminal, so ngspice reports i(vvcc) < 0 while it delivers
power.  With ``convention="ngspice"`` (the default) the power delivered is

    P(t) = -v(t) * i(t)

With ``convention="delivered"`` the caller passes the current flowing out of
the + terminal into the circuit (positive while delivering): P = v * i.

Definition
----------
Each supply's mean power over [t_start, t_stop] is the trapezoid integral of
P(t) over the window (P interpolated linearly at the window ends) divided by
(t_stop - t_start).  The energy per bit is the sum of the supplies' mean
powers divided by the bit rate, returned in pJ.

A supply whose mean delivered power is below -negative_tolerance watts
(default 1 uW) is rejected with ValueError: it means the current's sign
convention was given wrongly (or the supply absorbs power, which no supply of
this receiver does).  Raises also on empty data, unequal lengths,
non-increasing time, t_stop <= t_start, or a window outside the data.
"""

import numpy as np


def average_power(t, i, v, t_start, t_stop, convention="ngspice"):
    """Mean power (W) delivered by one supply over [t_start, t_stop].

    ``v`` is a scalar or an array on the same time points as ``i``.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.ndim != 1 or t.size != i.size:
        raise ValueError("t and i must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("need at least two points of current data")
    v = np.asarray(v, dtype=float)
    if v.ndim == 0:
        v = np.full_like(t, float(v))
    elif v.shape != t.shape:
        raise ValueError("v must be a scalar or an array like t")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite data")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    if not t_stop > t_start:
        raise ValueError("t_stop must be later than t_start")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("window %.6e .. %.6e is outside the data %.6e .. %.6e"
                         % (t_start, t_stop, t[0], t[-1]))
    if convention == "ngspice":
        p = -v * i
    elif convention == "delivered":
        p = v * i
    else:
        raise ValueError("convention must be 'ngspice' or 'delivered'")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    pw = np.concatenate(([np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]))
    energy = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    return energy / (t_stop - t_start)


def energy_pj_per_bit(t_vcc, i_vcc, v_vcc, t_vddl, i_vddl, v_vddl,
                      t_start, t_stop, bitrate, convention="ngspice",
                      negative_tolerance=1e-6):
    """Energy per bit (pJ) of the vcc and vddl supplies together."""
    if not bitrate > 0:
        raise ValueError("bitrate must be > 0")
    p_vcc = average_power(t_vcc, i_vcc, v_vcc, t_start, t_stop, convention)
    p_vddl = average_power(t_vddl, i_vddl, v_vddl, t_start, t_stop, convention)
    for name, p in (("vcc", p_vcc), ("vddl", p_vddl)):
        if p < -negative_tolerance:
            raise ValueError("supply %s absorbs %.6g W on average: wrong current sign "
                             "convention (convention=%r)" % (name, -p, convention))
    return (p_vcc + p_vddl) / bitrate * 1e12
