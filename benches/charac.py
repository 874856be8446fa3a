#!/usr/bin/env python3
"""Characterisation of the slice's blocks at one corner: the model's parameter file.

Run by the `model` bench (benches/model.sh) at each corner, in $SIGNOFF_DIR. Every deck includes
$SIGNOFF_HEADER (the corner's models, .temp, .param vdd, .param vddl), $SIGNOFF_NETLIST (the leaf
blocks as transistors) and the parents it needs from parents/; each is a short ngspice run with
one thread. The decks are written here (a command bench's own decks) and kept in the run folder
with their logs.

The bench around the blocks, in every deck unless said otherwise:
- supplies vcc = {vdd}, vddl = {vddl}; 100 uA from vcc into the bias block's iref; vb and vcm from
  the bias block;
- input: the pads (rx_term) driven from a 100 ohm differential source (50 ohm a leg) whose common
  mode follows vcm, as in the front-end and CTLE benches; ctle1 -> ctle2 -> ugbuf (+ os_dac at its
  outputs) -> dfe (both summers, three slicers, tap, trim and level DACs);
- the slicers' outputs loaded by the deserialiser's first stage (cml_demux2 on the even and odd
  outputs, the error path's cml_latch), clocked like the rest;
- codes: every code pin through 1 kohm from a source at 0 or vddl;
- clocks: ck (the slicers' 5 GHz) and the first stage's clocks from 25 ohm a leg, each leg
  between vcc - 0.3 V and vcc; held static in the AC, noise and DC decks (ck_p low: the even and
  error slicers' masters track, the odd slicer's master holds and its slave is transparent),
  running with 20 ps edges in the transient decks.

Decks and what they give (the parameter file's keys, see the contract in the model's docs):
- ac: both CTLE stages at each code (AC 10 MHz..15 GHz, the chain up to both summers) -> ctle1_*, ctle2_*
  (fits in py/ilink/fit.py);
- noise: .noise at the even summer's output (no KLU) for CTLE codes 0/0, 36/36 and 63/63, referred to the summer
  input with the summer's own AC gain, integrated 1 MHz .. 20 GHz -> noise_in_v_rms (worst); its AC at 36/36 ->
  buf_*, sum_* (one-pole fits). Its circuit is the dfe's linear part without a latch (frontend's "preamps"): both
  summers with their tap DACs, the feedback inputs held at a decision through a slicer's output resistance, and
  on the summers' outputs the slicers' input stages (epre_dummy) in place of the slicers; its operating point
  comes from ngspice's gmin stepping at every corner (the whole dfe's has none at ss_hot: docs/failures.md);
- dc_os: ugbuf's output at os codes 1, 64, 127 (no slicers: a DC sweep);
- static: one transient of the whole dfe with the clocks held: h1 at tap code TAP_H1 (the odd slicer's decision
  set to +1, -1, +1 by single clock pulses and held), then each slicer's threshold at d (pad levels held in turn):
  the even and odd slicers' at trim codes 1, 32, 64, 96, 127, the error slicer's at level codes 12, 32, 52 and at
  its own trim codes 1, 64, 127 (THR_GROUPS); each slicer's threshold at its mid code (trim 64, level 32) is kept as
  its offset (off_*_v), the shifts from it per code are trim_v, trimo_v, trimx_v (128 codes each) and lvl_v (64);
- dacs_os, dacs_trim_lvl, dc_tap: each DAC alone, its outputs held at its loads' voltages, its output current at
  every code: os, trim and level codes stepped in transients (each holds a code 2.8 / 5.6 ns and its settling is
  checked), the tap DAC in a DC sweep (DC_DACS: from no current its code steps settle over many ns); the per-code
  lists are the run codes' figures interpolated through the current (tap: h1 at TAP_H1 scaled by the current)
  -> os_v, tap_v, trim_v, trimo_v (the error slicer's own trim DAC, with its dfe instance parameters, is a DAC of
  its own there: trimx);
- errthr: the error slicer's threshold at every level code and every trim code in one transient of the preamps
  circuit with a threshold servo on the pads, the real level and error trim DACs on the error slicer's input stage,
  their code pins stepped through the codes (each held 20 ns and its settling checked) -> lvl_v, trimx_v (as shifts
  from its mid codes' threshold; off_err_v stays the static deck's); .noise at that stage's outputs less the summer's
  noise through its gain -> slicer_noise_v_rms (at d); see deck_errthr;
- pulse: the channel's pulse responses at the pads (transient, the lane's transmitter; the pads, ctle1 and ctle2
  as its load) -> pulse_*;
- slicer_sens: the even slicer at 5 GHz on inputs of falling amplitude -> slicer_sens_v, _ckq_s, _tau_s;
  slicer_loop (tap code TAP_LOOP from the start): the odd slicer's decision changes with the input held ->
  dfe_loop_s (even summer settled within 10 %).
The static and slicer decks need a DC operating point of the whole dfe with its clocks held, where three
latches hold and gmin / source stepping find none: each first runs a settling pass (deck_settle: the same circuit
from zero, supplies ramped, one clock pulse on a tip level at the pads so that every latch holds a decision,
25 ns), whose node voltages at its end are the .nodeset of every node of the deck proper (run_settled).
e_pos comes from the deserialiser's header (parents; a header that names no bit fails the run), jitter_rms_s is
assumed (see JITTER_*).

The measurements are independent and run side by side, at most four ngspice runs (one thread each) at a time, and
no more than the CPUs this process may use (CHARAC_JOBS sets another count); the log gives each run's wall and CPU
seconds. Every run is checked (exit code, error lines, each measurement, each output file, every value finite and
present); any failure ends the script with a message and exit code 1.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from ilink import charac, charac_meas as meas, charac_ng as ng, fit, prbs, pwl  # noqa: E402,F401

UI = 100e-12
T_CK = 200e-12
MID_CTLE = 36                   # rs = 4, cs = 4: the other stage's code while one stage is swept
F_FIT = (10e6, 15e9)            # the contract's fit band
F_NOISE = (1e6, 20e9)
PULSE_DT = 5e-12
PULSE_LEN = 64 * UI             # pulse list length from the pulse's start
SLOT = 8e-9                     # one pulse slot of the pulse deck (response decays within it)
TX_AMP = 2 * pwl.TX_LEG_EMF     # differential EMF amplitude of the bench transmitter (0.8 V)
# Assumed random jitter of the sampling clock: the bench clocks are noiseless sources and no
# clock path of the slice has been characterised for phase noise; 0.3 ps rms is what a clean
# 5 GHz LC-PLL clock distributed in CML typically shows. The model's figures state it.
JITTER_RMS = 0.3e-12
JITTER_REASON = ("assumed: the bench clocks are noiseless and the slice's clock path has no phase-noise "
                 "run; 0.3 ps rms is typical of a clean 5 GHz LC-PLL clock distributed in CML")
# the code buses and their widths: the three slicers' trims 7 bits (offset binary, mid code 64), the level 6 (mid 32)
BUSES = [("c1rs", 3), ("c1cs", 3), ("c2rs", 3), ("c2cs", 3), ("os", 7), ("tap", 6),
         ("trime", 7), ("trimo", 7), ("trimx", 7), ("lvl", 6)]
MID = {"c1rs": 4, "c1cs": 4, "c2rs": 4, "c2cs": 4, "os": 64, "tap": 0,
       "trime": 64, "trimo": 64, "trimx": 64, "lvl": 32}


def code_lines(codes, swept=None):
    """Code sources and their 1 kohm resistors: vc_<pin> at 0 or vddl.

    swept: {bus: name}: that bus's pins come from behavioural sources at 0 or vddl that decode the
    code held by the source vcode_<name> (a DC sweep steps it through the codes)."""
    swept = swept or {}
    out = ["* codes: each pin through 1 kohm from a source at 0 or vddl (the control section alters them)"]
    for name in sorted(set(swept.values())):
        buses = [b for b in swept if swept[b] == name]
        out += ["* the code of %s, decoded to its pins by behavioural sources (0 or vddl at each code)"
                % " and ".join(buses),
                "vcode_%s ncode_%s 0 dc %d" % (name, name, codes[buses[0]])]
    for bus, width in BUSES:
        v = codes[bus]
        for k in range(width):
            if bus in swept:
                n = "ncode_%s" % swept[bus]
                out.append("bc_%s%d s_%s%d 0 v = {vddl} * (floor((v(%s)+0.5)/%d) - 2*floor((v(%s)+0.5)/%d))"
                           % (bus, k, bus, k, n, 1 << k, n, 2 << k))
            else:
                b = (v >> k) & 1
                out.append("vc_%s%d s_%s%d 0 %s" % (bus, k, bus, k, "{vddl}" if b else "0"))
            out.append("rc_%s%d s_%s%d %s%d 1k" % (bus, k, bus, k, bus, k))
    return out


def pins(bus):
    return " ".join("%s%d" % (bus, k) for k in range(dict(BUSES)[bus]))


def frontend(header, netlist, codes, clocks, title, extra=(), dfe="full", src="dc 0 ac 0.5", swept=None):
    """The deck's circuit part: source, pads, chain, dfe and the slicers' loads.

    dfe: "full" (dfe and the deserialiser's first stage on the slicers' outputs), "noload" (dfe
    without the first stage: the static decks, which measure nothing at the slicers' outputs
    but the held decision's level), "sums" (the two summers with their tap DACs at code 0, their
    feedback inputs held at vcc through 333 ohm, the slicer's output load: the CTLE sweep, whose
    figures stop at the buffer), "preamps" (the dfe's linear part, no latch: both summers with their tap DACs at
    the deck's tap code, each feedback input held at the decision +1 through a slicer's output resistance, the
    dfe's wire loads, and on each summer's outputs the input stages it carries in the dfe, epre_dummy for each:
    the noise deck, whose figures are at the summers), "ctle" (the pads, ctle1 and ctle2 as its load, nothing
    after: the pulse deck, whose figure is at the pads)."""
    lines = [
        "* ilinkctlerx characterisation: %s" % title,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s/parents/dfe.sp" % ROOT,
        ".include %s/parents/cml_demux2.sp" % ROOT,
        "* supplies and the bias block from its 100 uA reference",
        "vcc vcc 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "iref vcc iref 100u",
        "xbias iref vb vcm vcc vddl 0 bias",
        "* pads and termination",
        "xterm pad_p pad_n vcm vcc 0 rx_term",
        "* source: 100 ohm differential (50 ohm a leg), common mode following vcm",
        "ecmi cmi 0 vcm 0 1",
        "vdp sip cmi %s" % src,
        "edn sin cmi sip cmi -1",
        "rip sip pad_p 50",
        "rin sin pad_n 50",
    ]
    lines += code_lines(codes, swept)
    lines += [
        "* the chain",
        "xc1 pad_p pad_n c1_p c1_n %s %s vb vcc vddl 0 ctle1" % (pins("c1rs"), pins("c1cs")),
        "xc2 c1_p c1_n c2_p c2_n %s %s vb vcc vddl 0 ctle2" % (pins("c2rs"), pins("c2cs")),
        "xbuf c2_p c2_n bo_p bo_n vb vcc 0 ugbuf",
        "xos %s bo_p bo_n vb vddl vcc 0 os_dac" % pins("os"),
    ]
    if dfe == "ctle":
        lines += [
            "* (nothing past ctle2: ctle2 is ctle1's load; the figure is taken at the pads, where ugbuf, os_dac and",
            "* the summers behind ctle2 changed the pulse response by under 1e-7 V/V at tt)",
        ]
        lines = [l for l in lines if not l.startswith(("xbuf", "xos"))]
        lines = [l for l in lines if not l.split() or l.split()[0][3:].rstrip("0123456789") not in
                 ("os", "tap", "trime", "trimo", "trimx", "lvl") or not l.startswith(("vc_", "rc_"))]
        return lines
    if dfe == "sums":
        lines += [
            "* the two summers (tap DACs at code 0: no tap current), feedback inputs held at vcc through",
            "* 333 ohm (a slicer's output load) in place of the slicers",
            "xsume bo_p bo_n fbe_p fbe_n se_p se_n itape vb vcc 0 dfe_sum",
            "xsumo bo_p bo_n fbo_p fbo_n so_p so_n itapo vb vcc 0 dfe_sum",
            "xtape %s itape vb vddl vcc 0 tap_dac" % pins("tap"),
            "xtapo %s itapo vb vddl vcc 0 tap_dac" % pins("tap"),
            "rfbe_p vcc fbe_p 333", "rfbe_n vcc fbe_n 333", "rfbo_p vcc fbo_p 333", "rfbo_n vcc fbo_n 333",
        ]
        lines = [l for l in lines if not l.startswith(("vc_trim", "rc_trim", "vc_lvl", "rc_lvl"))]
        return lines
    if dfe == "preamps":
        lines += [
            "* the dfe's linear part: both summers with their tap DACs (at the deck's tap code), each feedback",
            "* input held at the decision +1 like a slicer's output (its rls 320 ohm a leg: fb_p from vcc, fb_n from",
            "* vcc - 0.29 V, the slave's 0.9 mA through rls), the dfe's wire loads (18 fF a feedback leg, 15 fF a",
            "* summer output leg), and on each summer's outputs the input stages it carries in the dfe, without",
            "* the latches behind them: epre_dummy (the error slicer's preamplifier with its loads) for the error",
            "* slicer and the even data slicer on se, for the odd data slicer and the odd summer's dummy on so (the",
            "* data slicers' own preamplifier is 0.9 mA, rdg 292 ohm, rlp 200 ohm: see meas_noise's note)",
            "xsume bo_p bo_n fbe_p fbe_n se_p se_n itape vb vcc 0 dfe_sum",
            "xsumo bo_p bo_n fbo_p fbo_n so_p so_n itapo vb vcc 0 dfe_sum",
            "xtape %s itape vb vddl vcc 0 tap_dac" % pins("tap"),
            "xtapo %s itapo vb vddl vcc 0 tap_dac" % pins("tap"),
            "vfblo fblo 0 {vdd-0.29}",
            "rfbe_p vcc fbe_p 320", "rfbe_n fblo fbe_n 320", "rfbo_p vcc fbo_p 320", "rfbo_n fblo fbo_n 320",
            "cw_fbe_p fbe_p 0 18f", "cw_fbe_n fbe_n 0 18f", "cw_fbo_p fbo_p 0 18f", "cw_fbo_n fbo_n 0 18f",
            "cw_se_p se_p 0 15f", "cw_se_n se_n 0 15f", "cw_so_p so_p 0 15f", "cw_so_n so_n 0 15f",
            "xpre_e se_p se_n vb vcc 0 epre_dummy",
            "xpre_x se_p se_n vb vcc 0 epre_dummy",
            "xpre_o so_p so_n vb vcc 0 epre_dummy",
            "xpre_d so_p so_n vb vcc 0 epre_dummy",
        ]
        lines = [l for l in lines if not l.startswith(("vc_trim", "rc_trim", "vc_lvl", "rc_lvl"))]
        return lines
    lines += [
        "xdfe bo_p bo_n ck_p ck_n de_p de_n do_p do_n dx_p dx_n",
        "+ %s %s %s %s %s vb vddl vcc 0 dfe" % (pins("tap"), pins("trime"), pins("trimo"), pins("trimx"),
                                                 pins("lvl")),
    ]
    if dfe == "full":
        lines += [
            "* the slicers' loads: the deserialiser's first stage (1:2 on the even and odd outputs, the",
            "* error path's latch), on their own bench clocks",
            "xs1e de_p de_n k25i_p k25i_n ea_p ea_n eb_p eb_n vb vcc 0 cml_demux2",
            "xs1o do_p do_n k25q_p k25q_n oa_p oa_n ob_p ob_n vb vcc 0 cml_demux2",
            "xlx dx_p dx_n k125_p k125_n xl_p xl_n vb vcc 0 cml_latch",
        ]
    else:
        lines += ["* (the deserialiser's first stage is left out: nothing here is measured at the slicers' outputs",
                  "* but the level of a held decision, which its inputs' base currents hardly load)"]
    kl = ("k25i", "k25q", "k125") if dfe == "full" else ()
    if clocks == "static":
        lines += [
            "* clocks held: ck_p low (even and error masters track; odd master holds, odd slave transparent)",
            "vck_p ck_pe 0 {vdd-0.3}",
            "vck_n ck_ne 0 {vdd}",
        ]
        for nm in kl:
            lines += ["v%s_p %s_pe 0 {vdd-0.3}" % (nm, nm), "v%s_n %s_ne 0 {vdd}" % (nm, nm)]
    else:
        # running clocks: ck rising crossings at CK0 + k*200 ps; the loads' 2.5 GHz clocks cross in the
        # middle of the slicers' output bits, the 1.25 GHz one likewise
        td = clocks
        lines += [
            "* clocks: 5 GHz, 20 ps edges (0-100 %%), rising crossing of ck at %.1f ps + k * 200 ps" % (td * 1e12),
            "vck_p ck_pe 0 pulse({vdd-0.3} {vdd} %.4e 20p 20p 80p 200p)" % (td - 10e-12),
            "vck_n ck_ne 0 pulse({vdd} {vdd-0.3} %.4e 20p 20p 80p 200p)" % (td - 10e-12),
        ]
        for nm, per, dl in [c for c in (("k25i", 400e-12, td + 100e-12), ("k25q", 400e-12, td + 200e-12),
                                         ("k125", 800e-12, td + 100e-12)) if c[0] in kl]:
            lines += [
                "v%s_p %s_pe 0 pulse({vdd-0.3} {vdd} %.4e 20p 20p %.4e %.4e)" % (nm, nm, dl - 10e-12,
                                                                                 per / 2 - 20e-12, per),
                "v%s_n %s_ne 0 pulse({vdd} {vdd-0.3} %.4e 20p 20p %.4e %.4e)" % (nm, nm, dl - 10e-12,
                                                                                 per / 2 - 20e-12, per),
            ]
    lines += ["rck_p ck_pe ck_p 25", "rck_n ck_ne ck_n 25"]
    for nm in kl:
        lines += ["r%s_p %s_pe %s_p 25" % (nm, nm, nm), "r%s_n %s_ne %s_n 25" % (nm, nm, nm)]
    lines += list(extra)
    return lines


def parallel(funcs):
    """Run the callables side by side, each in its own thread (at most ng.jobs() ngspice runs go at once: each run
    holds a slot while it runs); returns their results in order. When any raises, the first exception (in the
    callables' order) is raised after all have ended."""
    if ng.jobs() == 1 or len(funcs) == 1:
        return [f() for f in funcs]
    out = [None] * len(funcs)
    err = [None] * len(funcs)
    prio = ng.priority()

    def wrap(i, f):
        ng.set_priority(prio)                 # the caller's priority for the runs of each part
        try:
            out[i] = f()
        except BaseException as exc:          # noqa: B902 (passed on to the caller)
            err[i] = exc
    th = [threading.Thread(target=wrap, args=(i, f)) for i, f in enumerate(funcs)]
    for x in th:
        x.start()
    for x in th:
        x.join()
    for e in err:
        if e is not None:
            raise e
    return out


def default_jobs():
    """ngspice runs at once: CHARAC_JOBS when set (outside a signed run), else four, and never more than the CPUs this
    process may use. Four: the lane bench's own characterisation is the first part of the sign-off run's longest
    chain, and the trim fault's four model benches are its tail, where the cores are otherwise idle; each run is
    one thread and its figures do not depend on how many run beside it."""
    n = os.environ.get("CHARAC_JOBS", "4")
    if not re.match(r"^[1-9][0-9]*$", n):
        raise SystemExit("charac: CHARAC_JOBS must be a positive whole number (%r)" % n)
    try:
        cpus = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        cpus = os.cpu_count() or 1
    return max(1, min(int(n), cpus))


# ngspice control fragments --------------------------------------------------------------------

SET_CODE = """  let k = 0
  while k < {width}
    let bb = floor({var}/2^k) - 2*floor({var}/2^(k+1))
    let vv = bb*vl
    set kk = $&k
    alter vc_{bus}$kk = $&vv
    let k = k + 1
  end"""


def set_code(bus, var):
    return SET_CODE.format(width=dict(BUSES)[bus], var=var, bus=bus)


# Decks without a latch (ac, noise, dc_os, the DACs alone, errthr) find their operating points by ngspice's dynamic gmin
# stepping at every corner: plain Newton from its default start failed at every one of the ac deck's 64 codes at tt
# before the stepping found it. noopiter goes to the stepping at once: the same operating points (the ac deck's
# responses within 3e-9 of the run without it at tt), 55 CPU s instead of 84 for the ac deck there. (The ctle fit at
# one code then moved by 1 to 2 % in z and p1, two nearly equal minima of fit.fit_ctle: docs/failures.md)
NOOPITER = "option noopiter"


# vl, the code pins' high level (vddl) as a vector of the control section (set_code's alter values), from the header's
# .param vddl by ngspice's .csparam: the decks that step codes (ac, noise) once ran an operating point of their own only
# to read v(vddl), one of 65 in the ac deck and of 7 in the noise deck (gmin stepped, about 3 CPU s each at ss_hot)
CSPARAM_VL = ".csparam vl={vddl}"


def control_head():
    """The control section's first lines for the decks that step codes with set_code (their circuit carries
    CSPARAM_VL) or run operating points: one thread, one-column tables, 10 digits, gmin stepping at once."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        NOOPITER,
    ]


def control_tail():
    # rusage all: ngspice's own account of the run in its log (iterations, time points, load and factor times), for
    # finding where a deck's CPU goes; it changes no result
    return ["rusage all", "echo DONE", "quit", ".endc", ".end"]


# the settling pass ------------------------------------------------------------------------------
# With the clocks held, three latches of the dfe hold (the even and error slicers' slaves, the odd
# slicer's master), each a bistable with no defined DC state: gmin and source stepping find no
# operating point of the whole dfe at tt and ss_hot. A deck that needs one first runs a settling pass:
# the same circuit, every pulse/pwl source at its t = 0 value, the supplies and the bias reference
# ramped from 0 over T_RAMP, a transient from zero (uic) to T_SETTLE, whose node voltages at its end
# (ngspice's wrnodev) become a .nodeset of every node of the deck proper. The nodeset is the corner's
# own (the pass runs in the same header, codes and mismatch), so the latches start in the state the
# circuit itself settled in and the operating point is found by plain Newton.
SUPPLIES = {"vcc": "{vdd}", "vddl": "{vddl}", "iref": "100u"}
T_RAMP = 1.0e-9
# the bias block's reference node (0.5 pF of cc) charges slowly from 100 uA: the settling pass's iref
# gives 1 mA from 0.2 to 0.6 ns, then 100 uA (the bias is up by 2 ns instead of beyond 30 ns)
IREF_KICK = "pwl(0 0 0.2n 1m 0.6n 1m 0.8n 100u)"
T_SETTLE = 25e-9                # the HBTs' self-heating (about 5 ns) settled within 1 %
T_TIP = (2.5e-9, 3.0e-9)        # one clock pulse (ck_p high) while the pads hold the tip level
T_TIP_END = 3.5e-9              # the pads go back to the deck's level (40 ps ramp)


def deck_settle(text, name, tip=None):
    """The deck's settling pass. tip (V at the pads, or None): the pads hold tip until T_TIP_END and
    ck_p is high over T_TIP, so the even and error slicers' slaves take the masters' decision on it and the
    odd master decides it at the falling edge (a latch not tipped would stay at its symmetric, metastable
    point: the transient of a symmetric circuit keeps it there)."""
    lines = text.split("\n")
    if ".control" not in lines:
        raise ng.RunError("%s: the deck has no control section" % name)
    sup = dict(SUPPLIES)
    circ = charac.settle_circuit(lines[:lines.index(".control")], sup, T_RAMP)
    out = []
    for ln in circ:
        f = ln.split()
        if f and f[0] == "iref":
            ln = "%s %s %s %s" % (f[0], f[1], f[2], IREF_KICK)
        elif tip is not None and f and f[0] in ("vck_p", "vck_n"):
            lo, hi = ("{vdd-0.3}", "{vdd}") if f[0] == "vck_p" else ("{vdd}", "{vdd-0.3}")
            ln = "%s %s %s pwl(0 %s %.4e %s %.4e %s %.4e %s %.4e %s)" % (
                f[0], f[1], f[2], lo, T_TIP[0], lo, T_TIP[0] + 20e-12, hi, T_TIP[1], hi, T_TIP[1] + 20e-12, lo)
        elif tip is not None and f and f[0] == "vdp":
            if len(f) < 5 or f[3].lower() != "dc":
                raise ng.RunError("%s: the pad source is not a dc source: %r" % (name, ln))
            v0 = float(f[4])
            ln = "vdp %s %s pwl(0 %.4f %.4e %.4f %.4e %.4f)" % (f[1], f[2], tip, T_TIP_END, tip,
                                                             T_TIP_END + 40e-12, v0)
        out.append(ln)
    out.insert(1, "* settling pass: sources held at their t = 0 values, supplies ramped over %.1f ns (iref %s), %s"
                  "transient from zero to %.0f ns, node voltages at its end written for the deck's .nodeset"
               % (T_RAMP * 1e9, IREF_KICK, ("pads at %.3f V and one clock pulse to tip the latches, " % tip)
                  if tip is not None else "", T_SETTLE * 1e9))
    c = [
        ".control",
        "set num_threads=1",
        "option method=gear",
        "save v(vcc)",
        "tran 20p %.4e 0 100p uic" % T_SETTLE,
        "wrnodev %s.ic" % name,
    ]
    return "\n".join(out + c + control_tail()) + "\n"


OP_OPTIONS = ".options gminsteps=0 srcsteps=0"
# ...and no transient operating point either (ngspice's optran with a step of 0 turns it off; its first three fields
# keep Newton on and the stepping off, as OP_OPTIONS does): in the clean-clone run at 0567099 no deck at any corner
# (the model benches, the lanes' and the faults') found its operating point from the nodeset by the transient op, which
# ran only where Newton had failed (ss_hot: static, slicer_sens, slicer_loop; ss_cold: slicer_sens) and failed there
# too, after its own 25 to 30 CPU s (docs/failures.md, "the start's failed attempts"); where Newton succeeds the deck is
# the same run (tt, slicer_sens: its output file byte for byte)
OP_NO_OPTRAN = "optran 1 0 0 0 1e-6 0"
# The transient op (the sources ramped over 20 ns in 10 ps steps, no Newton from the nodeset first): the static deck's
# third start with trap_retry (run_settled). Seen at ss_hot (static, the error slicer's 7-bit trim at 320 uA, the os
# DAC at 704 uA): Newton from the nodeset met the HBT model's NaN with either rule, the start with uic collapsed at
# 0.1 ps at os_dac's cascode (also with the trapezoidal rule, a 5 ps step limit and without the thermal nodes' .ic),
# and this start found the operating point and ran the deck through (the deck by hand, one core)
OP_TRAN_OP = "optran 0 0 0 10p 20n 0"
# The deck from the nodeset is Newton alone (OP_OPTIONS, OP_NO_OPTRAN): nothing in it retries an iterate, so once an
# iterate holds a NaN it never converges (every node NaN at the end) and ngspice runs on to its iteration limit (NIiter
# keeps at least 100, whatever itl1 says), each load on the NaN about 100 times slower than a converging one: 36 to 175
# CPU s a deck at ss_hot, where Newton from the nodeset failed so in every run (static, slicer_sens, slicer_loop). The
# run is stopped at the HBT model's message of it, printed at the first such iterate, and takes the deck's other start
# as on the failure itself. (The message alone is no failure in a deck whose operating point has ngspice's own steps
# or in a transient, which retry: dc_tap, dc_os, the dacs, errthr and pulse print it at ss_hot, dc_tap, dc_os and errthr
# at tt, and converge; in dc_tap at tt ngspice's gmin stepping starts right after it, the Newton it came from failed.
# No deck from the nodeset printed it at tt, where Newton from the nodeset converges.)
NEWTON_NAN = re.compile(r"temperature limiting function received NaN", re.I)
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed|" + NEWTON_NAN.pattern, re.I)
FORCE_IC = False                # development (--start ic): the static deck starts from the pass's end state
STARTS = {}                     # deck -> "op" (from the nodeset) or "uic" (from the settling pass's end state)
START_WHY = {}                  # deck -> why it did not start from the operating point (when it did not)
# the start from the settling pass's end state against the operating point, at tt (`charac.py --only codes
# --start ic` on the tt model bench run's header and netlist, one core): a node of the slicers' trim paths still
# relaxes over tens of ns from the pass's end
IC_EFFECT = {("slicer_sens", "ic"): "not compared at tt (tt takes the operating point); at ss_hot that start left a "
                                    "residual near -0.35 mV at the even slicer, one of its two 1 mV decisions wrong "
                                    "(docs/failures.md)",
             ("slicer_loop", "ic"): "not compared at tt (tt takes the operating point)",
             ("static", "uic"): "h1 within 0.13 mV, level thresholds within 0.3 mV, trim thresholds within 2.4 mV "
                                "(trim code 1, the first after the start; 0.8 mV at the top code; compared with the "
                                "6-bit trim DACs of the same step, top code 63)"}


T_UIC_WAIT = 15e-9              # the static deck's first slot after a start with uic (see run_settled)


def ic_free(nodes):
    """The nodes of a settling pass's file (lower case) that a start from .ic leaves to the initial operating point:
    the tap DACs' filter node pf, its MIM plate and the mirror gate gno (IC_FREE), which the pass leaves far from
    their DC at tap code 0."""
    return set(n for n in nodes if n.rpartition(".")[0].rpartition(".")[2] in ("xtape", "xtapo") and
               n.rpartition(".")[2] in IC_FREE or n.endswith((".xtape.xcpf.1", ".xtapo.xcpf.1")))


# the tap DACs' nodes that a start from .ic leaves free (see ic_free): pf 0.754 V at the 25 ns pass's end at ss_hot
# against 1.138 V at DC, gno 0.255 against 0.010 V; held, they gave an h1 of about 13 mV at tap code 0
IC_FREE = ("pf", "gno")


def collapse_why(msg):
    """The reason a deck's transient from its operating point stopped, from ngspice's time-step message: when and at
    which device the time step collapsed (in words that quote none of ngspice's error text, which the sign-off tool
    reads as a failure of the bench)."""
    t = re.search(r"time = ([-+0-9.eE]+)", msg)
    dev = re.search(r"trouble with ([^\s:]+)", msg)
    return "its transient from the operating point found from the nodeset stopped: the time step collapsed%s%s" % (
        " at %.3f ns" % (float(t.group(1)) * 1e9) if t else "", " at %s" % dev.group(1) if dev else "")


def run_settled(rd, name, text, outputs, log, tip=None, ic_deck=None, ic_start=False, ic_text=None, trap_retry=False):
    """The settling pass, then the deck with a .nodeset of every node from it. When no operating point is
    found from it and ic_deck is given (a function giving the deck's text for a start with uic: the static deck,
    its first slot T_UIC_WAIT later), that deck runs from the pass's end state (.ic of every node, uic) instead;
    with ic_start (the slicer decks), the deck itself runs from .ic of every node of the pass but the tap DACs'
    (ic_free), without uic: ngspice's initial operating point holds those nodes and finds the rest (the deck's text
    for that start from ic_text when given, else text). With trap_retry, a time step that collapsed from the operating
    point first has the same start once more with the trapezoidal rule (the deck's "option method=gear" so changed;
    "op_trap"), then with ngspice's transient op in place of Newton (OP_TRAN_OP; "op_tran"), before the start with
    uic. STARTS says which start each deck had ("op", "op_trap", "op_tran", "uic" or "ic")."""
    st = deck_settle(text, name + "_settle", tip)
    try:
        txt, wall = ng.run(rd, name + "_settle", st, [name + "_settle.ic"])
    except ng.RunError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        # seen at ss_hot (at lvl_dac's reference HBT, 0.2 ns after the tip's end): the retry of the decks that
        # step codes (reltol 1e-4, gmin 1e-10) with a smaller step limit
        print("charac: %s_settle: the time step collapsed; rerun with reltol 1e-4, gmin 1e-10, 50 ps steps" % name,
              file=sys.stderr)
        st = st.replace("option method=gear\n", "option method=gear reltol=1e-4 gmin=1e-10\n").replace(
            " 0 100p uic\n", " 0 50p uic\n")
        txt, wall = ng.run(rd, name + "_settle", st, [name + "_settle.ic"])
    log(name + "_settle", wall)
    try:
        ictext = open(os.path.join(rd, name + "_settle.ic")).read()
        ns = charac.nodeset_from_ic(ictext, skip=charac.thermal_nodes(ictext))
    except ValueError as exc:
        raise ng.RunError("%s: %s" % (name, exc)) from None
    inc = name + "_nodeset.inc"
    with open(os.path.join(rd, inc), "w") as f:
        f.write("* .nodeset of every node but the kit devices' thermal nodes, from the settling pass %s_settle "
                "(generated data)\n" % name)
        f.write("\n".join(ns) + "\n")
        # Newton from the nodeset finds the operating point or nothing: gmin and source stepping never found one
        # where it failed (ss_hot, ss_cold) and cost 2 to 4 min of CPU a deck; nor did the transient op (OP_NO_OPTRAN,
        # in the deck's control section)
        f.write(OP_OPTIONS + "\n")
    lines = text.split("\n")
    i = lines.index(".control")
    t0 = time.time()
    if not (ic_deck is not None and FORCE_IC):
        try:
            res = ng.run(rd, name, "\n".join(lines[:i] + [".include %s" % os.path.join(rd, inc), lines[i],
                                                          OP_NO_OPTRAN] + lines[i + 1:]), outputs, stop_also=NEWTON_NAN)
            STARTS[name] = "op"
            return res
        except ng.RunError as exc:
            # seen at ss_cold (static, with the error slicer's trim DAC at 160 uA): from the operating point found from
            # the nodeset the time step collapsed at 0.33 ns at lvl_dac's reference HBT, as the .ic start without uic
            # did at ss_hot (below): a deck with a start with uic (ic_deck) takes that start then too
            first_err = str(exc)
            collapsed = ic_deck is not None and "timestep too small" in first_err.lower()
            if (ic_deck is None and not ic_start) or not (OP_FAILED.search(str(exc)) or collapsed):
                raise
            START_WHY[name] = ("no DC operating point was found from the settling pass's nodeset%s" % (
                " (Newton met a NaN in an HBT's temperature limiting; stopped there)" if NEWTON_NAN.search(str(exc))
                else "") if OP_FAILED.search(str(exc)) else collapse_why(str(exc)))
        ng.CPU[name + "_noop"] = ng.CPU.pop(name, float("nan"))
        log(name + "_noop", time.time() - t0)
        # seen at tt (static, with the error slicer's 7-bit trim DAC at 320 uA): from the operating point the transient
        # met a NaN in lvl_dac's reference HBT's temperature limiting at 0.36 ns with Gear's method (run on past the
        # message, its time step collapsed there; so also with a 10 ps step limit, without the gmin, with maxord 2 and
        # with the sparse solver), and the start with uic then collapsed at 0.1 ps at ctle1's xq2; the same start with
        # the trapezoidal rule ran through, with no such message (the deck by hand, one core). So a NaN or a collapse
        # there takes that start once more with the trapezoidal rule before the start with uic (a NaN in Newton's
        # operating point itself, which the message cannot tell apart, meets it again at once)
        if trap_retry and (collapsed or NEWTON_NAN.search(first_err)) and "option method=gear" in text:
            # the deck as the first start had it (the nodeset, .control), its optran line each start's own
            head, tail = lines[:i] + [".include %s" % os.path.join(rd, inc), lines[i]], lines[i + 1:]
            # (suffix, deck text, STARTS value, why it ran, why it did not): the trapezoidal rule from the operating
            # point Newton finds, then Gear's from ngspice's transient op
            for suffix, deck, start, ran, failed in (
                    ("_trap", "\n".join(head + [OP_NO_OPTRAN] + tail).replace(
                        "option method=gear", "option method=trap"), "op_trap",
                     "; the same start with the trapezoidal rule ran through", "; with the trapezoidal rule too"),
                    ("_tran", "\n".join(head + [OP_TRAN_OP] + tail), "op_tran",
                     "; the operating point from ngspice's transient op (%s) ran through" % OP_TRAN_OP,
                     "; from the transient op too")):
                t1 = time.time()
                try:
                    res = ng.run(rd, name + suffix, deck, outputs, stop_also=NEWTON_NAN)
                    STARTS[name] = start
                    START_WHY[name] += ran
                    ng.CPU[name] = ng.CPU.pop(name + suffix)
                    return res
                except ng.RunError as exc:
                    if not (OP_FAILED.search(str(exc)) or "timestep too small" in str(exc).lower()):
                        raise
                    START_WHY[name] += "%s (%s)" % (failed, "no operating point" if OP_FAILED.search(str(exc))
                                                    else collapse_why(str(exc)))
                ng.CPU[name + "_noop" + suffix] = ng.CPU.pop(name + suffix, float("nan"))
                log(name + "_noop" + suffix, time.time() - t1)
    if ic_start:
        # seen at ss_hot (slicer_sens, slicer_loop): no operating point from the nodeset; from .ic of the pass's nodes
        # but the tap DACs' (IC_FREE) without uic, both decks ran and passed their checks (docs/failures.md)
        print("charac: %s: no operating point from the nodeset; the deck starts from .ic of the settling pass's nodes "
              "but the tap DACs' filter nodes, without uic" % name, file=sys.stderr, flush=True)
        ictext = open(os.path.join(rd, name + "_settle.ic")).read()
        nodes = set(m.group(1).lower() for m in (charac._IC_LINE.match(ln.strip()) for ln in ictext.splitlines())
                    if m)
        free = ic_free(nodes)
        if len(free) != 6:
            raise ng.RunError("%s: the tap DACs' free nodes are %s, not six" % (name, sorted(free)))
        ic = charac.nodeset_from_ic(ictext, skip=free, kind="ic")
        inc = name + "_ic.inc"
        with open(os.path.join(rd, inc), "w") as f:
            f.write("* .ic of every node but the tap DACs' %s, from the settling pass %s_settle (generated data)\n"
                    % (", ".join(sorted(free)), name))
            f.write("\n".join(ic) + "\n")
        lines = (ic_text() if ic_text is not None else text).split("\n")
        i = lines.index(".control")
        STARTS[name] = "ic"
        res = ng.run(rd, name + "_ic", "\n".join(lines[:i] + [".include %s" % os.path.join(rd, inc)] + lines[i:]),
                     outputs)
        ng.CPU[name] = ng.CPU.pop(name + "_ic")
        return res
    # seen at ss_hot (static) and ss_cold (slicer_sens): Newton from the nodeset met a NaN in an HBT's
    # self-heating ("temperature limiting function received NaN", at the bias block's q1), and gmin and source
    # stepping failed. The static deck then starts from the settling pass's end state itself (the note names the
    # deck and the start's effect at tt). Not the slicer decks (see meas_slicer): from that state their input
    # offsets had not settled (7 mV at ss_cold without uic; 25 mV at ss_hot with uic after 15 ns). Without the
    # thermal nodes in the nodeset (thermal_nodes) ss_cold found its operating points; ss_hot's slicer decks still
    # met the NaN
    print("charac: %s: %s; the transient starts from the settling pass's end state (.ic of every node)" % (
        name, START_WHY.get(name, "no operating point from the nodeset")), file=sys.stderr, flush=True)
    ic = charac.nodeset_from_ic(open(os.path.join(rd, name + "_settle.ic")).read(), kind="ic")
    inc = name + "_ic.inc"
    with open(os.path.join(rd, inc), "w") as f:
        f.write("* .ic of every node, from the settling pass %s_settle (generated data)\n" % name)
        f.write("\n".join(ic) + "\n")
    # seen at ss_hot (static): from the .ic start without uic (its initial solution with every node held) the
    # time step collapsed at 0.32 ns at lvl_dac's reference HBT; with uic the transient ran through, but the
    # devices' internal nodes start at zero, a jolt that settles over about 10 ns (at tt the tap DAC's output
    # node was 6 mV off at 8 ns, 0.4 mV at 12 ns): the deck's first slot comes T_UIC_WAIT later
    lines = ic_deck().split("\n")
    i = lines.index(".control")
    STARTS[name] = "uic"
    res = ng.run(rd, name + "_ic", "\n".join(lines[:i] + [".include %s" % os.path.join(rd, inc)] + lines[i:]),
                 outputs)
    ng.CPU[name] = ng.CPU.pop(name + "_ic")       # logged by the caller under the deck's name
    return res


# decks ----------------------------------------------------------------------------------------

def deck_ac_circuit(env):
    codes = dict(MID)
    return frontend(env["header"], env["netlist"], codes, "static",
                    "AC of ctle1 and ctle2 per code (both stages at the code), ugbuf loaded", dfe="sums") + [CSPARAM_VL]


def deck_ac(env):
    """Both CTLE stages per code (the two stages at the same code), 10 MHz to 15 GHz; every operating point from gmin
    stepping (noopiter). (A .nodeset from the mid codes' operating point was tried: docs/failures.md, "The
    characterisation's CPU: attempt 2".)"""
    lines = deck_ac_circuit(env)
    c = control_head()
    c += [
        "let code = 0",
        "while code < 64",
        "  let crs = code - 8*floor(code/8)",
        "  let ccs = floor(code/8)",
        set_code("c1rs", "crs"), set_code("c1cs", "ccs"),
        set_code("c2rs", "crs"), set_code("c2cs", "ccs"),
        "  ac dec 20 %.4e %.4e" % F_FIT,
        "  let h1 = (v(c1_p)-v(c1_n))/(v(pad_p)-v(pad_n))",
        "  let h2 = (v(c2_p)-v(c2_n))/(v(c1_p)-v(c1_n))",
        "  set tag = $&code",
        "  wrdata ac_$tag h1 h2",
        "  destroy all",
        "  setplot const",
        "  let code = code + 1",
        "end",
    ]
    outputs = ["ac_%d" % i for i in range(64)]
    return "\n".join(lines + c + control_tail()) + "\n", outputs


def deck_noise(env, dfe="preamps"):
    """.noise at the even summer's output and the AC of the buffer and both summers at three CTLE codes. dfe:
    "preamps" (the deck's circuit: the summers carry the slicers' input stages, no latch; an operating point by
    gmin stepping at every corner) or "noload" (the whole dfe with its clocks held, three latches holding: the
    earlier deck, kept for comparison; it needs run_settled's nodeset and finds no operating point at ss_hot)."""
    if dfe not in ("preamps", "noload"):
        raise ValueError("deck_noise: no noise deck with dfe=%r" % dfe)
    codes = dict(MID)
    lines = frontend(env["header"], env["netlist"], codes, "static",
                     "noise at the even summer's output referred to its input; buffer and summer AC", dfe=dfe)
    lines.append(CSPARAM_VL)
    se, so = ("se", "so") if dfe == "preamps" else ("xdfe.se", "xdfe.so")
    c = control_head()
    for tag, code in (("min", 0), ("mid", MID_CTLE), ("max", 63)):
        c += [
            "* ---- CTLE codes %d / %d ----" % (code, code),
            "let cc = %d" % code,
            "let crs = cc - 8*floor(cc/8)",
            "let ccs = floor(cc/8)",
            set_code("c1rs", "crs"), set_code("c1cs", "ccs"),
            set_code("c2rs", "crs"), set_code("c2cs", "ccs"),
            "noise v(%s_p,%s_n) vdp dec 20 %.4e %.4e" % ((se, se) + F_NOISE),
            "setplot previous",
            "wrdata noise_%s onoise_spectrum" % tag,
            "destroy all",
            "setplot const",
            "ac dec 20 %.4e %.4e" % F_NOISE,
            "let hs = (v(%s_p)-v(%s_n))/(v(bo_p)-v(bo_n))" % (se, se),
            "let hb = (v(bo_p)-v(bo_n))/(v(c2_p)-v(c2_n))",
            "let ho = (v(%s_p)-v(%s_n))/(v(bo_p)-v(bo_n))" % (so, so),
            "wrdata nsum_%s hs hb ho" % tag,
            "destroy all",
            "setplot const",
        ]
    outs = ["noise_%s" % t for t in ("min", "mid", "max")] + ["nsum_%s" % t for t in ("min", "mid", "max")]
    return "\n".join(lines + c + control_tail()) + "\n", outs


# measurements ---------------------------------------------------------------------------------

def meas_ac(env, rd, log):
    text, outs = deck_ac(env)
    txt, wall = ng.run(rd, "ac", text, outs)
    log("ac", wall)
    out = {}
    for st in ("1", "2"):
        for k in ("k", "z_hz", "p1_hz", "p2_hz", "fit_err_db"):
            out["ctle%s_%s" % (st, k)] = []
    for code in range(64):
        a = ng.read_table(os.path.join(rd, "ac_%d" % code), 5, 20)
        fr = a[:, 0]
        for st, col in (("1", 1), ("2", 3)):
            h = a[:, col] + 1j * a[:, col + 1]
            try:
                r = fit.fit_ctle(fr, h)
            except ValueError as exc:
                raise ng.RunError("ctle%s code %d: %s" % (st, code, exc)) from None
            out["ctle%s_k" % st].append(r.k)
            out["ctle%s_z_hz" % st].append(r.fz)
            out["ctle%s_p1_hz" % st].append(r.fp1)
            out["ctle%s_p2_hz" % st].append(r.fp2)
            out["ctle%s_fit_err_db" % st].append(r.err_db)
    out["_notes"] = ["ctle*: AC 10 MHz..15 GHz (20 points a decade), both stages at the code swept (ctle1 loaded by "
                     "ctle2, ctle2 by ugbuf with os_dac and both summers), pads from a 100 ohm source; fit of "
                     "k (1+s/wz)/((1+s/wp1)(1+s/wp2)) to the magnitude in dB (py/ilink/fit.py); a pole beyond "
                     "150 GHz is out of the data's reach and reported at 150 GHz"]
    return out


NOISE_TIP = 0.05                 # pads (V) while the settling pass tips the latches: each holds a decision
# the summers' loads as the notes name them, (even, odd), for each noise deck circuit
LOAD_NOTE = {"preamps": ("loaded by two copies of the error slicer's input stage, epre_dummy, for the even and error "
                         "slicers, no latch", "two epre_dummy, for the odd slicer and its dummy"),
             "noload": ("loaded by the even and error slicers", "the odd slicer and epre_dummy")}
# the preamps circuit against the whole dfe, the same noise deck at tt (docs/failures.md, the ss_hot model bench's
# attempt 5): the data slicers' own input stage is 0.9 mA, rdg 292 ohm, rlp 200 ohm (epre_dummy's is the error
# slicer's 1.6 mA, 300 ohm, 120 ohm: its gain to the collectors 0.33 against 0.52, so less Miller capacitance)
PREAMPS_EFFECT = ("; against the whole dfe (its three latches held) at tt: noise_in_v_rms the same to 6 digits, sum_k "
                  "-0.01 %, sum_p_hz +2.1 % (19.59 against 19.19 GHz; +0.6 % with a copy of the data slicers' own "
                  "input stage in place of epre_dummy for them, so 1.5 % is their smaller preamplifier's larger input "
                  "capacitance), buf_* within 0.1 %")


def meas_noise(env, rd, log, dfe="preamps"):
    """The noise deck (deck_noise) and its figures. dfe "preamps" (the figures' circuit: no latch, so its operating
    point comes from ngspice's own gmin stepping at every corner, with no settling pass) or "noload" (the whole dfe,
    for comparison: the settling pass and its nodeset, no operating point at ss_hot, docs/failures.md)."""
    text, outs = deck_noise(env, dfe)
    notes = []
    if dfe == "preamps":
        txt, wall = ng.run(rd, "noise", text, outs)
    else:
        txt, wall = run_settled(rd, "noise", text, outs, log, tip=NOISE_TIP)
    log("noise", wall)
    tabs = {tag: (ng.read_table(os.path.join(rd, "noise_%s" % tag), 2, 20),
                  ng.read_table(os.path.join(rd, "nsum_%s" % tag), 7, 20)) for tag in ("min", "mid", "max")}
    try:
        nf = meas.noise_figures(tabs, F_FIT)
    except ValueError as exc:
        raise ng.RunError(str(exc)) from None
    vals, rb, rs, ro = nf["vals"], nf["buf"], nf["sum"], nf["odd"]
    out = {"buf_k": rb.k, "buf_p_hz": rb.fp1, "sum_k": rs.k, "sum_p_hz": rs.fp1, "noise_in_v_rms": nf["noise_in_v_rms"]}
    notes.append("buf_*, sum_*: AC at CTLE codes %d/%d, 10 MHz..15 GHz, one-pole fits: buffer error %.2f dB, "
                 "even summer (%s) %.2f dB; the odd summer (%s) k %.4f, pole %.3e Hz, not "
                 "used" % (MID_CTLE, MID_CTLE, rb.err_db, LOAD_NOTE[dfe][0], rs.err_db, LOAD_NOTE[dfe][1],
                           ro.k, ro.fp1))
    notes.append("noise_in_v_rms: .noise at the even summer's output (%s) referred to the summer input by the summer's "
                 "own AC gain, 1 MHz..20 GHz; the worst of CTLE codes 0/0 %.3e, %d/%d %.3e, 63/63 %.3e V rms%s" % (
                     LOAD_NOTE[dfe][0], vals["min"], MID_CTLE, MID_CTLE, vals["mid"], vals["max"],
                     PREAMPS_EFFECT if dfe == "preamps" else ""))
    out["_notes"] = notes
    return out


# the error slicer's threshold at every level code and every trim code, and the slicers' own noise: deck errthr --------
# The preamps circuit (deck_noise's: no latch, an operating point by gmin stepping at every corner) with the error
# slicer's trim DAC and the level DAC on the load nodes of its input stage on the even summer (xpre_x, epre_dummy: the
# error slicer's preamplifier device for device; its o_p / o_n are the slicer's it_p / it_n, reached through the
# instance as xpre_x.o_p / xpre_x.o_n), their code pins through 1 kohm from sources at 0 or vddl as everywhere. The real
# slicer with its DACs and a holding latch finds no operating point (dynamic and true gmin, source stepping and the
# transient op failed at tt), and a DC sweep of a DAC's code fails Newton's method at almost every code step (55 of 64
# points of lvl_dac alone at tt went to gmin stepping; in this circuit each such point cost 2 to 5 s: docs/failures.md).
# So the codes are stepped in one transient from the operating point at the mid codes (found by gmin stepping with the
# servo on): the level code 32, 31 .. 0, back to 32, 33 .. 63 with the error trim at its mid code 64, then the trim
# code 64, 63 .. 0, back to 64, 65 .. 127 with the level at 32 (errthr_schedule); each hold's last 10 % gives its
# code's figure and its settling is checked (charac.hold_tables). A bench servo (bsrv, in series with the pad source, off for the noise runs) moves the pads
# until the stage's outputs are equal, as the lvl_dac bench's servo does at the master's nodes. The threshold at a code
# is the even summer's output there (where the stage's outputs cross, as the static deck reads it), less the servo's
# residual (o_p - o_n) over the stage's gain. The master behind the stage (an undegenerated pair on it_p / it_n, its own
# tail) adds no offset at a corner without mismatch (it is balanced where they cross); its base currents (about 1 uA a
# side) are left out.
# the servo's DC gain (V at the pads per V at the stage's outputs) and its limit (V): at 100 V/V the DC sweeps this deck
# once ran took half the CPU of 1000 V/V at ff_cold (24.5 against 49 s, one core) and every threshold was within 0.09 mV
# (the residual, up to 4 mV at the stage's outputs at ss_hot, is taken off by the stage's gain)
ERR_SERVO = (100.0, 1.0)
ERR_CTLE = 0                            # CTLE codes 0/0, as in the static deck
ERR_STAGE = "xpre_x"                    # the error slicer's input stage in the preamps circuit


# the transient's holds: each code T_ERR_HOLD, a code after a jump (back to the mid code) T_ERR_JUMP. A slow tail (a
# level code step's threshold still moving by about 1 % of the step some 10 ns after it, the stages' self-heating) left
# each code of a walk behind by its predecessors' tails: with 4 ns a code the level's shifts were off the real DACs' DC
# operating points by up to -0.44 mV (down) and +0.95 mV (up) at tt, with 20 ns within 0.03 mV at the 12 codes checked
# (docs/failures.md). With the 7-bit error trim (320 uA) at ss_cold, trim code 112's threshold still moved by 0.031 of
# a mean step over the last 30 % of a 20 ns hold (0.02 allowed): 40 ns a code. The code sources step with 300 ps edges (each pin's 1 kohm and its gate's charge are far
# faster); the servo's pole (ERR_SERVO_TAU) puts the loop's crossover near 0.7 GHz (its DC loop gain about 23 at
# ss_hot), well under the chain's poles. The figures are read where the circuit has settled, so the time step is let
# grow (ERR_TRTOL, ERR_MAXSTEP): a settled hold costs a few points, and the whole transient about 2,200 at tt.
T_ERR_HOLD = 40e-9
T_ERR_JUMP = 80e-9
T_ERR_FIRST = 0.3e-9                    # the first hold (mid codes, from the operating point) starts here
ERR_SERVO_TAU = 5e-9
ERR_SETTLE_LSB = 0.02                   # a hold's threshold may move by this much of its list's mean step over its last 30 %
ERR_BACK_V = 0.1e-3                     # the mid code's threshold after the jump back from code 0 against its first (V)
ERR_EDGE = 300e-12                      # the code sources' edges
ERR_MAXSTEP = 10e-9                     # the transient's largest time step
ERR_TRTOL = 40                          # ngspice's truncation error factor (its default 7)


def errthr_schedule():
    """The errthr transient's codes: the level code 32, 31 .. 0, 32, 33 .. 63 with the error slicer's trim at its mid
    code 64, then the trim code 64, 63 .. 0, 64, 65 .. 127 with the level at its mid code 32 (each bus its own width and
    mid code, BUSES and MID). Returns ({bus: [(code, t0, t1), ..]}, {pin: Pwl}, t_stop)."""
    width = dict(BUSES)
    bits = {"%s%d" % (bus, k): Pwl((MID[bus] >> k) & 1, edge=ERR_EDGE) for bus in ("lvl", "trimx")
            for k in range(width[bus])}
    holds = {}
    t = T_ERR_FIRST
    cur = {"lvl": MID["lvl"], "trimx": MID["trimx"]}
    for bus in ("lvl", "trimx"):
        holds[bus] = []
        mid, n = MID[bus], 1 << width[bus]
        for code in list(range(mid, -1, -1)) + list(range(mid, n)):
            jump = abs(code - cur[bus]) > 1 or (bus == "trimx" and not holds[bus] and cur["lvl"] != MID["lvl"])
            if bus == "trimx" and cur["lvl"] != MID["lvl"]:
                for k in range(width["lvl"]):
                    bits["lvl%d" % k].set(t, (MID["lvl"] >> k) & 1)
                cur["lvl"] = MID["lvl"]
            for k in range(width[bus]):
                bits["%s%d" % (bus, k)].set(t, (code >> k) & 1)
            cur[bus] = code
            dt = T_ERR_JUMP if jump else T_ERR_HOLD
            holds[bus].append((code, t, t + dt))
            t += dt
    return holds, bits, t + 0.1e-9


def deck_errthr(env):
    """The error slicer's threshold per level and trim code (one transient: the real DACs' code pins stepped, a servo on
    the pads) and the .noise at its input stage's outputs. Returns (text, outputs, holds)."""
    codes = dict(MID)
    codes.update({"c1rs": ERR_CTLE, "c1cs": ERR_CTLE, "c2rs": ERR_CTLE, "c2cs": ERR_CTLE})
    lines = frontend(env["header"], env["netlist"], codes, "static",
                     "the error slicer's threshold at every level and trim code (one transient) and its input stage's "
                     "own noise", dfe="preamps")
    o_p, o_n = ERR_STAGE + ".o_p", ERR_STAGE + ".o_n"
    if not any(l.split()[:1] == [ERR_STAGE] for l in lines):
        raise ValueError("deck_errthr: the preamps circuit has no %s" % ERR_STAGE)
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0] == "vdp":
            if f[1:3] != ["sip", "cmi"]:
                raise ValueError("deck_errthr: the pad source is %r" % ln)
            out += ["* the pad source in series with the threshold servo (bench only, on while ven = 1): it moves the pads",
                    "* until the error slicer's input stage's outputs are equal, %g V/V at DC with one pole (%.1f ns: rsv,"
                    % (ERR_SERVO[0], ERR_SERVO_TAU * 1e9),
                    "* csv), limited to +-%.2f V" % ERR_SERVO[1],
                    "vdp sip srv " + " ".join(f[3:]),
                    "ven en 0 1",
                    "bsvi nsv 0 i = %.6g * (v(%s) - v(%s))" % (ERR_SERVO[0] / 1e3, o_p, o_n),
                    "rsv nsv 0 1k",
                    "csv nsv 0 %.4gp" % (ERR_SERVO_TAU / 1e3 * 1e12),
                    "bsrv srv cmi v = v(en) * %.4f * tanh(v(nsv) / %.4f)" % (ERR_SERVO[1], ERR_SERVO[1])]
        else:
            out.append(ln)
    lines = out
    holds, bits, t_stop = errthr_schedule()
    lines += ["* the error slicer's trim DAC and the level DAC on its input stage's load nodes (the slicer's it_p / it_n)",
              ("xtrx %s %s %s vb vddl vcc 0 trim_dac %s" % (pins("trimx"), o_p, o_n, dfe_params("xtrx"))).rstrip(),
              ("xlvl %s %s %s vb vddl vcc 0 lvl_dac %s" % (pins("lvl"), o_p, o_n, dfe_params("xlvl"))).rstrip(),
              "* their code pins through 1 kohm from sources at 0 or vddl, stepped through the codes (%.0f ps edges);"
              % (ERR_EDGE * 1e12),
              "* at the operating point (t = 0) each at its mid code (the level %d, the trim %d)"
              % (MID["lvl"], MID["trimx"])]
    for pin, pw in bits.items():
        lines += ["vc_%s s_%s 0 %s" % (pin, pin, pw.text(lambda b: "{vddl}" if b else "0")),
                  "rc_%s s_%s %s 1k" % (pin, pin, pin)]
    vals = "v(se_p)-v(se_n) v(%s)-v(%s) v(sip)-v(sin)" % (o_p, o_n)
    c = [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=10",
         "* the level code stepped, the error slicer's trim at mid; then its trim, the level at mid; each from the mid",
         "* code down, back to mid and up, from the operating point at the mid codes with the servo on",
         NOOPITER,
         "option method=gear gmin=1e-10 trtol=%g" % ERR_TRTOL,
         "tran 5p %.6e 0 %.4e" % (t_stop, ERR_MAXSTEP),
         "wrdata errthr.txt %s" % vals,
         "destroy all",
         "alter ven dc = 0",
         "* the input stage's own noise: .noise at its outputs and at the even summer's output, pads at 0, codes at mid",
         "noise v(%s,%s) vdp dec 20 %.4e %.4e" % ((o_p, o_n) + F_NOISE),
         "setplot previous",
         "wrdata sln_o onoise_spectrum",
         "destroy all",
         "noise v(se_p,se_n) vdp dec 20 %.4e %.4e" % F_NOISE,
         "setplot previous",
         "wrdata sln_s onoise_spectrum",
         "destroy all",
         "ac dec 20 %.4e %.4e" % F_NOISE,
         "let hp = (v(%s)-v(%s))/(v(se_p)-v(se_n))" % (o_p, o_n),
         "wrdata sln_h hp",
         "destroy all"]
    outs = ["errthr.txt", "sln_o", "sln_s", "sln_h"]
    return "\n".join(lines + c + control_tail()) + "\n", outs, holds


