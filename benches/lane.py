#!/usr/bin/env python3
"""The lane bench: PRBS7 through the bench transmitter, the channel and the slice, bits compared.

Run by signoff as the command of bench `lane` (benches/lane.sh), once a corner. It writes the
corner's lane deck from $SIGNOFF_HEADER (models, .temp, vdd, vddl), $SIGNOFF_NETLIST (the leaf
blocks as transistors) and the parents (parents/*.sp), runs ngspice with one thread in
$SIGNOFF_DIR, reads q[31:0] at the word clock, finds the latency once, counts every bit after it
against the PRBS7 sent, measures the eyes at both summers at their slicers' sampling instants and
the energy per bit from both supplies, and prints the figures as `name = value`.

The bench, in the deck:
- victim: PRBS7 (x^7 + x^6 + 1, seed 0x7f), aggressor on the next pair: PRBS9 (x^9 + x^5 + 1,
  seed 0x1ff), both from bit 0 at the same instant (bit-aligned, edges together), 800 mVppd into
  100 ohm differential, 30 ps 10-90 % edges, 50 ohm a leg, 200 fF of pad on each leg, AC-coupled
  by 10 nF a leg, the EMFs riding on a common mode equal to the pads' (0.86 vcc, ramped with the
  supplies), each leg's EMF a behavioural source on a pwl of time (no breakpoints at its corners); both
  start from an idle 0 V differential for IDLE_BITS bits;
- channel: the project's coupled stripline (channel/stripline.sp); the aggressor's far end is
  terminated in 50 ohm a leg with 200 fF of pad;
- clocks: ck5i and ck5q, 5 GHz sines from 25 ohm a leg (50 ohm differential) sources, each leg
  from vcc - 0.3 V to vcc (the level ramps with vcc), the clock buffers square them (a pulse
  source's corners are breakpoints at which ngspice restarts its step small: 40 a ns from the two
  clocks, 28 % of the time points; docs/failures.md); the slicers' sampling
  instants are read at their clock buffer's outputs (rx_slice's k5i_p/k5i_n); ck5q lags ck5i by 50 ps (90 degrees); the phase of
  ck5i against the data puts the even slicers' instants at the model's sampling phase, through the clock path's
  delay measured at the corner first (write_ck_deck: the same source into the clock buffer and the three slicers'
  clock inputs, a 2.4 ns transient from the DC operating point);
- step limit: from the slicers' regeneration time constant that the model bench's characterisation measured at the
  corner (slicer_tau_s of its parameter file; lanebench.step_limit_s);
- codes: every code pin through 1 kohm to vddl (1) or vss (0): the codes that the logic found on the
  model of this corner (the model bench, run first), or FIXED_CODES with --fixed-codes (development);
- development settings (--dev-dir, --bits, --segments, --phase-ps, --tap, --fixed-codes, --model-dir,
  --extra-include and LANE_BITS, LANE_SEGMENTS, LANE_PHASE_PS, LANE_TAP in the environment) are refused when
  SIGNOFF_DIR is set: a signed run is the committed bench, whatever the environment holds;
- rst_n: low, then rises to vddl at RST_RELEASE through 1 kohm;
- iref: 100 uA into iref from vcc, ramped with the supplies (counted in the energy);
- loads: 10 fF on each of q[31:0], e[3:0] and ckw (the logic's inputs).
"""

import argparse
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from ilink import amicmp, charac, figlines, lanebench, lanefig, lanemeas, wave  # noqa: E402

UI = 100e-12
T_CK = 2 * UI                    # 5 GHz
IDLE_BITS = 80                   # idle 0 V before bit 0 (the supplies and the bias settle meanwhile)
# The reset release: the bias block's vb is at 0.94 V (90 %) at 10 ns at tt (its 100 uA reference charges
# the iref node); released at 6 ns the dividers still started with vb (first word clock edge at 14.3 ns
# against 15.1 ns) and the eye window (from RST_RELEASE + 3 ns) would open in the bias's start-up.
# A bench reference of 1 mA from 0.2 to 1.0 ns (vb at 90 % by about 2.5 ns) with the release at 4.5 ns and
# the window from 8 ns was tried: at ff_cold both segments' time step collapsed (at 4 ps, and one of them
# with Gear's method at 2.5 ps), and at ss_cold the summers were not settled by 8 ns (the eye 216 mV
# against 303 mV from 14 ns on): docs/failures.md, "The lane's shorter start withdrawn".
IREF_START = "pwl(0 0 %.4e 100u)"
RST_RELEASE = 10.0e-9
# the eye and energy window opens EYE_AFTER_DATA after the first bit (and 3 ns after the reset release at
# least): the channel's and the AC coupling's start behind it
EYE_AFTER_DATA = 5.0e-9
# ... and not before T_OPEN from power-up: the tap DAC's output current approaches its code's value slowly from
# power-up (its filter's mirrors charge from the code's own current once the bias is up). The tap_dac start bench
# (benches/blocks/tap_dac_start.sp; signoff sim benches/blocks.toml blk_tap_dac_start --corner
# tt,ss_hot,ss_cold,ff_cold, schematic) read it, from power-up as the lane starts: at 20 ns 17 to 43 % short of its
# final value at code 14 (tt, ss_hot, ss_cold, ff_cold), at 30 ns 1.0 to 5.1 % (0.5 to 2.3 mV of h1 at tap_v[14]
# of about 45 mV), at code 4 2.3 to 7.7 % at 30 ns (0.3 to 1.1 mV). With the window from 13 ns (before) the lane
# at ff_cold, trained to tap 14, took its eyes' worst instants from that short tap (docs/failures.md, "AMI agreement
# at ff_cold after the 7-bit trims").
T_OPEN = 30.0e-9
T_RAMP = 1.0e-9                  # supply ramp from 0
# The step limit of the transient: lanebench.step_limit_s of the slicers' regeneration time constant
# (slicer_tau_s of the model bench's parameter file, measured at the corner): tau / 2 within 3 to 5 ps. Larger
# limits (4.5 to 8 ps at tt) stop with "timestep too small" a step or two after the slicers' clock crossing. Its
# source (docs/failures.md, "The lane's NaN at larger step limits: its source found"): at the step across a slicer's
# regeneration Newton oscillates on the hold and slave pairs' internal collector nodes (VBIC's epi-resistance node,
# not limited), their self-heating nodes go to absurd temperatures and VBIC's qb square root then gives the NaN
# that every retried smaller step carries. The bound is the slicers' regeneration time constant (about 2 ps at tt
# and ss_cold, 1.2 ps at ff_cold: 3 ps there; 4 ps ran one tt segment, its eyes 0.9 to 1.0 mV off 3 ps's, and
# stopped at ff_cold with the bias's kick, "The lane's shorter start withdrawn"); ss_hot's slicers regenerate about
# twice as slowly (4.6 ps; the 12 ps once read there took in a decision that was never timed: docs/failures.md, "The
# characterisation's clock-to-q: 0 ps for a decision that never crossed"), so the rule gives 3 ps there too, where
# 5 ps had held both of its segments with the eyes of 3 ps within a fraction of a mV ("The lane's step limit by
# corner"). A segment whose step collapses still runs again with
# TMAX_RETRY and Gear's method. A development run on the fixed codes (no characterisation) runs at the rule's
# floor, lanebench.STEP_MIN_S.
TMAX_RETRY = "2.5p"              # the retry's: another step sequence as well as another method
WORD_TRIES = 12                  # the first words counted tried in turn (analyse_segment)
SETTLE_WORDS = 1                 # words after reset release not counted: the first holds 3 to 7 wrong
#                                  bits; the second was right at all four corners (docs/failures.md)
PARENTS = ["cml_div2", "cml_demux2", "dfe", "clkgen", "deser", "rx_slice"]
PRBS7_SEED = 0x7F
PRBS9_SEED = 0x1FF

