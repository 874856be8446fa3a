"""Writes standin_tt.params: a HAND-WRITTEN TEST INPUT for the C++ model, not a characterisation.

The file stands in for the typical corner's parameter file until benches/charac.py writes one from the
block runs. Its figures are plausible round numbers in the format of the parameter file (the model's
README, section "The parameter file"), picked from the block notes' designed values:
- channel: a causal skin-effect line, |H| 15 dB down at 5 GHz, two 32 GHz pad poles, 260 ps delay, halved
  by the matched termination (EMF to pad); FEXT = j f / 5 GHz times the through shape, -30 dB at 5 GHz;
  a one-UI pulse with 30 ps (10-90 %) edges, sampled every 2 ps;
- ctle1: A(s) = RL / (re + Z/2), Z = Rs || 1/(s Cs), RL = 100 ohm, re = 10.5 ohm, Rs = 230..413 ohm over rs,
  Cs = 15 fF + 40 fF cs; output pole 30 GHz (the ctle1 note's designed values); ctle2 the same form with
  RL = 90 ohm, re = 12 ohm, Cs = 20 fF + 45 fF cs, output pole 28 GHz;
- DACs offset-binary, linear: os 0.5 mV, tap 1.5 mV, trim 0.5 mV (each slicer's own list, trim_v, trimo_v and
  trimx_v, the same), lvl 4 mV a step;
- slicer 2 mV sensitivity, 17 ps clock-to-q (the slicer note's tt figure), 3 ps regeneration; DFE loop 60 ps;
- noise 1.0 mV rms at the summer input; jitter 0.5 ps rms.
Run: python3 tests/cases/model/make_standin.py  (numpy)
"""
import os

import numpy as np

UI = 100e-12
DT = 2e-12
NPULSE = 1600


def channel_pulses():
    df = 25e6
    f = np.arange(0, 400e9 + df / 2, df)
    fg = f / 1e9
    loss = np.exp(-1.078 * np.sqrt(1j * fg))                 # causal skin effect: 14.8 dB at 5 GHz
    pads = 1.0 / (1 + 1j * f / 32e9) ** 2
    delay = np.exp(-2j * np.pi * f * 260e-12)
    h = 0.5 * loss * pads * delay
    tr = 30e-12 / 0.8                                        # 0-100 % ramp of a 30 ps 10-90 % edge
    pulse = UI * np.sinc(f * UI) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (UI + tr) / 2)
    h5 = np.interp(5e9, f, np.abs(loss * pads))
    fext = 0.5 * 0.0316 * (1j * f / 5e9) * loss * pads / h5 * np.exp(-2j * np.pi * f * 230e-12)
    n = 2 * (f.size - 1)
    dtf = 1.0 / (n * df)
    out = []
    for hh in (h, fext):
        x = np.fft.irfft(hh * pulse, n) / dtf
        t = np.arange(n) * dtf
        out.append(np.interp(np.arange(NPULSE) * DT, t, x))
    return out


def ctle(rl, re, cs0, dcs, fp2):
    k, z, p1, p2 = [], [], [], []
    for code in range(64):
        rs, cs = code % 8, code // 8
        r = 230.0 + (413.0 - 230.0) * rs / 7
        c = cs0 + dcs * cs
        k.append(rl / (re + r / 2))
        fz = 1 / (2 * np.pi * r * c)
        z.append(fz)
        p1.append(fz * (1 + r / (2 * re)))
        p2.append(fp2)
    return k, z, p1, p2


def fmt(xs):
    return " ".join("%.6g" % x for x in xs)


def main():
    pv, pf = channel_pulses()
    c1 = ctle(100.0, 10.5, 15e-15, 40e-15, 30e9)
    c2 = ctle(90.0, 12.0, 20e-15, 45e-15, 28e9)
    lines = [
        "# HAND-WRITTEN TEST INPUT: a stand-in for the typical corner's parameter file, not a characterisation",
        "# run: python3 tests/cases/model/make_standin.py",
        "# corner: tt (stand-in)",
        "# commit: none (plausible round figures, see make_standin.py)",
        "corner = tt",
        "ui_s = 1e-10",
        "tx_amp_v = 0.4",
        "pulse_dt_s = %g" % DT,
        "pulse_victim_v = " + fmt(pv),
        "pulse_fext_v = " + fmt(pf),
    ]
    for name, c in (("ctle1", c1), ("ctle2", c2)):
        lines += ["%s_k = %s" % (name, fmt(c[0])), "%s_z_hz = %s" % (name, fmt(c[1])),
                  "%s_p1_hz = %s" % (name, fmt(c[2])), "%s_p2_hz = %s" % (name, fmt(c[3])),
                  "%s_fit_err_db = %s" % (name, fmt([0.3] * 64))]
    lines += [
        "buf_k = 0.95", "buf_p_hz = 25e9", "sum_k = 1.2", "sum_p_hz = 15e9",
        "os_v = " + fmt([(c - 64) * 0.5e-3 for c in range(128)]),
        "tap_v = " + fmt([(c - 32) * 1.5e-3 for c in range(64)]),
        "trim_v = " + fmt([(c - 32) * 0.5e-3 for c in range(64)]),
        "# trimo_v, trimx_v: the odd and error slicers' own trim lists, the same steps as the even slicer's",
        "trimo_v = " + fmt([(c - 32) * 0.5e-3 for c in range(64)]),
        "trimx_v = " + fmt([(c - 32) * 0.5e-3 for c in range(64)]),
        "lvl_v = " + fmt([(c - 32) * 4e-3 for c in range(64)]),
        "slicer_sens_v = 2e-3", "slicer_ckq_s = 17e-12", "slicer_tau_s = 3e-12", "dfe_loop_s = 60e-12",
        "noise_in_v_rms = 1.0e-3",
        "# slicer_noise_v_rms: none, stated (the stand-in's noise is all at the summer input)",
        "slicer_noise_v_rms = 0",
        "# jitter: assumed, 0.5 ps rms for a clean 5 GHz bench clock (the bench clocks are noiseless)",
        "jitter_rms_s = 0.5e-12",
        "off_buf_v = 0", "off_even_v = 0", "off_odd_v = 0", "off_err_v = 0",
        "# e_pos: 10, as the deserialiser's structure gives it (bit 2 of the following 8-bit group)",
        "e_pos = 10", "agg_bit_phase = 0", "agg_edge_offset_s = 0",
    ]
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "standin_tt.params")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    i = int(np.argmax(pv))
    print("wrote %s: victim peak %.4f at %.0f ps, fext %+.4f / %+.4f" % (path, pv[i], i * DT * 1e12, pf.max(), pf.min()))


if __name__ == "__main__":
    main()