def meas_errthr(env, rd, log):
    """deck_errthr: the error slicer's threshold at d at every level code (its trim at mid) and at every trim code (the
    level at mid), each hold's settling checked, and the input stage's own noise referred to d (slicer_noise_v_rms)."""
    text, outs, holds = deck_errthr(env)
    txt, wall = ng.run(rd, "errthr", text, outs)
    log("errthr", wall)
    h = ng.read_table(os.path.join(rd, "sln_h"), 3, 20)
    a = ng.read_table(os.path.join(rd, "errthr.txt"), 4, 100)
    n_o = ng.read_table(os.path.join(rd, "sln_o"), 2, 20)
    n_s = ng.read_table(os.path.join(rd, "sln_s"), 2, 20)
    width = dict(BUSES)
    try:
        thr = meas.errthr_figures(h, a, n_o, n_s, holds, ERR_SERVO[1], ERR_SETTLE_LSB, ERR_BACK_V,
                                  mid={b: MID[b] for b in ("lvl", "trimx")},
                                  n={b: 1 << width[b] for b in ("lvl", "trimx")})
    except ValueError as exc:
        raise ng.RunError(str(exc)) from None
    hp, sln, whole, at_d = thr["hp"], thr["sln"], thr["whole"], thr["at_d"]
    res = {"_thr_lvl_dc": thr["lvl"], "_thr_trimx_dc": thr["trimx"], "slicer_noise_v_rms": sln}
    res["_notes"] = [
        "errthr (lvl_v, trimx_v): the error slicer's threshold at d at every level code (its trim at mid) and at every "
        "trim code (the level at mid) from one transient of the preamps circuit (the noise deck's, CTLE %d/%d, tap 0) "
        "with the error slicer's input stage (epre_dummy, its preamplifier device for device) carrying the real level "
        "DAC and the error slicer's trim DAC, their code pins through 1 kohm from sources at 0 or vddl stepped through "
        "the codes (each code from the mid code down, back to mid, then up; %.1f ns a code, %.1f ns after a jump); a "
        "bench servo (%g V/V at DC, one pole at %.1f ns, +-%.2f V) on the pads holds the stage's outputs equal; each "
        "code's figure the mean of its hold's last 10 %%, whose threshold moved by at most %.3f / %.3f of a mean step "
        "(level code %d / trim code %d) over its last 30 %% (%.2f allowed); the mid code read again after the "
        "code 0 hold within %.3f / %.3f mV; threshold = d less the residual over the stage's gain %.4f (residual at "
        "most %.3f / %.3f mV at the stage's outputs; pads within %.3f .. %.3f V for the level); %.4e V at level code 0, "
        "%.4e at %d, %.4e at %d; %.4e V at trim code 0, %.4e at %d, %.4e at %d; the real slicer with its DACs and "
        "holding latch "
        "found no operating point, and a DC sweep of the DACs' code pins went to gmin stepping at almost every code "
        "(docs/failures.md)"
        % (ERR_CTLE, ERR_CTLE, T_ERR_HOLD * 1e9, T_ERR_JUMP * 1e9, ERR_SERVO[0], ERR_SERVO_TAU * 1e9, ERR_SERVO[1],
           thr["lvl_settle"][0], thr["trimx_settle"][0], thr["lvl_settle"][1], thr["trimx_settle"][1],
           ERR_SETTLE_LSB, thr["lvl_back"] * 1e3, thr["trimx_back"] * 1e3, hp, thr["lvl_res"] * 1e3,
           thr["trimx_res"] * 1e3, thr["lvl_pads"][0], thr["lvl_pads"][1], thr["lvl"][0], thr["lvl"][MID["lvl"]],
           MID["lvl"], thr["lvl"][-1], len(thr["lvl"]) - 1, thr["trimx"][0], thr["trimx"][MID["trimx"]],
           MID["trimx"], thr["trimx"][-1], len(thr["trimx"]) - 1),
        "slicer_noise_v_rms: the error slicer's input stage's own noise referred to d (with the level and trim DACs at "
        "their mid codes on its loads, pads at 0): .noise at its outputs (o_p - o_n) less the even summer's output "
        "noise carried through the stage's gain, referred back by that gain, integrated %.0e .. %.0e Hz: %.4e V rms "
        "(the whole output noise referred to d %.4e V rms, the summer's at d %.4e V rms, CTLE %d/%d); taken for every "
        "slicer: the data slicers' input stage (0.9 mA, rdg 292 ohm, rlp 200 ohm, gain 0.52 against 0.33) is not in "
        "the deck, nor is the master's input pair behind either stage" % (
            F_NOISE[0], F_NOISE[1], sln, whole, at_d, ERR_CTLE, ERR_CTLE),
    ]
    return res