# Fixed codes for development runs (--fixed-codes); the bench itself takes the logic's. LSB first in the pins.
# ctle: the mid-boost code of both stages; DACs at mid-scale; the tap code from the recorded sweep
# in docs/sweeps.md; the level DAC at mid-scale (its slicer's decisions are printed, not used).
FIXED_CODES = {
    "c1rs": (3, 5), "c1cs": (3, 4), "c2rs": (3, 5), "c2cs": (3, 4),
    "os": (7, 64), "tap": (6, 8),
    "trime": (7, 64), "trimo": (7, 64), "trimx": (7, 64), "lvl": (6, 32),
}
CODE_ORDER = ["c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]
# The lane's codes: from the model bench (characterise the corner, train the logic on the model, the
# statistical eye's worst aggressor alignment), then the AMI comparison on each segment's pad waveform.
# --fixed-codes (development only) runs FIXED_CODES and prints no AMI comparison.
CODES_FROM_MODEL = True
# The slicers' clock: the lane puts the even slicers' instants at the model's sampling phase (the model bench's
# sample_phase_ps: the centre of its statistical eye's opening common to both paths at the codes found, ps after a bit's
# start at the transmitter, modulo UI) by the delay of the ck5i source (lanebench.clock_delay_ps): the
# source's EMF crosses (rising) CK_SRC_PS after its delay, and the slicers' clock k5i crosses the clock path's delay
# after that, so the instants sit at delay + CK_SRC_PS + the path's delay. The path's delay is measured at the corner
# before the segments start (run_ck_path: the clock path deck, write_ck_deck), from the source's EMF (its 25 ohm legs
# into the clock buffer, and the buffer with its load). Each segment still measures the path's delay from the pins and
# where its even instants fell (ck_path_ps, lane_phase_ps, lane_phase_error_ps).
# CK_PHASE_PS is the source's delay of a development run on the fixed codes (docs/sweeps.md).
CK_PHASE_PS = 20.0
CK_SRC_PS = 10.0
# The clock path deck: its transient (from the DC operating point at the corner) and the edges it measures after
# CK_T_AFTER (the delays of its 7 edges spread by 0.003 ps at most at tt, ss_cold, ss_hot, ff_cold and two corners
# outside those, tt and ff at 125 C: the operating point starts the bias and the self-heating settled); 2 to 5 CPU s
# a corner (run_ck_path on signoff's header and netlist of each corner, schematic, one core, at 0983268). At the
# lane's 3 ps step a copy of the deck read the path 0.07 ps longer at tt than at its 1 ps (tt, schematic, 776a86c).
CK_T_STOP = 2.4e-9
CK_T_AFTER = 1.0e-9
CK_TMAX = "1p"


# The lane runs as SEGMENTS ngspice runs at once (one thread each), each sending SEG_BITS bits; segment k
# starts the PRBS7 k * SEG_VIC_OFFSET bits and the PRBS9 k * SEG_AGG_OFFSET bits later, so that more segments
# would put different bits at each word position. Errors and bits add up; the eyes are the worst segment's.
# One segment: every segment pays the 30 ns start before its window (T_OPEN), so one window of 59 ns costs 90 ns
# of transient where two of 33 ns cost 128 (the clean-clone run at 0f9b196: two segments of 64 ns, 16,073 CPU s
# at the four corners). SEG_BITS: the eye window opens at T_OPEN (30 ns) and closes 1 ns before t_stop =
# (IDLE_BITS + SEG_BITS) * UI = 90 ns; the words counted are those whose error decisions fall in the error
# check's window (analyse_segment), 17 or 18 in 59 ns, 544 to 576 bits compared at each corner (the row needs 500).
# Its 17 or 18 words start at as many positions of the PRBS7 (32 bits apart, modulo 127), as the two segments' 9
# each did.
SEGMENTS = 1
SEG_BITS = 820
SEG_VIC_OFFSET = 61
SEG_AGG_OFFSET = 200


# The analog vectors written to analog.txt, in order, and the names the analysis reads them by: the even
# summer (se, the error slicer's too), the odd summer (so), the slicers' clock at its buffer's outputs (ck), the
# supplies' currents, the pads and the clock at the slice's ck5i pins (ckpin).
ANALOG_VECTORS = [("se_p", "v(xdut.xdfe.se_p)"), ("se_n", "v(xdut.xdfe.se_n)"), ("so_p", "v(xdut.xdfe.so_p)"),
                  ("so_n", "v(xdut.xdfe.so_n)"), ("ck_p", "v(xdut.k5i_p)"), ("ck_n", "v(xdut.k5i_n)"),
                  ("ivcc", "i(vcc)"), ("ivddl", "i(vddl)"), ("pad_p", "v(pad_p)"), ("pad_n", "v(pad_n)"),
                  ("ckpin_p", "v(ck5i_p)"), ("ckpin_n", "v(ck5i_n)")]


def clock_source_lines(name, td):
    """The bench clock source of one 5 GHz clock (ck5i or ck5q), as both decks write it: each leg a sine from ckdc
    (the clock's level) down by 0.3 V through 25 ohm, the p leg's rising crossing over the n leg's at td (s, within
    one period)."""
    return [
        "v%s_p %s_pe ckdc sin(-0.15 0.15 5e9 %.4e)" % (name, name, td),
        "v%s_n %s_ne ckdc sin(-0.15 -0.15 5e9 %.4e)" % (name, name, td),
        "r%s_p %s_pe %s_p 25" % (name, name, name),
        "r%s_n %s_ne %s_n 25" % (name, name, name),
    ]


def code_pins(codes):
    """The code pins, LSB first (py/ilink/lanebench.py)."""
    return lanebench.code_pins(codes, CODE_ORDER)


def write_deck(path, header, netlist, nbits, plan, extra_includes=(), vic_offset=0, agg_offset=0, robust=False,
               tmax=None):
    """Write the lane deck; returns (t_stop, t_data0, victim bits). plan: {"codes" (bus: (width, code)),
    "agg_delay_s" (0 .. UI: the aggressor's edges that much after the victim's, the model's worst alignment),
    "ck_delay_ps" (the ck5i source's delay, lanebench.clock_delay_ps)}. tmax: the step limit as the deck writes
    it (lanebench.step_text of lanebench.step_limit_s; required); the retry (robust) runs at TMAX_RETRY whatever it
    is."""
    if not tmax:
        raise ValueError("write_deck: no step limit given")
    t_data0 = IDLE_BITS * UI
    # rounded as the deck writes it (%.4e): a t_stop a rounding error past the last time point put the
    # energy's window outside the data
    t_stop = float("%.4e" % (t_data0 + nbits * UI))
    waves, victim = lanebench.tx_waves(nbits, vic_offset, agg_offset, plan["agg_delay_s"], t_data0, UI,
                                       PRBS7_SEED, PRBS9_SEED)
    d = os.path.dirname(path)
    for name, (t, ep, en) in waves.items():
        lanebench.write_emf_pwl(os.path.join(d, "tx_%s_p.pwl" % name), t, ep)
        lanebench.write_emf_pwl(os.path.join(d, "tx_%s_n.pwl" % name), t, en)
    pins = code_pins(plan["codes"])
    q = " ".join("q%d" % i for i in range(32))
    e = " ".join("e%d" % i for i in range(4))
    codes_txt = " ".join(p for p, _ in pins)
    tck = plan["ck_delay_ps"] * 1e-12
    lines = [
        "* ilinkctlerx lane: PRBS7 through the bench transmitter, the channel and the slice",
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    lines += [".include %s" % f for f in extra_includes]
    lines += [".include %s/parents/%s.sp" % (ROOT, p) for p in PARENTS]
    lines += [
        ".include %s/channel/stripline.sp" % ROOT,
        "* KLU: in the one copy compared (tt, segment 1, Gear, to 15.4 ns) the same time points as ngspice's",
        "* default solver and a quarter less CPU; no .noise and no DC operating point here, where KLU fails",
        ".options klu",
        "* supplies and the reference ramp up from 0 over T_RAMP (the run starts from all nodes at 0 V:",
        "* no DC operating point is solved, see docs/failures.md)",
        "vcc vcc 0 pwl(0 0 %.4e {vdd})" % T_RAMP,
        "vddl vddl 0 pwl(0 0 %.4e {vddl})" % T_RAMP,
        "iref vcc iref %s" % (IREF_START % T_RAMP),
        "* bench transmitters (victim PRBS7, aggressor PRBS9): EMF, 50 ohm, 200 fF pad, AC coupling.",
        "* Each leg's EMF is a behavioural source on a pwl of time: the same linear 30 ps edges as an",
        "* independent PWL source, without its breakpoints (each corner of one restarts the step small).",
        "* The EMFs ride on txcm, which ramps with vcc to the pads' common mode (0.86 vcc), so the",
        "* coupling capacitors start and stay near 0 V (a 10 nF capacitor charged through 100 ohm",
        "* would take microseconds).",
        "vtxcm txcm 0 pwl(0 0 %.4e {0.86*vdd})" % T_RAMP,
    ]
    for name in ("vic", "agg"):
        for leg in ("p", "n"):
            lines += [
                "btx_%s_%s tx_%s_%s_e txcm v = pwl(time," % (name, leg, name, leg),
                ".include tx_%s_%s.pwl" % (name, leg),
                "rtx_%s_%s tx_%s_%s_e tx_%s_%s 50" % ((name, leg) * 3),
                "ctx_%s_%s tx_%s_%s 0 200f" % ((name, leg) * 2),
                "cac_%s_%s tx_%s_%s ch_%s_%s 10n" % ((name, leg) * 3),
            ]
    lines += [
        "xch ch_vic_p ch_vic_n pad_p pad_n ch_agg_p ch_agg_n far_agg_p far_agg_n stripline",
        "rfa_p far_agg_p 0 50",
        "rfa_n far_agg_n 0 50",
        "cfa_p far_agg_p 0 200f",
        "cfa_n far_agg_n 0 200f",
        "* clocks: 5 GHz sines, 25 ohm a leg, ck5q 50 ps after ck5i; each leg swings from its",
        "* level down by 0.3 V, the level ckdc ramping with vcc (a clock at full level while vcc is still",
        "* at 0 V stopped the transient at its first time point on the clock buffers' input pairs)",
        "vckdc ckdc 0 pwl(0 0 %.4e {vdd})" % T_RAMP,
    ]
    for name, td in (("ck5i", tck), ("ck5q", tck + 50e-12)):
        # the p leg's rising crossing (ck_p above ck_n) at td + CK_SRC_PS, where the 20 ps edge of the
        # pulse source these replace crossed
        lines += clock_source_lines(name, (td + CK_SRC_PS * 1e-12) % T_CK)
    lines += ["* codes through 1 kohm"]
    for p, b in pins:
        lines.append("rc_%s %s %s 1k" % (p, p, "vddl" if b else "0"))
    lines += [
        "vrst rst_e 0 pwl(0 0 %.4e 0 %.4e {vddl})" % (RST_RELEASE, RST_RELEASE + 100e-12),
        "rrst rst_e rst_n 1k",
        "xdut pad_p pad_n ck5i_p ck5i_n ck5q_p ck5q_n %s %s ckw" % (q, e),
        "+ %s" % codes_txt,
        "+ rst_n iref vcc vddl 0 rx_slice",
    ]
    for n in ["q%d" % i for i in range(32)] + ["e%d" % i for i in range(4)] + ["ckw"]:
        lines.append("cl_%s %s 0 10f" % (n, n))
    dig = " ".join("v(q%d)" % i for i in range(32)) + " " + \
        " ".join("v(e%d)" % i for i in range(4)) + " v(ckw)"
    ana = " ".join(v for _, v in ANALOG_VECTORS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save %s %s" % (dig, ana),
        "option method=gear gmin=1e-10" if robust else "* trapezoidal integration, default gmin",
        "tran 10p %.4e 0 %s uic" % (t_stop, TMAX_RETRY if robust else tmax),
        "wrdata analog.txt %s" % ana,
        "linearize %s" % dig,
        "wrdata digital.txt %s" % dig,
        "quit",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return t_stop, t_data0, victim


def read_columns(path, names):
    w = wave.read_wrdata(path, names, single_scale=True, header=True)
    return (w["time"] if "time" in w else w["t"]), w


def write_spiceinit(d):
    """The run folder's .spiceinit: one thread, the kit's OSDI models from $PDK_ROOT."""
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for osdi in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s.osdi\n"
                    % (os.environ["PDK_ROOT"], osdi))


def run_segment(segdir, header, netlist, nbits, plan, extra, k, robust=False, tmax=None):
    """Write segment k's deck in segdir and start ngspice; returns (process, log file, deck facts).

    tmax: the step limit (write_deck's). robust: integrate with Gear's method, gmin = 1e-10 and
    the step limit TMAX_RETRY (the retry after a time step collapsed)."""
    os.makedirs(segdir, exist_ok=True)
    facts = write_deck(os.path.join(segdir, "lane.sp"), header, netlist, nbits, plan, extra,
                       vic_offset=k * SEG_VIC_OFFSET, agg_offset=k * SEG_AGG_OFFSET, robust=robust, tmax=tmax)
    write_spiceinit(segdir)
    for old in ("analog.txt", "digital.txt"):
        if os.path.exists(os.path.join(segdir, old)):
            os.remove(os.path.join(segdir, old))
    log = open(os.path.join(segdir, "lane.log"), "w")
    proc = subprocess.Popen(["ngspice", "-b", "lane.sp"], cwd=segdir, stdout=log, stderr=subprocess.STDOUT)
    return proc, log, facts


def check_log(segdir, rc, log="lane.log", out="digital.txt"):
    """Raise RuntimeError when the ngspice run in segdir failed: a non-zero exit, no output file out, or a line of
    its log that starts with "error" or holds "timestep too small" or "aborted"."""
    logtxt = open(os.path.join(segdir, log), errors="replace").read()
    if rc != 0 or not os.path.exists(os.path.join(segdir, out)):
        raise RuntimeError("ngspice failed in %s (exit %d):\n%s" % (segdir, rc, "\n".join(logtxt.splitlines()[-30:])))
    bad = [ln for ln in logtxt.splitlines()
           if ln.lower().startswith("error") or "timestep too small" in ln.lower() or "aborted" in ln.lower()]
    if bad:
        raise RuntimeError("ngspice reported errors in %s: %s" % (segdir, bad[:5]))


def analyse_segment(segdir, facts, vdd, vddl, plan, ami=None):
    """Bits, eyes, the error slicer's agreement, the sampling phase and the energy of one segment's run
    (py/ilink/lanemeas.py, py/ilink/lanebench.py)."""
    t_stop, t_data0, victim = facts
    names = ["q%d" % i for i in range(32)] + ["e%d" % i for i in range(4)] + ["ckw"]
    td, cols = read_columns(os.path.join(segdir, "digital.txt"), names)
    t_min, t_max = lanebench.segment_windows(t_data0, t_stop, RST_RELEASE, EYE_AFTER_DATA, t_open=T_OPEN)
    t, a = read_columns(os.path.join(segdir, "analog.txt"), [k for k, _ in ANALOG_VECTORS])
    # the words counted: from the (SETTLE_WORDS + 1)-th after the reset release, and from the first whose error
    # decisions fall in the error check's window (t_min - E_LEAD on): the check aligns the e bits on the even
    # instants inside its window, so a first word decided before it would be aligned on the wrong instants
    # (with the window from T_OPEN, the sixth to ninth word after the release: up to WORD_TRIES words are tried)
    for settle in range(SETTLE_WORDS, SETTLE_WORDS + WORD_TRIES):
        tw, qbits, ebits = lanemeas.sample_words(td, cols, vddl, RST_RELEASE, settle)
        cmp = lanemeas.compare_stream(lanemeas.word_stream(qbits), victim, tw[0], t_data0, UI)
        r = lanebench.analyse_analog(t, a, victim, ebits, plan["e_threshold"], t_data0, t_min, t_max, UI, T_CK,
                                     e_struct=(cmp["first_sent"], plan["e_pos"]))
        if not lanebench.e_before_window(cmp["first_sent"], plan["e_pos"], r["lag_even"], t_data0, UI,
                                         t_min - lanebench.E_LEAD):
            break
    else:
        raise ValueError("the first %d words after the reset release are all decided before the error check's "
                         "window (%.4e s)" % (SETTLE_WORDS + WORD_TRIES, t_min - lanebench.E_LEAD))
    e_even, e_odd, t_even, ec = r["even"], r["odd"], r["t_even"], r["echeck"]
    ph = lanebench.sampling_phase(t, a["ckpin_p"], a["ckpin_n"], t_even, t_data0, UI, plan["sample_phase_ps"],
                                  t_min, t_max)
    # where the error check aligned the e bits, against the deserialiser's structure (e_k at bit 8k + e_pos)
    e_align = lanebench.e_alignment_ui(t_even, ec["j0"], cmp["first_sent"], r["lag_even"], plan["e_pos"], t_data0,
                                       UI)
    # the AMI model on this segment's own pad waveform (py/ilink/amicmp.py): its summers' eyes over the
    # same bits; a failure there leaves the lane's other figures standing and the AMI figure unprinted
    ami_fig = {"ami_eye_height_even": float("nan"), "ami_eye_height_odd": float("nan"),
               "ami_eye_error_pct": float("nan"), "ami_offset_even_ps": float("nan"), "ami_note": "not run"}
    if ami is not None:
        try:
            r_ami = amicmp.ami_summer_eyes(ami[0], ami[1], {k: v for k, (_, v) in plan["codes"].items()}, t,
                                           a["pad_p"] - a["pad_n"], victim, t_data0, UI, t_min, t_max, t_even,
                                           corner=os.environ.get("SIGNOFF_CORNER"))
            ami_fig = lanebench.ami_figures(r_ami, (e_even.height, e_odd.height))
        except (RuntimeError, ValueError) as exc:
            ami_fig["ami_note"] = "failed: %s" % exc
    epb, ivcc_ma, ivddl_ma = lanemeas.lane_energy(t, a["ivcc"], vdd, a["ivddl"], vddl, t_min, t_stop, UI)
    np.savez(os.path.join(segdir, "eyes.npz"), t=t, se=r["se"], so=r["so"],
             t_even=t_even, t_odd=r["t_odd"], off_e=e_even.offsets, h_e=e_even.heights,
             off_o=e_odd.offsets, h_o=e_odd.heights, t_min=t_min, t_max=t_max)
    return {"errors": cmp["errors"], "bits": cmp["bits"], "latency_bits": cmp["latency_bits"],
            "eye_height_even": e_even.height, "eye_height_odd": e_odd.height,
            "eye_width_even": e_even.width_ui, "eye_width_odd": e_odd.width_ui,
            "energy": epb, "ivcc_ma": ivcc_ma, "ivddl_ma": ivddl_ma, "lags": (r["lag_even"], r["lag_odd"]),
            **({"e_unjudged": ec["unjudged"]} if "unjudged" in ec else
               {"e_agree": ec["e_agree"], "e_errors": ec["e_errors"], "e_checked": ec["e_checked"],
                "e_skipped": ec["e_skipped"]}),
            "e_align_ui": e_align, "ck_path_ps": ph["ck_path_ps"], "phase_ps": ph["phase_ps"],
            "phase_error_ps": ph["phase_error_ps"], **ami_fig}


# The model bench as the lane runs it (a test may set another command: a failed model bench must end the lane)
MODEL_CMD = [sys.executable, os.path.join(ROOT, "benches", "model.py")]


def run_model_bench(mdir, reuse=False):
    """benches/model.py (MODEL_CMD) with SIGNOFF_DIR = mdir: returns (its figures, the parameter file, the lane's
    plan: the codes, the aggressor's delay, the sampling phase, the error slicer's threshold and position and the
    slicers' regeneration time constant slicer_tau_s) or None when it failed (its exit code, its output or its
    parameter file: the reason on stderr).
    reuse (development only, --model-dir): read the output (command.log or model.out) and params.txt of a
    model bench that already ran in mdir instead of running it."""
    if reuse:
        outs = [f for f in ("model.out", "command.log") if os.path.isfile(os.path.join(mdir, f))]
        if not outs:
            print("lane: %s holds no model bench output (model.out, command.log)" % mdir, file=sys.stderr)
            return None
        text = open(os.path.join(mdir, outs[0]), errors="replace").read()
    else:
        os.makedirs(mdir, exist_ok=True)
        env = dict(os.environ, SIGNOFF_DIR=mdir)
        with open(os.path.join(mdir, "model.out"), "w") as out:
            p = subprocess.run(list(MODEL_CMD), cwd=ROOT, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            out.write(p.stdout)
        if p.returncode != 0:
            print("lane: the model bench failed (exit %d):\n%s"
                  % (p.returncode, "\n".join(p.stdout.splitlines()[-20:])), file=sys.stderr)
            return None
        text = p.stdout
    try:
        fig = figlines.parse(text)
        plan = lanebench.model_plan(fig, CODE_ORDER, {b: FIXED_CODES[b][0] for b in CODE_ORDER}, UI)
    except ValueError as exc:
        print("lane: the model bench's output: %s" % exc, file=sys.stderr)
        return None
    params = os.path.join(mdir, "params.txt")
    if not os.path.isfile(params):
        print("lane: the model bench wrote no parameter file", file=sys.stderr)
        return None
    try:
        pf = charac.read_params(params)
        plan["e_threshold"] = lanebench.error_threshold(pf, plan["codes"])
        plan["e_pos"] = int(pf["e_pos"])
        plan["slicer_tau_s"] = lanebench.slicer_tau(pf)
    except (ValueError, KeyError) as exc:
        print("lane: the model bench's parameter file: %s" % exc, file=sys.stderr)
        return None
    return fig, params, plan


def clock_plan(plan, ck_path_src_ps, phase_ps=None):
    """The ck5i source's delay (plan["ck_delay_ps"]) and the phase the even slicers are to sample at
    (plan["sample_phase_ps"]): the model's phase through the clock's offset CK_SRC_PS + ck_path_src_ps (the clock
    path's delay from the source's EMF to k5i, measured at the corner: run_ck_path), or in a development run the
    source's delay phase_ps as given (CK_PHASE_PS on the fixed codes) and the phase that follows from it."""
    if not (isinstance(ck_path_src_ps, (int, float)) and np.isfinite(ck_path_src_ps) and ck_path_src_ps > 0):
        raise ValueError("lane: the clock path's delay %r is not a measured delay" % (ck_path_src_ps,))
    offset = CK_SRC_PS + ck_path_src_ps
    if phase_ps is None and np.isfinite(plan["sample_phase_ps"]):
        plan["ck_delay_ps"] = lanebench.clock_delay_ps(plan["sample_phase_ps"], offset, UI)
    else:
        plan["ck_delay_ps"] = CK_PHASE_PS if phase_ps is None else phase_ps
        plan["sample_phase_ps"] = (plan["ck_delay_ps"] + offset) % (UI * 1e12)
    return plan


def step_plan(plan):
    """The segments' step limit as the deck writes it: lanebench.step_limit_s of plan["slicer_tau_s"] (the model
    bench's characterisation at the corner); a plan without one (a development run on the fixed codes) takes the
    rule's floor, lanebench.STEP_MIN_S. Returns (step text, the reason in words)."""
    tau = plan.get("slicer_tau_s")
    if tau is None:
        return lanebench.step_text(lanebench.STEP_MIN_S), "the rule's floor (no characterisation: fixed codes)"
    step = lanebench.step_limit_s(tau)
    return lanebench.step_text(step), "slicer_tau_s %.3f ps" % (tau * 1e12)


def write_ck_deck(path, header, netlist, extra_includes=()):
    """The clock path deck: the lane's ck5i source (clock_source_lines, its rising EMF crossing at CK_SRC_PS) into
    rx_slice's ck5i clock buffer, loaded as in the slice: rx_slice's 15 fF of wire a leg on k5i and the three slicers
    of parents/dfe.sp on it (the even and error slicers on k5i_p/k5i_n, the odd one with them swapped; the error
    slicer with its own instance parameters). The supplies at their levels and the bias block on its 100 uA
    reference, as in the lane; the transient starts from the DC operating point at the corner, so the bias and the
    devices' self-heating start settled (the lane measures its own path only once its bias has settled).
    The slicers' data inputs sit at the summers' output common mode (vdd - 0.2 V) with a decision of +0.1 V,
    through the summers' 200 ohm load resistance; their outputs carry the wire loads of dfe and rx_slice (33 fF a
    leg) and not their next stages, their trim ports (it_p, it_n) no DAC: neither reaches the clock pins but through
    the slicers' clock followers (at tt the opposite decision and 60 fF on the outputs moved the delay by under
    0.01 ps: copies of this deck, tt, schematic, 776a86c). Returns the names of the columns of ck.txt: source EMF, pins and k5i, p and n each."""
    lines = [
        "* ilinkctlerx lane: the clock path at the corner (the ck5i source to the slicers' clock k5i)",
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    lines += [".include %s" % f for f in extra_includes]
    lines += [
        "* supplies at their levels, the bias block from its 100 uA reference (the lane's bench)",
        "vcc vcc 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "iref vcc iref 100u",
        "xbias iref vb vcm vcc vddl 0 bias",
        "* the lane's ck5i source: a 5 GHz sine a leg from ckdc (vcc) down by 0.3 V through 25 ohm",
        "vckdc ckdc 0 {vdd}",
    ]
    lines += clock_source_lines("ck5i", CK_SRC_PS * 1e-12)
    lines += [
        "* rx_slice's ck5i clock buffer and its wire load (rx_slice.sp: cw_k5i_p, cw_k5i_n)",
        "xbck5i ck5i_p ck5i_n k5i_p k5i_n vb vcc 0 clkbuf",
        "cw_k5i_p k5i_p 0 15f",
        "cw_k5i_n k5i_n 0 15f",
        "* the three slicers of parents/dfe.sp on k5i (xsle, xslo with the clock swapped, xslx), their inputs",
        "* at the summers' output common mode with a +0.1 V decision through the summers' 200 ohm loads",
        "vdp d_pe 0 {vdd-0.15}",
        "vdn d_ne 0 {vdd-0.25}",
        "rse_p d_pe se_p 200",
        "rse_n d_ne se_n 200",
        "rso_p d_pe so_p 200",
        "rso_n d_ne so_n 200",
        "xsle se_p se_n k5i_p k5i_n de_p de_n ite_p ite_n vb vcc 0 slicer",
        "xslo so_p so_n k5i_n k5i_p do_p do_n ito_p ito_n vb vcc 0 slicer",
        "xslx se_p se_n k5i_p k5i_n dx_p dx_n itx_p itx_n vb vcc 0 slicer rdg=300 rlp=120 rep=108 ntp=2 wlp=8",
        "* the slicers' output wires (dfe's 18 fF and rx_slice's 15 fF a leg)",
    ]
    for n in ("de_p", "de_n", "do_p", "do_n", "dx_p", "dx_n"):
        lines.append("cw_%s %s 0 33f" % (n, n))
    vecs = ["v(ck5i_pe)", "v(ck5i_ne)", "v(ck5i_p)", "v(ck5i_n)", "v(k5i_p)", "v(k5i_n)"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save %s" % " ".join(vecs),
        "tran 0.2p %.4e 0 %s" % (CK_T_STOP, CK_TMAX),
        "wrdata ck.txt %s" % " ".join(vecs),
        "quit",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return ["src_p", "src_n", "pin_p", "pin_n", "k5i_p", "k5i_n"]


def run_ck_path(ckdir, header, netlist, extra=()):
    """Write and run the clock path deck in ckdir (one ngspice, one thread) and measure it
    (lanebench.clock_path_delays). Returns its dict (src_ps, pins_ps, ...); raises RuntimeError when ngspice failed
    and ValueError when its output can't be measured."""
    os.makedirs(ckdir, exist_ok=True)
    names = write_ck_deck(os.path.join(ckdir, "ck.sp"), header, netlist, extra)
    write_spiceinit(ckdir)
    if os.path.exists(os.path.join(ckdir, "ck.txt")):
        os.remove(os.path.join(ckdir, "ck.txt"))
    with open(os.path.join(ckdir, "ck.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "ck.sp"], cwd=ckdir, stdout=log, stderr=subprocess.STDOUT).returncode
    check_log(ckdir, rc, log="ck.log", out="ck.txt")
    t, w = read_columns(os.path.join(ckdir, "ck.txt"), names)
    return lanebench.clock_path_delays(t, w["src_p"] - w["src_n"], w["pin_p"] - w["pin_n"], w["k5i_p"] - w["k5i_n"],
                                       CK_T_AFTER, T_CK)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    dev = "development only (refused when SIGNOFF_DIR is set, a signed run; needs --dev-dir): "
    ap.add_argument("--dev-dir", default=None,
                    help=dev + "the run folder of a development run (SIGNOFF_DIR unset; SIGNOFF_HEADER, "
                         "SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDL and SIGNOFF_CORNER set by hand)")
    ap.add_argument("--bits", type=int, default=None, help=dev + "bits simulated in each segment (LANE_BITS)")
    ap.add_argument("--segments", type=int, default=None, help=dev + "segments (LANE_SEGMENTS)")
    ap.add_argument("--phase-ps", type=float, default=None,
                    help=dev + "the ck5i source's delay in ps instead of the model's sampling phase (LANE_PHASE_PS)")
    ap.add_argument("--tap", type=int, default=None, help=dev + "tap code (LANE_TAP)")
    ap.add_argument("--fixed-codes", action="store_true",
                    help=dev + "the fixed codes of FIXED_CODES instead of the model bench's")
    ap.add_argument("--model-dir", default=None,
                    help=dev + "the run folder of a model bench that already ran at this corner "
                         "(its codes, alignment, sampling phase and parameter file), instead of running it here")
    ap.add_argument("--extra-include", action="append", default=[],
                    help=dev + "a file included after the netlist")
    args = ap.parse_args()

    refused = lanebench.signed_run_refusals(os.environ, vars(args))
    if refused:
        print("lane: SIGNOFF_DIR is set (a signed run), so the development settings %s are refused: the "
              "environment and the command line can't change a signed run" % ", ".join(refused), file=sys.stderr)
        return 2
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR") or args.dev_dir
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "nan"))
    for k, v in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR (or --dev-dir)", rundir)):
        if not v or not os.path.exists(v):
            print("lane: %s is missing or names no file (%r)" % (k, v), file=sys.stderr)
            return 2
    if not os.environ.get("PDK_ROOT") or not os.path.isdir(os.environ["PDK_ROOT"]):
        print("lane: PDK_ROOT is not set or names no folder (the kit's OSDI models are read from it)",
              file=sys.stderr)
        return 2
    if not (vdd > 0 and vddl > 0):
        print("lane: SIGNOFF_VDD / SIGNOFF_VDDL not set", file=sys.stderr)
        return 2
    try:
        # a development run's settings: the option, else the environment's LANE_* (never in a signed run)
        nbits = lanebench.dev_setting(args.bits, "LANE_BITS", SEG_BITS, int)
        nseg = lanebench.dev_setting(args.segments, "LANE_SEGMENTS", SEGMENTS, int)
        phase_ps = lanebench.dev_setting(args.phase_ps, "LANE_PHASE_PS", None, float)
        tap = lanebench.dev_setting(args.tap, "LANE_TAP", None, int)
    except ValueError as exc:
        print("lane: %s" % exc, file=sys.stderr)
        return 2
    if nseg < 1:
        print("lane: --segments must be at least 1", file=sys.stderr)
        return 2
    t0 = time.time()
    # the clock path's delay at this corner (a short run of the clock path, a few CPU seconds: run_ck_path), first,
    # so that a failure there ends the lane before its model bench
    try:
        ck = run_ck_path(os.path.join(rundir, "ckpath"), header, netlist, args.extra_include)
    except (RuntimeError, ValueError) as exc:
        print("lane: the clock path's run: %s" % exc, file=sys.stderr)
        return 1
    plan = {"codes": dict(FIXED_CODES), "agg_delay_s": 0.0, "e_threshold": 0.0, "e_pos": charac.e_pos()[0],
            "sample_phase_ps": float("nan"), "ck_delay_ps": float("nan")}
    ami = None
    if CODES_FROM_MODEL and not args.fixed_codes:
        # the model bench in a folder of this run: characterise the corner, build, train, statistical eye
        model = (run_model_bench(args.model_dir, reuse=True) if args.model_dir
                 else run_model_bench(os.path.join(rundir, "model")))
        if model is None:
            return 1
        mfig, params, mplan = model
        plan.update(mplan)
        ami_b = os.path.join(rundir, "ami_build")
        p = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "ami"), "B=%s" % ami_b], capture_output=True,
                           text=True)
        if p.returncode != 0:
            print("lane: make -C ami failed:\n%s%s" % (p.stdout[-2000:], p.stderr[-2000:]), file=sys.stderr)
            return 1
        ami = (os.path.join(ami_b, "ilinkctlerx_rx.so"), params)
        for k in ("train_us", "margin_1e12_ui", "agg_edge_offset_ps", "sample_phase_ps"):
            print("model_%s = %s" % (k, mfig[k]))
    # the slicers' sampling instants at the model's sampling phase (the centre of its statistical eye's opening
    # common to both paths at these codes) through the clock path's delay measured above, as a recovered clock would
    # put them, and the step limit from the slicers' regeneration (the model bench's characterisation)
    try:
        clock_plan(plan, ck["src_ps"], phase_ps)
        tmax, tmax_why = step_plan(plan)
    except ValueError as exc:
        print(str(exc), file=sys.stderr)
        return 1
    print("ckpath_src_ps = %.2f" % ck["src_ps"])
    print("ckpath_pins_ps = %.2f" % ck["pins_ps"])
    if "slicer_tau_s" in plan:
        print("slicer_tau_ps = %.3f" % (plan["slicer_tau_s"] * 1e12))
    print("step_limit_ps = %s" % tmax.rstrip("p"))
    if tap is not None:
        plan["codes"]["tap"] = (6, tap)
    for bus in CODE_ORDER:
        print("code_%s = %d" % (bus, plan["codes"][bus][1]))
    print("sample_phase_ps = %.2f" % plan["sample_phase_ps"])
    print("ck5i_delay_ps = %.2f" % plan["ck_delay_ps"])
    runs = []
    for k in range(nseg):
        segdir = os.path.join(rundir, "seg%d" % k)
        runs.append((segdir,) + run_segment(segdir, header, netlist, nbits, plan, args.extra_include, k, tmax=tmax))
    # Wait for every segment at once: a segment whose time step collapsed (ngspice's "timestep too
    # small": the NaN of a Newton iteration that diverged at one time point, docs/failures.md) runs once
    # more, whole, with Gear's method, gmin = 1e-10 and a step limit of TMAX_RETRY as soon as its first
    # run ends, while the others go on; the log says so.
    results = [None] * len(runs)
    failed = []
    pending = list(range(len(runs)))
    robust = [False] * len(runs)
    while pending:
        time.sleep(2.0)
        for k in list(pending):
            segdir, proc, log, facts = runs[k]
            rc = proc.poll()
            if rc is None:
                continue
            log.close()
            logtxt = open(os.path.join(segdir, "lane.log"), errors="replace").read().lower()
            if "timestep too small" in logtxt and not robust[k]:
                os.rename(os.path.join(segdir, "lane.log"), os.path.join(segdir, "lane.trap.log"))
                runs[k] = (segdir,) + run_segment(segdir, header, netlist, nbits, plan, args.extra_include, k,
                                                  robust=True, tmax=tmax)
                robust[k] = True
                continue
            pending.remove(k)
            try:
                check_log(segdir, rc)
                results[k] = analyse_segment(segdir, facts, vdd, vddl, plan, ami)
            except (RuntimeError, ValueError) as exc:
                failed.append("%s: %s" % (os.path.basename(segdir), exc))
    wall = time.time() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if failed:
        print("lane: %d of %d segments failed:\n%s" % (len(failed), nseg, "\n".join(failed)), file=sys.stderr)
        return 1
    done = [r for r in results if r is not None]
    try:
        fig = lanefig.combine(done)
        lines = lanemeas.figure_lines(fig) + lanebench.e_alignment_lines(done) + lanebench.phase_lines(done)
    except ValueError as exc:
        print("lane: %s" % exc, file=sys.stderr)
        return 1
    # the eye plot's data: the segment whose even eye height is printed
    worst = fig["worst_segment"]["eye_height_even"]
    import shutil
    shutil.copy(os.path.join(rundir, "seg%d" % worst, "eyes.npz"), os.path.join(rundir, "eyes.npz"))
    nsim = nbits * nseg
    for line in lines:
        print(line)
    if ami:
        try:
            for line in lanebench.ami_lines(done):
                print(line)
        except ValueError as exc:
            print("lane: no AMI comparison: %s" % exc, file=sys.stderr)
    print("bits_simulated = %d" % nsim)
    print("cpu_s_per_bit = %.3f" % (cpu / nsim))
    print("cpu_s = %.0f" % cpu)   # every ngspice run and tool of this bench, its model bench included
    print("lane: clock path %.2f ps from the source's EMF to k5i (%.2f ps from the pins; %d edges, spread %.3f ps), "
          "step limit %s from %s" % (ck["src_ps"], ck["pins_ps"], ck["edges"], ck["spread_ps"], tmax, tmax_why),
          file=sys.stderr)
    print("lane: wall %.0f s, cpu %.0f s, %d segments at a %s step limit (rerun with Gear's method and a %s step "
          "limit: %s), "
          "%d bits simulated, "
          "%d compared; per segment: %s"
          % (wall, cpu, nseg, tmax, TMAX_RETRY, ", ".join("seg%d" % k for k in range(len(runs)) if robust[k]) or "none", nsim, fig["bits"],
             "; ".join("%d/%d errors, lags %s, e %s (aligned %.2f UI from the structure's), even instants %.1f ps "
                       "from the phase asked for, clock path %.1f ps"
                       % (r["errors"], r["bits"], r["lags"],
                          ("not judged: %s" % r["e_unjudged"]) if r.get("e_unjudged") else
                          "%d/%d disagree (%d near the threshold not judged)" % (r["e_errors"], r["e_checked"],
                                                                                 r["e_skipped"]),
                          r["e_align_ui"], r["phase_error_ps"], r["ck_path_ps"])
                       for r in done)) + "; eyes.npz from seg%d" % worst,
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