THR_LEVELS = np.round(np.arange(-0.45, 0.4501, 0.05), 4)  # pad levels (V differential) of the threshold sweep
OS_CODES = (1, 64, 127)          # os codes run in the chain (dc vcode_os 1 127 63)
THR_CODES = (1, 64, 127)         # trim codes run at the even slicer
# level codes run at the error slicer, in the same slots as THR_CODES: at ss_hot the threshold at level code 63 lay
# beyond the summer's output swing (-0.30 .. +0.26 V with +-0.45 V at the pads), so that no pad level crossed it;
# codes 8 and 56 stayed within it (about +-0.21 V at tt), the codes beyond come from the DAC's current; with the
# summer's gain 2 dB lower (dfe_sum at 2 x 0.5 mA) level code 56 lay beyond the swing at ss_hot (no pad level
# crossed it), so the codes run are 12 and 52
LVL_CODES = (12, 32, 52)
# the threshold slots' codes, a group of pad levels each: the even and odd trims at five codes (1, 64, 127, 32, 96 of
# the 7-bit range), the level at LVL_CODES with the error slicer's trim at its mid code 64, then the error slicer's own
# trim at 1 and 127 with the level at its mid code 32 (each slicer's trim DAC and preamplifier are its own, so the three
# run side by side in the same slots); group 1 holds every mid code
THR_GROUPS = (
    {"trime": 1, "trimo": 1, "lvl": LVL_CODES[0], "trimx": 64},
    {"trime": 64, "trimo": 64, "lvl": LVL_CODES[1], "trimx": 64},
    {"trime": 127, "trimo": 127, "lvl": LVL_CODES[2], "trimx": 64},
    {"trime": 32, "trimo": 32, "lvl": 32, "trimx": 1},
    {"trime": 96, "trimo": 96, "lvl": 32, "trimx": 127},
)
# (figure, the groups it is read in, the summer output's waveform, the slicer's preamplifier waveform, the bus; the
# waveforms as charac_meas.static_figures names them: se / so the even / odd summer's output, ite / ito the even / odd
# data slicer's preamplifier outputs, itx the error slicer's)
THR_READS = (("trim", (0, 1, 2, 3, 4), "se", "ite", "trime"), ("trimo", (0, 1, 2, 3, 4), "so", "ito", "trimo"),
             ("lvl", (0, 1, 2), "se", "itx", "lvl"), ("trimx", (3, 1, 4), "se", "itx", "trimx"))
# h1 is measured at one tap code, TAP_H1, held from the deck's start (its settling pass brings the tap DAC up):
# the tap DAC follows a code step only over several ns (at tt, after 1 ns at code 0 no h1 at all within 3 ns at
# codes 21 to 63; from code 1 up to 63 in 1.5 ns steps still moving by 10 %% a slot), so h1 per code is h1 at TAP_H1
# scaled by the DAC's own current per code (h1 = I_tap * RL times the tap pair's steering, linear in the current)
TAP_H1 = 32
TAP_IDLE = 0                     # the tap code while the thresholds are measured (no feedback)
DEC_AMP = 0.45                   # pads (V) while a clock pulse sets the odd decision (main path > h1 at TAP_H1)
T_TAP_OFF = 6e-9                 # from TAP_H1 to TAP_IDLE before the first threshold


def deck_os(env):
    codes = dict(MID)
    lines = frontend(env["header"], env["netlist"], codes, "static", "os_dac at ugbuf's output, pads at 0 V",
                     dfe="sums", swept={"os": "os"})
    c = control_head() + [
        "op",
        "let vbp = v(bo_p)",
        "let vbn = v(bo_n)",
        "echo \"R vnode 0 $&vbp $&vbn\"",
        "destroy all",
        "dc vcode_os %d %d %d" % (OS_CODES[0], OS_CODES[-1], OS_CODES[1] - OS_CODES[0]),
        "wrdata dc_os.txt v(bo_p)-v(bo_n) v(ncode_os)",
    ]
    return "\n".join(lines + c + control_tail()) + "\n", ["dc_os.txt"]


T_EDGE = 150e-12
T_THR_SETTLE = 0.5e-9
T_THR_LEVEL = 0.3e-9
T_TAP = 1.5e-9
T_DEC = 1.2e-9


class Pwl:
    """Piecewise-linear source built in time order, each change a T_EDGE ramp."""

    def __init__(self, v0, edge=None):
        self.t = [0.0]
        self.v = [v0]
        self.edge = edge or T_EDGE

    def set(self, t, v):
        if v == self.v[-1]:
            return
        if t <= self.t[-1]:
            raise ValueError("pwl: time does not increase")
        self.t += [t, t + self.edge]
        self.v += [self.v[-1], v]

    def text(self, vexpr):
        return "pwl(%s)" % " ".join("%.5e %s" % (t, vexpr(v)) for t, v in zip(self.t, self.v))


def static_schedule(t_first=0.3e-9):
    """Slots of the static transient: (kind, index, t0, t1, codes, pad level).

    First h1 at tap code TAP_H1 (the deck's code from its start, so the settling pass brings the tap DAC
    up): the odd decision set to +1, -1, +1 by one clock pulse each with +-DEC_AMP at the pads (the main
    path outweighs h1), each held for T_TAP with the pads at 0. Then the tap code goes to TAP_IDLE and,
    after T_TAP_OFF, the thresholds: per trim / level code the pad levels THR_LEVELS."""
    slots = []
    t = t_first
    for k, sign in enumerate((1, -1, 1)):
        slots.append(("dec", (k, sign), t, t + T_DEC, {}, DEC_AMP * sign))
        t += T_DEC
        slots.append(("tap", (k, sign), t, t + T_TAP, {}, 0.0))
        t += T_TAP
    for i, grp in enumerate(THR_GROUPS):
        for j, lev in enumerate(THR_LEVELS):
            t1 = t + (T_THR_SETTLE if j == 0 else 0.0) + (T_TAP_OFF if i == j == 0 else 0.0) + T_THR_LEVEL
            slots.append(("thr", (i, j), t, t1, dict(grp, tap=TAP_IDLE), float(lev)))
            t = t1
    return slots, t


def deck_static(env, t_first=0.3e-9, uic=False):
    """Thresholds per trim / level code and h1 per tap code, in one transient with the clocks held (uic: from the
    initial conditions the deck is given, the first slot at t_first)."""
    slots, t_stop = static_schedule(t_first)
    codes = dict(MID)
    codes.update({"c1rs": 0, "c1cs": 0, "c2rs": 0, "c2cs": 0, "tap": TAP_H1})
    bits = {}
    for bus, width in BUSES:
        for k in range(width):
            bits["%s%d" % (bus, k)] = Pwl((codes[bus] >> k) & 1)
    pad = Pwl(0.0)
    ck = Pwl(0, edge=20e-12)
    for kind, idx, t0, t1, cset, lev in slots:
        for bus in ("trime", "trimo", "trimx", "lvl", "tap"):
            cd = cset.get(bus, codes[bus])
            for k in range(dict(BUSES)[bus]):
                bits["%s%d" % (bus, k)].set(t0, (cd >> k) & 1)
        pad.set(t0, lev)
        if kind == "dec":
            ck.set(t0 + 0.4e-9, 1)           # one clock pulse: the odd slicer samples the input
            ck.set(t0 + 0.5e-9, 0)
            pad.set(t0 + 0.7e-9, 0.0)
    lines = frontend(env["header"], env["netlist"], codes, "static",
                     "slicer thresholds per trim / level code and h1 per tap code (clocks held, one pulse sets "
                     "the odd decision)", dfe="noload", src="pwl(0 0)")
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0].startswith("vc_") and f[0][3:] in bits:
            pin = f[0][3:]
            out.append("vc_%s s_%s 0 %s" % (pin, pin, bits[pin].text(lambda b: "{vddl}" if b else "0")))
        elif f and f[0] == "vdp":
            out.append("vdp sip cmi " + pad.text(lambda v: "%.4f" % v))
        elif f and f[0] == "vck_p":
            out.append("vck_p ck_pe 0 " + ck.text(lambda b: "{vdd}" if b else "{vdd-0.3}"))
        elif f and f[0] == "vck_n":
            out.append("vck_n ck_ne 0 " + ck.text(lambda b: "{vdd-0.3}" if b else "{vdd}"))
        else:
            out.append(ln)
    nodes = ("v(xdfe.se_p)-v(xdfe.se_n) v(xdfe.ite_p)-v(xdfe.ite_n) v(xdfe.itx_p)-v(xdfe.itx_n) v(do_p)-v(do_n) "
             "v(xdfe.itape) v(xdfe.ite_p) v(xdfe.ite_n) v(xdfe.itx_p) v(xdfe.itx_n) v(xdfe.so_p)-v(xdfe.so_n) "
             "v(xdfe.ito_p)-v(xdfe.ito_n)")
    c = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        "* Gear, reltol 1e-4 and gmin 1e-10: the trapezoidal rule, and Gear without the gmin, met a collapsed",
        "* time step at a code change",
        "option method=gear reltol=1e-4 gmin=1e-10",
        "save v(xdfe.se_p) v(xdfe.se_n) v(xdfe.ite_p) v(xdfe.ite_n) v(xdfe.itx_p) v(xdfe.itx_n) v(do_p) v(do_n) "
        "v(xdfe.itape) v(xdfe.so_p) v(xdfe.so_n) v(xdfe.ito_p) v(xdfe.ito_n)",
        "tran 10p %.4e 0 50p%s" % (t_stop, " uic" if uic else ""),
        "wrdata static.txt %s" % nodes,
    ]
    return "\n".join(out + c + control_tail()) + "\n", ["static.txt"], slots


T_DAC = 2.8e-9                  # one slot of the DAC transient: one os code; a trim or level code holds two (DAC_PER)
# (at ss_cold a level DAC's major carry still moved by 2.3 LSB, an os carry by 1.1 LSB, over the last 30 % of a
# 2.2 ns code)

# The DACs alone: key -> (code bus, codes, instance and output-source lines from the load voltages vn, the current
# (ngspice expression), its sign: positive is the direction the DAC's figure takes positive)
DAC_BUS = {"os": "os", "tap": "tap", "trim": "trime", "lvl": "lvl", "trimx": "trimx"}
DAC_CODES = {"os": 128, "tap": 64, "trim": 128, "lvl": 64, "trimx": 128}
# slots a code in the dacs transient (T_DAC each): os one, the others two; a deck runs as many slots as its longest DAC
# needs (the os deck 128, the trim and level deck 256: the 7-bit trims' 128 codes), a DAC with fewer holding its last
# code to the end
DAC_PER = {"os": 1, "tap": 2, "trim": 2, "lvl": 2, "trimx": 2}
# the settling check's LSB in the dacs transient: the DAC's largest current over this many codes
# (charac_meas.dac_slots): the offset-binary trim and level DACs' own code counts (their largest current is half their
# codes' steps, so the LSB is half a step), os 64 (its largest current is 64 of its steps: one step)
DAC_LSB_CODES = {"os": 64, "trim": 128, "lvl": 64, "trimx": 128}
DAC_CUR = {"os": ("i(von)-i(vop)", 1), "tap": ("i(vtp)", -1), "trim": ("i(vtrn)-i(vtrp)", 1),
           "trimx": ("i(vtxn)-i(vtxp)", 1),
           "lvl": ("i(vlvn)-i(vlvp)", 1)}


def dfe_params(inst):
    """The instance parameters (name=value words after the subcircuit's name) of instance inst in parents/dfe.sp, as
    one string ("" when it has none); raises when the dfe has no such instance."""
    for ln in open(os.path.join(ROOT, "parents", "dfe.sp")):
        f = ln.split()
        if f and f[0] == inst:
            return " ".join(w for w in f[1:] if "=" in w)
    raise ValueError("parents/dfe.sp has no instance %s" % inst)


def dac_lines(key, vn):
    """The DAC's instance and the bench sources that hold its outputs at its loads' voltages (vn)."""
    if key == "os":
        return ["xos %s nop non vb vddl vcc 0 os_dac" % pins("os"),
                "vop nop 0 %.6f" % vn["bo_p"], "von non 0 %.6f" % vn["bo_n"]]
    if key == "tap":
        return ["xtap %s ntap vb vddl vcc 0 tap_dac" % pins("tap"), "vtp ntap 0 %.6f" % vn["itap"]]
    if key == "trim":
        return ["xtr %s ntrp ntrn vb vddl vcc 0 trim_dac" % pins("trime"),
                "vtrp ntrp 0 %.6f" % vn["ite_p"], "vtrn ntrn 0 %.6f" % vn["ite_n"]]
    if key == "lvl":
        return ["xlv %s nlvp nlvn vb vddl vcc 0 lvl_dac" % pins("lvl"),
                "vlvp nlvp 0 %.6f" % vn["itx_p"], "vlvn nlvn 0 %.6f" % vn["itx_n"]]
    if key == "trimx":
        # the error slicer's own trim DAC, with the dfe's instance parameters for it (xtrx)
        return [("xtx %s ntxp ntxn vb vddl vcc 0 trim_dac %s" % (pins("trimx"), dfe_params("xtrx"))).rstrip(),
                "vtxp ntxp 0 %.6f" % vn["itx_p"], "vtxn ntxn 0 %.6f" % vn["itx_n"]]
    raise ValueError("no DAC %r" % key)


# DACs whose current per code comes from a DC sweep of the DAC alone (deck dc_<key>) instead of the dacs
# transient, and why. The tap DAC, swept upwards from code 0 in 5.6 ns codes, still moved by 0.79 LSB (code 7, tt)
# and 0.73 LSB (code 8, ss_cold) over the last 30 % of a code (its output mirror's gates charge from the code's own
# current, slow at the low codes), over the 0.5 LSB the transient's settling check allows; swept downwards, its
# current fell to zero so slowly that code 0 read 7 % of full scale. Its per-code figure is a static one (tap_v:
# h1 with the decision held), which a DC sweep gives exactly; the DAC alone has no latch, so its DC converges.
DC_DACS = {"tap": "swept upwards from code 0 in the dacs transient (5.6 ns a code) it still moved by 0.79 LSB over "
                  "a code's last 30 % at code 7 (tt), and against this DC sweep it read no current at all at codes 1 "
                  "to 6 (7.9 LSB low at code 6, tt), which the settling check could not see: from no current its "
                  "output mirror's gates charge from the code's own current, over many ns at the low codes"}
TRAN_DACS = tuple(k for k in ("os", "tap", "trim", "lvl", "trimx") if k not in DC_DACS)
# the transient's decks: os alone (a code every 2.8 ns, 128 slots) and the trim and level DACs together (every 5.6 ns,
# 256 slots), side by side; with the 6-bit trims (both decks 128 slots) the same per-code currents (within 0.001 LSB
# at tt) as one deck of all three, 53 CPU s instead of 72
TRAN_GROUPS = tuple(g for g in (tuple(k for k in ("os",) if k in TRAN_DACS),
                                tuple(k for k in ("tap", "trim", "lvl", "trimx") if k in TRAN_DACS)) if g)
DC_NODES = {"os": ("bo_p", "bo_n"), "tap": ("itap",), "trim": ("ite_p", "ite_n"), "lvl": ("itx_p", "itx_n"),
            "trimx": ("itx_p", "itx_n")}


def dac_code(key, j):
    """The code of slot j in the dacs deck for DAC key: j // DAC_PER[key], held at its last code past its own slots: os
    j (0..127); tap, trim and level j // 2 (two slots a code: from code 0, where no current flows, the tap DAC comes up
    slowly: codes 11 to 15 still moved by up to 2.1 LSB at the end of 2.2 ns slots at tt; swept downwards instead, its
    current fell to zero so slowly that code 0 read 7 % of full scale, which put a false h1 of 22 mV at tap code 0 and
    failed the logic's offset phase): the trims 0..127 over 256 slots, the level 0..63 over the first 128."""
    return min(j // DAC_PER[key], DAC_CODES[key] - 1)


def dac_n_slots(keys):
    """The slots of a dacs deck of the DACs in keys: its longest DAC's codes times its slots a code."""
    return max(DAC_CODES[k] * DAC_PER[k] for k in keys)


def dac_head(env, title):
    return [
        "* ilinkctlerx characterisation: %s" % title,
        ".include %s" % env["header"],
        ".include %s" % env["netlist"],
        "vcc vcc 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "iref vcc iref 100u",
        "xbias iref vb vcm vcc vddl 0 bias",
    ]


def deck_dacs(env, vn, keys=TRAN_DACS, out="dacs.txt"):
    """The DACs in keys alone, their outputs held at the voltages their loads give them (from the chain decks), every
    code in one transient of dac_n_slots(keys) slots: slot j holds DAC key's code dac_code(key, j) (os code j, tap,
    trim and level code j // 2, a DAC past its codes at its last one)."""
    n = dac_n_slots(keys)
    bits = {}
    for key in keys:
        bus = DAC_BUS[key]
        for k in range(dict(BUSES)[bus]):
            bits["%s%d" % (bus, k)] = Pwl((dac_code(key, 0) >> k) & 1, edge=30e-12)
    for j in range(n):
        t0 = 0.2e-9 + j * T_DAC
        for key in keys:
            bus = DAC_BUS[key]
            cd = dac_code(key, j)
            for k in range(dict(BUSES)[bus]):
                bits["%s%d" % (bus, k)].set(t0, (cd >> k) & 1)
    t_stop = 0.2e-9 + n * T_DAC
    lines = dac_head(env, "the output currents of %s per code, stepped in one transient" % ", ".join(keys))
    lines += ["* (outputs held by bench sources at the load voltages found in the chain decks; code pins",
              "* through 1 kohm from sources stepping between 0 and vddl with 30 ps edges)"]
    for pin, pw in bits.items():
        lines += ["vc_%s s_%s 0 %s" % (pin, pin, pw.text(lambda b: "{vddl}" if b else "0")),
                  "rc_%s s_%s %s 1k" % (pin, pin, pin)]
    for k in keys:
        lines += dac_lines(k, vn)
    c = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        NOOPITER,
        "option method=gear gmin=1e-10",
        "tran 5p %.4e 0 200p" % t_stop,
        "wrdata %s %s" % (out, " ".join(DAC_CUR[k][0] for k in keys)),
    ]
    return "\n".join(lines + c + control_tail()) + "\n", [out], t_stop


def deck_dac_dc(env, vn, key):
    """One DAC alone, its outputs held at its loads' voltages (vn), its output current at every code from a DC
    sweep of the code (the code's pins decoded from vcode_<bus> by behavioural sources at 0 or vddl, each through
    1 kohm, as in the chain decks' swept codes). No latch in the deck: each point converges from the one before."""
    bus = DAC_BUS[key]
    n = DAC_CODES[key]
    lines = dac_head(env, "the output current of %s per code, a DC sweep of the DAC alone" % key)
    lines += ["* the DAC's output(s) held by bench sources at the voltages of its real loads (the chain decks'",
              "* operating point)"]
    lines += code_lines(dict(MID, **{bus: 0}), swept={bus: bus})
    keep = []
    for ln in lines:
        f = ln.split()
        if f and f[0][:3] in ("vc_", "rc_", "bc_") and not f[0][3:].rstrip("0123456789") == bus:
            continue
        keep.append(ln)
    keep += dac_lines(key, vn)
    c = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        "dc vcode_%s 0 %d 1" % (bus, n - 1),
        "wrdata dc_%s.txt %s v(ncode_%s)" % (key, DAC_CUR[key][0], bus),
    ]
    return "\n".join(keep + c + control_tail()) + "\n", ["dc_%s.txt" % key]


def _codes_col(a, codes, name):
    if a.shape[0] != len(codes) or not np.allclose(a[:, -1], codes, atol=1e-6):
        raise ng.RunError("%s: the points are not the codes %s" % (name, list(codes)))


# pads (V) while the tap decks' settling pass tips the latches: the even and error slicers decide it (a latch
# left metastable kept Newton from the operating point), the odd slicer's own trim (+-22 mV at d) outweighs it
TAP_TIP = 0.004


def meas_codes(env, rd, log):
    vn = {}
    text, outs = deck_os(env)
    txt, wall = ng.run(rd, "dc_os", text, outs)
    log("dc_os", wall)
    v = ng.need(ng.results(txt, "vnode"), 1, "vnode")[0]
    vn["bo_p"], vn["bo_n"] = v
    a = ng.read_table(os.path.join(rd, "dc_os.txt"), 3, 1)
    _codes_col(a, OS_CODES, "dc_os")
    os_run = a[:, 1]
    # thresholds per trim / level code and h1 per tap code: one transient with the clocks held (a DC sweep
    # of the whole dfe found no point: each code step is a jump that Newton's method does not follow from
    # the point before, and gmin / source stepping lose the holding latches' states)
    text, outs, slots = deck_static(env)
    txt, wall = run_settled(rd, "static", text, outs, log, tip=TAP_TIP,
                            ic_deck=lambda: deck_static(env, t_first=T_UIC_WAIT, uic=True)[0], trap_retry=True)
    log("static", wall)
    if STARTS["static"] == "uic":
        slots = static_schedule(T_UIC_WAIT)[0]
    a = ng.read_table(os.path.join(rd, "static.txt"), 12, 100)
    # the static deck's wrdata columns (deck_static's nodes, in order) by name
    wave = {name: a[:, col] for name, col in (("se", 1), ("ite", 2), ("itx", 3), ("qo", 4), ("itap", 5), ("ite_p", 6),
                                              ("ite_n", 7), ("itx_p", 8), ("itx_n", 9), ("so", 10), ("ito", 11))}
    try:
        st = meas.static_figures(a[:, 0], wave, slots, THR_GROUPS, THR_READS, THR_LEVELS.size)
    except ValueError as exc:
        raise ng.RunError("static: %s" % exc) from None
    vn.update(st["vn"])
    h1_at, qswing, drift, gain = st["h1"], st["qswing"], st["drift"], st["gain"]
    thr_run, thr_codes = st["thr_run"], st["thr_codes"]
    # the DACs' transients (TRAN_GROUPS, one deck each) and each DAC of DC_DACS in its own DC sweep: independent
    # runs, side by side
    def tran(keys):
        def f():
            name = "dacs_" + "_".join(keys)
            text, outs, _ = deck_dacs(env, vn, keys, out=name + ".txt")
            txt, wall = ng.run(rd, name, text, outs)
            log(name, wall)
            return ng.read_table(os.path.join(rd, outs[0]), 1 + len(keys), 100)
        return f

    def dc(key):
        def f():
            text, outs = deck_dac_dc(env, vn, key)
            txt, wall = ng.run(rd, "dc_" + key, text, outs)
            log("dc_" + key, wall)
            return ng.read_table(os.path.join(rd, outs[0]), 3, DAC_CODES[key])
        return f
    # the error slicer's threshold at every level and trim code and its input stage's own noise (deck errthr: the real
    # DACs, needing nothing from the runs before) beside them
    runs = parallel([tran(g) for g in TRAN_GROUPS] + [dc(k) for k in DC_DACS] + [lambda: meas_errthr(env, rd, log)])
    tabs, err = runs[:-1], runs[-1]
    cur = {}
    settle = 0.0
    for keys, a in zip(TRAN_GROUPS, tabs):
        for col, key in enumerate(keys, 1):
            # slot j of the deck holds code dac_code(key, j): os one slot a code, the others two
            try:
                cur[key], (m, _) = meas.dac_slots(a[:, 0], a[:, col], DAC_CUR[key][1], DAC_CODES[key],
                                                  DAC_CODES[key] * DAC_PER[key], 0.2e-9, T_DAC, name=key,
                                                  lsb_codes=DAC_LSB_CODES[key])
            except ValueError as exc:
                raise ng.RunError("dacs: %s" % exc) from None
            settle = max(settle, m)
    dc_notes = []
    for key, tab in zip(DC_DACS, tabs[len(TRAN_GROUPS):]):
        try:
            cur[key] = meas.dc_currents(tab, DAC_CODES[key], DAC_CUR[key][1])
        except ValueError as exc:
            raise ng.RunError("dc_%s: %s" % (key, exc)) from None
        c = cur[key]
        dc_notes.append("%s: current per code from a DC sweep of the DAC alone (deck dc_%s, outputs held at %s), not "
                        "from the dacs transient, because %s; %.4e A at code 0, %.4e A at code 1, %.4e A at code %d, "
                        "%.4e A at code %d" % (key, key, ", ".join("%.4f V" % vn[n] for n in DC_NODES[key]),
                                               DC_DACS[key], c[0], c[1], c[len(c) // 2], len(c) // 2, c[-1],
                                               len(c) - 1))
    # os_v, tap_v and each slicer's threshold at d per code (the run codes' figures through the DAC's current),
    # absolute: the mid code's threshold is the slicer's offset (charac_meas.slicer_lists, in main with the summer's gain)
    try:
        res = meas.code_lists(cur, OS_CODES, os_run, h1_at, TAP_H1, thr_codes, thr_run)
    except ValueError as exc:
        raise ng.RunError("codes: %s" % exc) from None
    res["_thr_lvl_dc"], res["_thr_trimx_dc"] = err.pop("_thr_lvl_dc"), err.pop("_thr_trimx_dc")
    res["slicer_noise_v_rms"] = err.pop("slicer_noise_v_rms")
    errnotes = err.pop("_notes")
    res["_notes"] = [
        "os_v, tap_v, trim_v, lvl_v: each DAC alone gives its output current at every code with its outputs held at "
        "the voltages of its loads (%s: in transients, decks %s, each code held %s ns, the current the mean "
        "of a code's last 10 %%, which moved by %.2f LSB at most over its last 30 %%; the others by DC, below); the real chain gives the figure at a few codes (os %s: ugbuf's "
        "output, pads at 0 V, CTLE %d/%d; tap: h1 at code %d, half the difference of the even summer's output between the odd "
        "slicer's decision held at -1 and at +1 (the mean of the +1 holds before and after), each set by one clock pulse "
        "with +-%.2f V at the pads and held with the clocks static and the pads at 0 (q held at %.3f V or more; the output "
        "moved by %.2f mV at most over a hold's last 30 %%); tap_v = that h1 times the DAC's current per code over its "
        "current at code %d; trim/lvl %s: the threshold at d, the "
        "summer output where the slicer's preamplifier outputs (its trim nodes) cross, from %d pad levels held %.1f ns each "
        "(the mean of each level's last 30 %%), tap 0, CTLE 0/0; all in one transient with the clocks held, from an "
        "operating point found from the settling pass; each code's figure is the run codes' figure interpolated through its current "
        "(polynomial in the current, degree = codes - 1)" % (
            ", ".join(TRAN_DACS), ", ".join("dacs_" + "_".join(g) for g in TRAN_GROUPS), "/".join("%.1f" % (T_DAC * (1 if k == "os" else 2) * 1e9) for k in TRAN_DACS),
            settle, list(OS_CODES), MID_CTLE, MID_CTLE, TAP_H1, DEC_AMP,
                                                              qswing, drift * 1e3, TAP_H1,
                                                              "%s / %s" % (thr_codes["trim"], list(LVL_CODES)),
                                                              THR_LEVELS.size, T_THR_LEVEL * 1e9),
        "os_v at codes %s in the chain: %s V; h1 at tap code %d: %.4e V" % (
            list(OS_CODES), ", ".join("%.4e" % x for x in os_run), TAP_H1, h1_at),
        "thresholds at d at trim codes %s: %s V (even slicer), %s V (odd slicer, at the odd summer's output, its own "
        "trim DAC at the same codes, tap 0); at level codes %s (error slicer, its trim at mid): %s V; at the error "
        "slicer's own trim codes %s (level at mid): %s V; the even preamplifier's gain %.3f; trimo_v through the trim "
        "DAC's current as measured at the even slicer's loads (the error slicer's own trim DAC, with its dfe instance "
        "parameters, at its own loads' voltages); the 5 GHz threshold is taken equal "
        "to this static one (the slicer's preamplifier stays on while it regenerates)" % (
            thr_codes["trim"], ", ".join("%.4e" % x for x in thr_run["trim"]),
            ", ".join("%.4e" % x for x in thr_run["trimo"]), list(LVL_CODES),
            ", ".join("%.4e" % x for x in thr_run["lvl"]), thr_codes["trimx"],
            ", ".join("%.4e" % x for x in thr_run["trimx"]), gain),
    ] + dc_notes + errnotes
    return res


# the victim's pulse starts (50 %) at PULSE_T0, the aggressor's one SLOT later. The deck is at DC until the first pulse's
# edge: at 1 ns (before) that was 1 ns of 2.5 ps steps, about 400 time points, and the run ended at 16 ns; from 0.08 ns
# it ends at 15 ns (on a whole ns, see deck_pulse), the pulses' responses the same run shifted
PULSE_T0 = 0.08e-9
PULSE_SLOTS = (("vic", 1, PULSE_T0), ("agg", 1, PULSE_T0 + SLOT))


def deck_pulse(env):
    """The channel's pulse responses at the pads: one-UI pulses of the bench transmitter."""
    ramp = pwl.TX_EDGE_10_90 / 0.8
    t_stop = PULSE_SLOTS[-1][2] + PULSE_LEN + 0.2e-9
    pts = {"vic": [(0.0, 0.0)], "agg": [(0.0, 0.0)]}
    for line, sign, t0 in PULSE_SLOTS:
        a = sign * TX_AMP / 2
        pts[line] += [(t0 - ramp / 2, 0.0), (t0 + ramp / 2, a), (t0 + UI - ramp / 2, a), (t0 + UI + ramp / 2, 0.0)]
    for line in pts:
        pts[line].append((t_stop + 1e-9, 0.0))      # the last corner past the run's end (a breakpoint at
                                                    # the end itself met a collapsed time step)
    codes = dict(MID)
    lines = frontend(env["header"], env["netlist"], codes, "static",
                     "pulse responses of the channel at the pads (victim and far-end crosstalk)", dfe="ctle")
    # the pads are driven by the channel here, not by the port source
    lines = [ln for ln in lines if not ln.split() or ln.split()[0] not in ("ecmi", "vdp", "edn", "rip", "rin")]
    lines = [ln for ln in lines if not ln.startswith("* source:")]
    lines += [
        ".include %s/channel/stripline.sp" % ROOT,
        "* bench transmitters as in the lane bench: leg EMFs on txcm (the pads' common mode, 0.86 vcc),",
        "* 50 ohm a leg, 200 fF of pad a leg, 10 nF AC coupling a leg; one-UI pulses of %.2f V differential" % TX_AMP,
        "* EMF on the victim, then on the aggressor, %.0f ns apart, 30 ps 10-90 %% edges" % (SLOT * 1e9),
        "vtxcm txcm 0 {0.86*vdd}",
    ]
    for line in ("vic", "agg"):
        for leg, sg in (("p", 1), ("n", -1)):
            pw = " ".join("%.6e %.6e" % (t, sg * v) for t, v in pts[line])
            lines += [
                "vtx_%s_%s tx_%s_%s_e txcm pwl(%s)" % (line, leg, line, leg, pw),
                "rtx_%s_%s tx_%s_%s_e tx_%s_%s 50" % ((line, leg) * 3),
                "ctx_%s_%s tx_%s_%s 0 200f" % ((line, leg) * 2),
                "cac_%s_%s tx_%s_%s ch_%s_%s 10n" % ((line, leg) * 3),
            ]
    lines += [
        "xch ch_vic_p ch_vic_n pad_p pad_n ch_agg_p ch_agg_n far_agg_p far_agg_n stripline",
        "* the aggressor's far end: 50 ohm a leg and 200 fF of pad",
        "rfa_p far_agg_p 0 50", "rfa_n far_agg_n 0 50", "cfa_p far_agg_p 0 200f", "cfa_n far_agg_n 0 200f",
    ]
    c = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        "save v(pad_p) v(pad_n) v(c1_p) v(c1_n)",
        "* the run ends on a whole ns: ending it at 15.6 or 15.9 ns met a collapsed final time step",
        "tran 1p %.4e 0 2.5p" % (np.ceil((t_stop + 0.3e-9) / 1e-9) * 1e-9),
        "wrdata pulse.txt v(pad_p)-v(pad_n) v(c1_p)-v(c1_n)",
    ]
    return "\n".join(lines + c + control_tail()) + "\n", ["pulse.txt"]


def meas_pulse(env, rd, log):
    text, outs = deck_pulse(env)
    t_end = float(re.search(r"^tran 1p (\S+) 0 2.5p$", text, re.M).group(1))
    try:
        # the time step collapsing at the run's very end (seen at tt) leaves the waveform whole: accepted
        txt, wall = ng.run(rd, "pulse", text, outs, end_s=t_end)
    except ng.RunError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        # the retry (the lane bench's): Gear's method, gmin 1e-10, another step limit
        print("charac: pulse: the time step collapsed; rerun with Gear's method", file=sys.stderr)
        text = text.replace("tran 1p", "option method=gear gmin=1e-10\ntran 1p").replace(" 0 2.5p\n", " 0 2p\n")
        txt, wall = ng.run(rd, "pulse_gear", text, outs)
    log("pulse", wall)
    a = ng.read_table(os.path.join(rd, "pulse.txt"), 3, 1000)
    t, vpad = a[:, 0], a[:, 1]
    tpos = {ln: t0 for ln, sg, t0 in PULSE_SLOTS if sg > 0}
    try:
        vic, ext, pk, tail = meas.pulse_figures(t, vpad, tpos["vic"], tpos["agg"], TX_AMP, PULSE_DT, PULSE_LEN)
    except ValueError as exc:
        raise ng.RunError(str(exc)) from None
    x = np.arange(vic.size) * PULSE_DT
    ipk = int(np.argmax(vic))
    return {"pulse_dt_s": PULSE_DT, "pulse_victim_v": list(vic), "pulse_fext_v": list(ext), "tx_amp_v": TX_AMP,
            "_notes": ["pulse_*: transient of the channel with the lane's transmitter (one-UI pulses of %.2f V "
                       "differential EMF from idle, per volt of EMF; a +/- pair differed by under 1e-4 V/V at tt), at the pads with rx_term "
                       "and ctle1 (loaded by ctle2; nothing past ctle2: ugbuf, os_dac and the summers behind it moved the pads' "
                       "pulse by under 1e-7 V/V at tt), from the pulse's 50 %% start "
                       "every %.0f ps for %.1f ns; victim peak %.4f V/V at %.0f ps, FEXT peak %.4f V/V; tail in the "
                       "last 100 ps %.2e V/V"
                       % (TX_AMP, PULSE_DT * 1e12, PULSE_LEN * 1e9, pk, x[ipk] * 1e12,
                          float(np.max(np.abs(ext))), tail)]}


CK0 = 0.3e-9                     # first rising crossing of ck in the slicer deck started from .ic (ic_start)
# ... and in the slicer deck started from its DC operating point (the nodeset's). The deck is at DC until its first clock
# edge (10 ps before it); 0.05 ns there in place of 0.3 (about 125 time points fewer at the 2 ps step limit, some 5 % of
# a slicer deck) moved slicer_ckq_s by -0.35 ps (-1.2 %) and slicer_tau_s by -1.2 % at tt (the same circuit shifted in
# time, on another grid of time points: docs/failures.md, "The characterisation's CPU: attempt 2"), so it stays 0.3 ns
CK0_OP = 0.3e-9
SENS_AMPS = (0.03, 0.01, 0.003, 0.001)   # pad amplitudes (V differential) of the sensitivity test
SENS_N = 2                       # decisions an amplitude, alternating in sign
LOOP_AMP = 0.25                  # pad amplitude of the loop-time test (the main path must outweigh h1)
LOOP_N = 4                       # decision changes in the loop-time test
# the sensitivity deck ends this long after the period that follows its last decision's edge: its figures read q up to
# that period's end (charac.decisions); it ran on for 0.5 ns after the last edge (0.29 ns more, about 10 % of the deck)
SENS_TAIL = 20e-12
# V: the least feedback step (2 h1 at TAP_LOOP) taken as the loop's step at the summer. Since the tap range is 50 mV
# (tap_dac K = 2) the step at code 32 is 59 mV at tt and 47 mV at ss_cold, under the 50 mV it was; at code 63 from
# the start the ss_cold loop deck found no operating point from its settling pass's nodeset
LOOP_STEP_MIN = 0.03
TAP_LOOP = 32                    # tap code of the loop-time test (mid-scale: h1 below the main path's swing)


def slicer_schedule(part, ck0=None):
    """Pad PWL points, the even edges of the sensitivity test, the odd edges of the loop test, t_stop.

    part "sens": the sensitivity test alone (tap code 0); "loop": the loop-time test alone (tap code
    TAP_LOOP from the start: the tap DAC comes up from code 0 only over several ns, so the loop test
    has its own deck whose settling pass brings it up)."""
    ck0 = CK0 if ck0 is None else ck0
    pts = [(0.0, 0.0)]
    ramp = 20e-12

    def step(t, v):
        pts.append((t - ramp / 2, pts[-1][1]))
        pts.append((t + ramp / 2, v))

    k = 3                          # first even edge used
    sens = []
    loop = []
    if part == "sens":
        for a in SENS_AMPS:
            for j in range(SENS_N):
                te = ck0 + k * T_CK
                v = a * (1 if j % 2 == 0 else -1)
                step(te - T_CK / 2, v)          # the symbol spans the even edge, changes at the odd edges
                sens.append((te, a))
                k += 1
        step(ck0 + k * T_CK - T_CK / 2, 0.0)
        t_stop = sens[-1][0] + T_CK + SENS_TAIL
    elif part == "loop":
        # a first change to -LOOP_AMP primes the odd decision at -1 (its state before is whatever the first
        # clock cycles left), so that each measured change flips it
        for j in range(LOOP_N + 1):
            so = ck0 + k * T_CK + T_CK / 2      # an odd edge
            v = LOOP_AMP * (-1 if j % 2 == 0 else 1)
            step(so + 50e-12, v)                # input changes just after this odd edge
            if j > 0:
                loop.append(so + T_CK)          # the next odd edge decides it; the summer sees only fb then
            k += 2
        t_stop = ck0 + k * T_CK + 0.1e-9
    else:
        raise ValueError("slicer schedule: part %r" % part)
    pts.append((t_stop, pts[-1][1]))
    return pts, sens, loop, t_stop


def deck_slicer(env, part, uic=False, start="op"):
    """The slicer deck for its start (STARTS' words): "op" (from the DC operating point found from the nodeset: the
    first clock edge at CK0_OP), "ic" (from .ic without uic: at CK0); uic (or start "uic"): the start from the
    initial conditions the deck is given, the clocks held (ck_p low, as in the settling pass) until T_UIC_WAIT + CK0 -
    10 ps and every time of the schedule T_UIC_WAIT later."""
    ck0 = start_ck0("uic" if uic else start)
    pts, sens, loop, t_stop = slicer_schedule(part, ck0)
    codes = dict(MID)
    codes.update({"c1rs": 0, "c1cs": 0, "c2rs": 0, "c2cs": 0, "tap": 0 if part == "sens" else TAP_LOOP})
    src = "pwl(%s)" % " ".join("%.6e %.6e" % p for p in pts)
    lines = frontend(env["header"], env["netlist"], codes, ck0,
                     "slicer sensitivity, clock-to-q and regeneration" if part == "sens" else
                     "the DFE loop time (tap code %d)" % TAP_LOOP, dfe="full", src=src)
    c = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=10",
        "* tight tolerances: the smallest input is %.1f mV at the pads" % (min(SENS_AMPS) * 1e3),
        "option method=gear reltol=1e-4",
        "save v(ck_p) v(ck_n) v(xdfe.se_p) v(xdfe.se_n) v(de_p) v(de_n)",
        "tran 1p %.4e 0 2p%s" % (t_stop, " uic" if uic else ""),
        "wrdata slicer_%s.txt v(ck_p)-v(ck_n) v(xdfe.se_p)-v(xdfe.se_n) v(de_p)-v(de_n)" % part,
    ]
    return "\n".join(lines + c + control_tail()) + "\n", ["slicer_%s.txt" % part]


def start_ck0(start):
    """The first rising crossing of ck in a slicer deck with that start ("op", "ic" or "uic")."""
    if start not in ("op", "ic", "uic"):
        raise ValueError("slicer deck: no start %r" % start)
    return {"op": CK0_OP, "ic": CK0, "uic": CK0 + T_UIC_WAIT}[start]


def slicer_ck0(name):
    """The first rising crossing of ck in the slicer deck name, after the start it had (STARTS)."""
    return start_ck0(STARTS.get(name, "op"))


def meas_slicer(env, rd, log):
    # the sensitivity and the loop-time decks are independent: side by side
    def part(name, rows):
        def f():
            text, outs = deck_slicer(env, name)
            # no start with uic from the settling pass's end state (ic_deck): at ss_hot, with uic and the clocks held
            # for T_UIC_WAIT, the even slicer's input still sat 25 mV off at the first decision (162 mV at 1 ns, still
            # falling) and the regeneration check failed (slope 0 s); when no operating point is found the deck starts
            # from .ic of the pass's nodes but the tap DACs' (ic_start), without uic (deck_slicer's uic stays for the
            # comparison)
            txt, wall = run_settled(rd, "slicer_" + name, text, outs, log, ic_start=True,
                                    ic_text=lambda: deck_slicer(env, name, start="ic")[0])
            log("slicer_" + name, wall)
            return ng.read_table(os.path.join(rd, "slicer_%s.txt" % name), 4, rows)
        return f
    a, a_loop = parallel([part("sens", 1000), part("loop", 200)])
    t, ck, se, q = (a[:, i] for i in range(4))
    _, sens, _, _ = slicer_schedule("sens", slicer_ck0("slicer_sens"))
    try:
        rows, (sens_v, ckq_sens, tau, sens_amp, at_bound) = meas.slicer_sens_figures(t, ck, se, q, sens, T_CK)
    except ValueError as exc:
        raise ng.RunError(str(exc)) from None
    bound = " (the smallest amplitude tried: a bound)" if at_bound else ""
    # loop time: the odd slicer's edge (ck falling at the dfe's pins) to the even summer settled within 10 %
    # loop time: each loop event changes the input just after an odd edge; the first clock edge (either
    # polarity: the edge is found, not assumed) after the input has reached the summer, after which the
    # summer's output steps by the feedback, starts the loop time; the summer must be settled within 10 %
    # before the next input change
    t, ck, se, q = (a_loop[:, i] for i in range(4))
    _, _, loop, _ = slicer_schedule("loop", slicer_ck0("slicer_loop"))
    try:
        lf = meas.loop_figures(t, ck, se, loop, T_CK, LOOP_STEP_MIN)
    except ValueError as exc:
        raise ng.RunError(str(exc)) from None
    loops, steps, kinds = lf["loops"], lf["steps"], lf["kinds"]
    res = {"slicer_sens_v": sens_v, "slicer_ckq_s": ckq_sens, "slicer_tau_s": tau, "dfe_loop_s": lf["dfe_loop_s"]}
    res["_notes"] = [
        "slicer_*: the even slicer in the whole dfe (deserialiser's first stage on its outputs), 5 GHz clock from 25 ohm "
        "legs with 20 ps edges, inputs from the pads through the chain (CTLE 0/0, tap 0), alternating in sign at "
        "each decision; resolved right = q on the right side half a period after the edge and at 90 %% of its "
        "swing by the period's end. Per amplitude (|d| V, clock-to-q ps, right): %s. Sensitivity %.3e V%s; "
        "tau = slope of clock-to-q against ln(1/|d|) over the smallest amplitudes"
        % ("; ".join("%.2e %s %s" % (r[1], "untimed" if r[2] is None else "%.1f" % (r[2] * 1e12), "y" if r[3] else "n")
                     for r in rows), sens_v, bound),
        "dfe_loop_s: from the clock edge to the even summer's output within 10 %% of its step (tap code "
        "%d, the input held meanwhile), worst of %d changes: %s ps; steps %s V; the edge that started each "
        "(found from the step, not assumed): %s (ck falling = the odd slicer's own rising edge)" % (
            TAP_LOOP, len(loops), ", ".join("%.1f" % (x * 1e12) for x in loops), ", ".join("%.3f" % x for x in steps),
            ", ".join("ck " + ("falling" if k == "odd-slicer" else "rising") for k in kinds)),
    ]
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=None, help="parameter file (default $SIGNOFF_DIR/params.txt)")
    ap.add_argument("--only", default="", help="development: comma-separated measurement names")
    ap.add_argument("--start", default="op", choices=("op", "ic"),
                    help="development: ic starts the static deck from its settling pass's end state (uic)")
    ap.add_argument("--dev-dir", default=None,
                    help="development: the run folder when SIGNOFF_DIR is not set (refused in a signed run)")
    ap.add_argument("--run-cmd", default=None,
                    help="the command that made this run, written into the parameter file (the model bench's)")
    args = ap.parse_args()
    refused = charac.signed_run_refusals(os.environ, args.only, args.start, args.run_cmd, args.dev_dir)
    if refused:
        print("charac: SIGNOFF_DIR is set (a signed run), so %s refused: the environment and the command line "
              "can't change a signed run" % ", ".join(refused), file=sys.stderr)
        return 2
    global FORCE_IC
    FORCE_IC = args.start == "ic"
    env = charac.environment(args.dev_dir)
    # every failure of a run, a reading, a check or the parameter file ends here: a message and exit code 1
    try:
        return characterise(args, env)
    except (ng.RunError, ValueError, OSError) as exc:
        print("charac: FAILED: %s" % exc, file=sys.stderr)
        return 1


def characterise(args, env):
    """The measurements side by side, then the parameter file; returns 0, raises on any failure."""
    rd = env["dir"]
    ng.spiceinit(rd, env["pdk"])
    ng.set_jobs(default_jobs())
    t0 = time.time()
    timings = []
    lock = threading.Lock()

    def log(name, wall):
        with lock:
            timings.append((name, wall))
            print("charac: %s done in %.1f s (%.1f CPU s)" % (name, wall, ng.CPU.get(name, float("nan"))),
                  file=sys.stderr, flush=True)

    # the measurements are independent of each other: they run side by side (ng.jobs() ngspice runs at once); a
    # run waiting for a slot goes in this order of its measurement, the longest chain (codes: dc_os, static, then
    # the DACs) first
    steps = [("codes", meas_codes), ("slicer", meas_slicer), ("pulse", meas_pulse), ("ac", meas_ac),
             ("noise", meas_noise)]
    only = [s for s in args.only.split(",") if s]
    vals = {}
    notes = []
    run = [(name, fn) for name, fn in steps if not only or name in only]
    got = parallel([(lambda fn=fn, i=i: (ng.set_priority(i), fn(env, rd, log))[1]) for i, (name, fn) in enumerate(run)])
    order = ["ac", "noise", "codes", "pulse", "slicer"]          # the notes in the parameter file's order
    for name, r in sorted(zip([n for n, _ in run], got), key=lambda x: order.index(x[0])):
        notes += r.pop("_notes", [])
        vals.update(r)
    if "_thr_trim" in vals:
        # each slicer's threshold at its mid code kept as its offset (off_*_v, at the summer input), the shift from it
        # per code as its own list (charac_meas.slicer_lists: trim_v the even slicer's, trimo_v the odd's, trimx_v
        # the error slicer's, lvl_v the level's with the error slicer's trim at mid; the error slicer's lists from deck
        # errthr where it ran)
        thr = {k: vals.pop("_thr_" + k) for k in ("trim", "lvl", "trimo", "trimx")}
        if "sum_k" in vals:
            thr_dc = ({k: vals.pop("_thr_%s_dc" % k) for k in ("lvl", "trimx")} if "_thr_lvl_dc" in vals else None)
            lists, lnotes = meas.slicer_lists(thr, vals["sum_k"], thr_dc, LVL_CODES,
                                              [THR_GROUPS[g]["trimx"] for g in (3, 1, 4)])
            vals.update(lists)
            notes += lnotes
        else:
            for k, v in thr.items():
                vals["thr_%s_v" % k] = v
    trap = sorted(k for k, v in STARTS.items() if v in ("op_trap", "op_tran"))
    if trap:
        notes.append("start: %s" % "; ".join("deck %s: %s" % (k, START_WHY.get(k, "")) for k in trap))
    ic = sorted(k for k, v in STARTS.items() if v not in ("op", "op_trap", "op_tran"))
    if ic:
        notes.append("start: %s; %s "
                     "transient%s started from the pass's end state instead (.ic of every node: %s); that start "
                     "against the operating point's, the same decks at tt: %s" % (
                         "; ".join("deck %s: %s" % (k, START_WHY.get(k, "no DC operating point was found from the "
                                                                       "settling pass's nodeset")) for k in ic),
                         "their" if len(ic) > 1 else "its",
                         "s" if len(ic) > 1 else "",
                         "; ".join(("%s with uic, the first slot %.0f ns later" % (k, T_UIC_WAIT * 1e9)) if
                                   STARTS[k] == "uic" else ("%s without uic, the tap DACs' %s left to the initial "
                                                            "operating point" % (k, "/".join(IC_FREE))) for k in ic),
                         "; ".join("%s: %s" % (k, IC_EFFECT.get((k, STARTS[k]), "not compared")) for k in ic)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime
    print("charac: %d ngspice runs, %.0f CPU s in all, %.0f s wall, %d at once" % (
        len(ng.CPU), cpu_s, time.time() - t0, ng.jobs()), file=sys.stderr, flush=True)
    timings = [(n, w, ng.CPU.get(n, float("nan"))) for n, w in timings]
    vals["e_pos"], epos_note = charac.e_pos()
    notes.append(epos_note)
    vals["jitter_rms_s"] = JITTER_RMS
    notes.append("jitter_rms_s " + JITTER_REASON)
    if only:
        for k, v in vals.items():
            print(k, v if np.isscalar(v) else ("%d values, %s .. %s" % (len(v), min(v), max(v))))
        for n in notes:
            print("#", n)
        return 0
    # the chain's excess delay against the fits, from the ac and noise decks' AC (py/ilink/chaindelay.py)
    from ilink import chaindelay
    delays, delay_note = chaindelay.from_run(rd, vals)
    vals.update(delays)
    notes.append(delay_note)
    out = args.out or os.path.join(rd, "params.txt")
    try:
        charac.write_params(out, env, vals, notes, timings, time.time() - t0, run_cmd=args.run_cmd, cpu_s=cpu_s,
                            jobs=ng.jobs())
        charac.read_params(out)
    except (ValueError, OSError) as exc:
        raise ValueError("writing the parameter file: %s" % exc) from None
    print("charac: wrote %s in %.0f s" % (out, time.time() - t0), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
