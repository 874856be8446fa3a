#!/usr/bin/env python3
"""The slice's current budget: each block's current from vcc and vddl and its share of the energy per bit,
at each corner, from a run of the block benches (benches/blocks.toml).

usage: python3 scripts/budget.py [--corners LIST] RUNDIR COMMAND COMMIT [LANE LANE_RUN]
  --corners the corners to tabulate, e.g. tt,ss_hot (default: all four; each must have every figure)
  RUNDIR    the block benches' spec folder (RUNDIR/BENCH/CORNER/run.log), e.g. build/blocks/spec
  COMMAND   the command that made that run (written into the table's text)
  COMMIT    the commit it ran on
  LANE      the lane's own whole-slice figures, "CORNER=VCC_MA/VDDL_MA,..." (the sum is set beside them)
  LANE_RUN  the run that printed them (written into the text)
Prints the tables (markdown). scripts/datasheet.py puts them into docs/datasheet.md (its --budget).

Counts: each row's count is read from the parents' netlists (parents/*.sp, flattened from rx_slice), never
typed: a row names instance paths (fnmatch patterns on the flattened leaf instances, e.g. "xdes.xs1e.*")
and how many leaves make one counted unit (5 cml_latch a cml_demux2). Every leaf instance of rx_slice
must be claimed by exactly one row, or the budget fails (a block left out is an error, not a smaller sum).
Figures: each current is a figure a block bench printed (`name = value` in RUNDIR/BENCH/CORNER/run.log, a
log that ends as a finished ngspice run does),
times a scale (uA to mA, or a share of a bench's group); a figure missing at a corner fails the budget,
it never counts as zero. A supply that a block has no pin of ("no pin") is zero by its port list.
The corner's supplies (vdd, vddl) are the ones the run simulated (the .param lines of its run.sp).
Energy per bit: (vdd * Ivcc + vddl * Ivddl) / 10 Gb/s. The logic (rtl/rx_digital) is not in the figures.
"""
import fnmatch
import math
import os
import re
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BIT_RATE = 10e9
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PARAM = re.compile(r"^\.param\s+(vdd|vddl)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)
NOPIN = "no pin"
# ngspice's last line of a batch run whose .control section ran to its end: a log without it is unfinished
DONE = "Note: Simulation executed from .control section"

# One row a kind of instance: (label, cell, leaf patterns, leaves a unit, vcc terms, vddl terms, conditions).
# A term is (bench, figure, scale to mA); a supply given as NOPIN is one the block has no pin of.
ROWS = [
    ("bias", "bias", ["xbias"], 1,
     [("blk_bias", "ivcc_ma", 1)], [("blk_bias", "ivddl_ma", 1)],
     "copy a, unloaded; with the 100 uA reference (from vcc in the bench and in the lane); the tails' base "
     "currents, which pass through it in the slice, are in no bench's figure"),
    ("rx_term", "rx_term", ["xterm"], 1,
     [("blk_rx_term", "ivcc_ma", 1)], NOPIN, "its vcc pin (the ESD diodes)"),
    ("ctle1", "ctle1", ["xctle1"], 1,
     [("blk_ctle1", "ctle1_ivcc_ma", 1)], [("blk_ctle1", "ctle1_ivddl_ma", 1)], "DC point, bench codes"),
    ("ctle2", "ctle2", ["xctle2"], 1,
     [("blk_ctle2", "ctle2_ivcc_ma", 1)], [("blk_ctle2", "ctle2_ivddl_ma", 1)], "DC point, bench codes"),
    ("ugbuf", "ugbuf", ["xbuf"], 1,
     [("blk_ugbuf", "ugbuf_ivcc_ma", 1)], NOPIN, "the os_dac's 0.728 mA taken out (in os_dac's row)"),
    ("os_dac", "os_dac", ["xosdac"], 1,
     [("blk_os_dac", "ivcc_max_ua", 1e-3), ("blk_os_dac", "iout_total_max_ua", 1e-3)],
     [("blk_os_dac", "ivddl_max_ua", 1e-3)],
     "its vcc pin plus the current it steers (from vcc through ugbuf's loads), each the greatest over the codes"),
    ("dfe_sum", "dfe_sum", ["xdfe.xsum*"], 1,
     [("blk_dfe_sum", "i_vcc_sum_ma", 1)], NOPIN, "DC point; with the tap current at the bench's tap code 42"),
    ("tap_dac", "tap_dac", ["xdfe.xtap*"], 1,
     [("blk_tap_dac", "ivcc_dac_max_ma", 1)], [("blk_tap_dac", "ivddl_dac_max_ma", 1)],
     "its own pins, the greatest over the codes (the tap current is in dfe_sum's row)"),
    ("slicer (data)", "slicer", ["xdfe.xsle", "xdfe.xslo"], 1,
     [("blk_slicer", "idd_ma", 1)], NOPIN, "clocked at 5 GHz; the trim DAC's current taken out (in its row)"),
    ("slicer (error)", "slicer", ["xdfe.xslx"], 1,
     [("blk_slicer", "idd_err_ma", 1)], NOPIN, "clocked at 5 GHz; the level and trim DACs' currents taken out"),
    ("epre_dummy", "epre_dummy", ["xdfe.xdyo"], 1,
     [("blk_slicer", "epre_dummy_ivcc_ma", 1)], NOPIN, "the slicer bench's input-capacitance instance, DC point"),
    ("trim_dac (data, 90 uA)", "trim_dac", ["xdfe.xtre", "xdfe.xtro"], 1,
     [("blk_trim_dac", "ivcc_max_ua_d", 1e-3), ("blk_trim_dac", "iout_total_max_ua_d", 1e-3)],
     [("blk_trim_dac", "ivddl_max_ua_d", 1e-3)],
     "its vcc pin plus the current it steers (through the slicer's loads), the greatest over the codes"),
    ("trim_dac (error, 160 uA)", "trim_dac", ["xdfe.xtrx"], 1,
     [("blk_trim_dac", "ivcc_max_ua_x", 1e-3), ("blk_trim_dac", "iout_total_max_ua_x", 1e-3)],
     [("blk_trim_dac", "ivddl_max_ua_x", 1e-3)],
     "its vcc pin plus the current it steers (through the slicer's loads), the greatest over the codes"),
    ("lvl_dac", "lvl_dac", ["xdfe.xlvl"], 1,
     [("blk_lvl_dac", "ivcc_max_ua", 1e-3), ("blk_lvl_dac", "iout_total_max_ua", 1e-3)],
     [("blk_lvl_dac", "ivddl_max_ua", 1e-3)],
     "its vcc pin (the reference) plus the current it steers, the greatest over the codes"),
    ("clkbuf (5 GHz)", "clkbuf", ["xbck5i", "xbck5q"], 1,
     [("blk_clkbuf", "idd_a_ma", 1)], NOPIN, "the bench's 5 GHz buffer into three slicers"),
    ("clkbuf (clkgen: 2.5, 2.5, 1.25 GHz)", "clkbuf", ["xclk.xb*"], 1,
     [("blk_clkbuf", "idd_b_ma", 1)], NOPIN,
     "the bench's 1.25 GHz buffer into its 22 latches (no bench runs the 2.5 GHz two)"),
    ("cml_div2 (5 GHz)", "cml_latch_r", ["xclk.xdiv1.*"], 2,
     [("blk_cml_latch", "idd_div_ma", 1)], NOPIN, "two cml_latch_r"),
    ("cml_div2 (2.5 GHz)", "cml_latch_r", ["xclk.xdiv2.*"], 2,
     [("blk_cml_latch", "idd_div_b_ma", 1)], NOPIN, "two cml_latch_r"),
    ("cml_demux2 (first stage, full speed)", "cml_latch", ["xdes.xs1e.*", "xdes.xs1o.*"], 5,
     [("blk_cml_demux2", "idd_ma", 1)], NOPIN, "five cml_latch, 5 Gb/s PRBS7 on 2.5 GHz"),
    ("cml_latch (error path, full speed)", "cml_latch", ["xdes.xxx1", "xdes.xxx2"], 1,
     [("blk_cml_demux2", "idd_ma", 0.2)], NOPIN, "a fifth of the first-stage cml_demux2's figure"),
    ("cml_latch (low current: second stage, error path)", "cml_latch",
     ["xdes.xs2*.*", "xdes.xxx3", "xdes.xxx4"], 1,
     [("blk_clkbuf", "idd_latch_lc_ma", 1)], NOPIN,
     "the clkbuf bench's 22 load latches (1.25 GHz clock, data held), over 22"),
    ("cml2cmos (clock)", "cml2cmos", ["xdes.xcck"], 1,
     [("blk_cml2cmos", "ivcc_ma", 1)], [("blk_cml2cmos", "ivddl_ma", 1)], "1.25 GHz into ten inverters"),
    ("cml2cmos (data)", "cml2cmos", ["xdes.xcc[0-7]", "xdes.xccx"], 1,
     [("blk_cml2cmos", "ivcc_d_ma", 1)], [("blk_cml2cmos", "ivddl_d_ma", 1)], "1.25 Gb/s PRBS7"),
    ("cmos_demux4", "cmos_demux4", ["xdes.xdm*"], 1,
     NOPIN, [("blk_cmos_demux4", "ivddl_ma", 1)], "1.25 Gb/s PRBS7"),
    ("cmos_div4", "cmos_div4", ["xdes.xdiv"], 1,
     NOPIN, [("blk_cmos_div4", "ivddl_ma", 1)], "1.25 GHz"),
]


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- the parents' netlists

def subckts(texts):
    """{name: [(instance, cell), ...]} of every .subckt in the given netlist texts."""
    out, cur = {}, None
    for text in texts:
        lines = []
        for raw in text.split("\n"):
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise BudgetError("a .subckt line without a name: %r" % line)
                cur = words[1]
                out[cur] = []
            elif head == ".ends":
                cur = None
            elif head.startswith("x") and cur is not None:
                plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
                if not plain:
                    raise BudgetError("an instance line without a cell: %r" % line)
                out[cur].append((words[0].lower(), plain[-1]))
    return out


def leaves(defs, top):
    """The flattened leaf instances under top: [(path "xa.xb.xc", cell, [(parent subckt, instance), ...])]."""
    if top not in defs:
        raise BudgetError("no .subckt %s in the parents" % top)
    out = []

    def walk(name, prefix, chain, depth):
        if depth > 20:
            raise BudgetError("the parents nest deeper than 20 levels (a loop?)")
        for inst, cell in defs[name]:
            path = prefix + inst
            link = chain + [(name, inst)]
            if cell in defs:
                walk(cell, path + ".", link, depth + 1)
            else:
                out.append((path, cell, link))
    walk(top, "", [], 0)
    return out


def read_parents(parents_dir, blocks_dir, top="rx_slice"):
    names = sorted(f for f in os.listdir(parents_dir) if f.endswith(".sp"))
    if not names:
        raise BudgetError("no netlist in %s" % parents_dir)
    texts = [open(os.path.join(parents_dir, f)).read() for f in names]
    flat = leaves(subckts(texts), top)
    missing = sorted({c for _, c, _ in flat if not os.path.exists(os.path.join(blocks_dir, c + ".sp"))})
    if missing:
        raise BudgetError("leaf cells with no blocks/ file: %s" % ", ".join(missing))
    return flat


def assign(rows, flat):
    """{row label: (count, where)}; every leaf claimed by exactly one row, each row's count whole."""
    claimed = {}
    out = {}
    for label, cell, pats, per, _vcc, _vddl, _note in rows:
        got = [(p, c, ch) for p, c, ch in flat if any(fnmatch.fnmatchcase(p, pat) for pat in pats)]
        bad = [p for p, c, _ in got if c != cell]
        if bad:
            raise BudgetError("row %s: %s is not a %s" % (label, ", ".join(bad), cell))
        for p, _, _ in got:
            claimed.setdefault(p, []).append(label)
        if not got or len(got) % per:
            raise BudgetError("row %s: %d leaf instances of %s, not a whole number of units of %d"
                              % (label, len(got), cell, per))
        if per > 1:
            # the counted unit: the instance that `per` leaves make up (a cml_demux2 of five latches)
            units = {}
            for p, c, ch in got:
                units.setdefault(p.rsplit(".", 1)[0], []).append(ch[-2])
            if any(len(v) != per for v in units.values()):
                raise BudgetError("row %s: a unit without %d leaves: %s" % (label, per, sorted(units)))
            by = {}
            for v in units.values():
                by.setdefault(v[0][0], []).append(v[0][1])
            where = "; ".join("%s: %s (%d %s each)" % (o, ", ".join(i), per, cell) for o, i in by.items())
            count = len(units)
        else:
            groups = {}
            for p, c, ch in got:
                groups.setdefault(p.rsplit(".", 1)[0] if "." in p else "", (ch, []))[1].append(ch[-1][1])
            by = {}
            for parent, (ch, insts) in groups.items():
                by.setdefault(ch[-1][0], []).append((ch[-2] if len(ch) > 1 else None, insts))
            parts = []
            for inside, gs in by.items():
                if len(gs) > 1 and all(g[1] == gs[0][1] for g in gs) and all(g[0] for g in gs):
                    parts.append("%s: %s (%d %s each in %s)" % (gs[0][0][0], ", ".join(g[0][1] for g in gs),
                                                               len(gs[0][1]), cell, inside))
                else:
                    parts.append("%s: %s" % (inside, ", ".join(i for g in gs for i in g[1])))
            where = "; ".join(parts)
            count = len(got)
        out[label] = (count, where)
    twice = sorted(p for p, labels in claimed.items() if len(labels) > 1)
    if twice:
        raise BudgetError("leaf instances in two rows: %s" % ", ".join(twice))
    left = sorted("%s (%s)" % (p, c) for p, c, _ in flat if p not in claimed)
    if left:
        raise BudgetError("leaf instances in no row: %s" % ", ".join(left))
    return out


# ---------------------------------------------------------------- the run's figures

def figures(path):
    out = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = LINE.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue  # a garbled value: the figure stays missing
    return out


def supplies(path):
    """(vdd, vddl) of a run deck: its last .param lines (signoff's header comes last)."""
    got = {}
    with open(path, errors="replace") as f:
        for m in PARAM.finditer(f.read()):
            got[m.group(1).lower()] = float(m.group(2))
    if set(got) != {"vdd", "vddl"}:
        raise BudgetError("%s: no .param vdd and vddl" % path)
    return got["vdd"], got["vddl"]


def read_run(rundir, rows, corners=CORNERS):
    """{(bench, corner): figures}, {corner: (vdd, vddl)} for every bench the rows name."""
    benches = sorted({t[0] for r in rows for s in (r[4], r[5]) if s != NOPIN for t in s})
    figs, volts, missing = {}, {}, []
    for b in benches:
        for c in corners:
            log = os.path.join(rundir, b, c, "run.log")
            if not os.path.exists(log):
                missing.append("%s at %s (no %s)" % (b, c, log))
                continue
            with open(log, errors="replace") as f:
                tail = [line.strip() for line in f.read().strip().split("\n")[-3:]]
            if DONE not in tail:
                missing.append("%s at %s (its log does not end with ngspice's %r: unfinished)" % (b, c, DONE))
                continue
            figs[(b, c)] = figures(log)
            deck = os.path.join(rundir, b, c, "run.sp")
            if os.path.exists(deck):
                v = supplies(deck)
                if c in volts and any(abs(a - b_) > 1e-6 for a, b_ in zip(v, volts[c])):
                    raise BudgetError("%s: supplies %s against %s in another bench of the corner" % (deck, v, volts[c]))
                volts[c] = v
    if missing:
        raise BudgetError("no finished log: " + "; ".join(missing))
    for c in corners:
        if c not in volts:
            raise BudgetError("no run deck at %s gives the supplies" % c)
    return figs, volts


def supply(terms, figs, corner):
    """mA from a row's terms at a corner; NOPIN is 0; a missing or non-finite figure fails."""
    if terms == NOPIN:
        return 0.0
    total = 0.0
    for bench, name, scale in terms:
        f = figs.get((bench, corner), {})
        if name not in f or not math.isfinite(f[name]):
            raise BudgetError("%s did not print %s at %s" % (bench, name, corner))
        total += f[name] * scale
    return total


def compute(rows, counts, figs, volts, corners=CORNERS):
    """{corner: [(label, count, vcc each, vddl each, vcc all, vddl all, pJ/bit), ...]}, all missing figures named."""
    out, errors = {}, []
    for c in corners:
        vdd, vddl = volts[c]
        lines = []
        for label, _cell, _p, _per, vcc_t, vddl_t, _n in rows:
            n = counts[label][0]
            try:
                a = supply(vcc_t, figs, c)
                b = supply(vddl_t, figs, c)
            except BudgetError as e:
                errors.append("%s: %s" % (label, e))
                continue
            lines.append((label, n, a, b, n * a, n * b, (vdd * n * a + vddl * n * b) * 1e-3 / BIT_RATE * 1e12))
        out[c] = lines
    if errors:
        raise BudgetError("missing figures (none counts as zero): " + "; ".join(errors))
    return out


def parse_lane(text):
    """{corner: (vcc mA, vddl mA)} from "tt=68.27/3.68,ss_hot=..."."""
    out = {}
    for part in filter(None, re.split(r"[,\s]+", text.strip())):
        m = re.match(r"^([a-z_]+)=([-+0-9.eE]+)/([-+0-9.eE]+)$", part)
        if not m:
            raise BudgetError("lane figures: %r is not CORNER=VCC_MA/VDDL_MA" % part)
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


# ---------------------------------------------------------------- the tables

def f2(x):
    return "%.2f" % x


def fsmall(x):
    """mA each: three decimals, or 3 significant digits under 0.01 mA (leakage)."""
    if abs(x) < 0.01:
        return "%.2g" % x
    return "%.3f" % x


def render(rows, counts, table, volts, command, commit, lane=None, lane_run=None, corners=CORNERS):
    out = ["Generated by scripts/budget.py from the block benches' run `%s` at commit %s (ngspice on the"
           " schematics, corners %s). Each current is a figure the named block bench printed at that corner;"
           " each count is read from the parents' netlists (parents/*.sp, flattened from rx_slice), and every"
           " leaf instance of the slice is in exactly one row. Energy per bit: (vdd x Ivcc + vddl x Ivddl) /"
           " 10 Gb/s at the corner's supplies. The logic (rtl/rx_digital) is in none of these figures, nor"
           " in the lane's." % (command, commit, ", ".join(corners)), ""]
    out += ["| block | count | where (parent: instances) | vcc figure (bench: name) | vddl figure | conditions |",
            "|---|---|---|---|---|---|"]

    def terms(t):
        if t == NOPIN:
            return NOPIN
        return " + ".join("%s: %s%s" % (b, n, "" if s == 1 else (" / 1000" if s == 1e-3 else " x %g" % s))
                          for b, n, s in t)
    for label, _cell, _p, _per, vcc_t, vddl_t, note in rows:
        n, where = counts[label]
        out.append("| %s | %d | %s | %s | %s | %s |" % (label, n, where, terms(vcc_t), terms(vddl_t), note))
    out.append("")
    summary = []
    for c in corners:
        vdd, vddl = volts[c]
        lines = table[c]
        svcc = sum(l[4] for l in lines)
        svddl = sum(l[5] for l in lines)
        epb = sum(l[6] for l in lines)
        out += ["### Current budget at %s (vcc %g V, vddl %g V)" % (c, vdd, vddl), "",
                "| block | count | vcc mA each | vddl mA each | vcc mA in all | vddl mA in all | pJ/bit | share |",
                "|---|---|---|---|---|---|---|---|"]
        nopin = {r[0]: (r[4] == NOPIN, r[5] == NOPIN) for r in rows}
        for label, n, a, b, aa, bb, e in lines:
            na, nb = nopin[label]
            out.append("| %s | %d | %s | %s | %s | %s | %.3f | %.1f %% |"
                       % (label, n, NOPIN if na else fsmall(a), NOPIN if nb else fsmall(b),
                          NOPIN if na else f2(aa), NOPIN if nb else f2(bb), e, 100.0 * e / epb))
        out.append("| sum of the blocks | | | | %s | %s | %.2f | 100 %% |" % (f2(svcc), f2(svddl), epb))
        out.append("")
        summary.append((c, vdd, vddl, svcc, svddl, epb))
    out += ["### The sum of the blocks beside the lane's whole slice", ""]
    if lane:
        out += ["The lane's figures: %s. Difference = the sum less the lane's figure." % lane_run, "",
                "| corner | sum vcc mA | lane vcc mA | difference | sum vddl mA | lane vddl mA | difference |"
                " sum pJ/bit | lane pJ/bit | difference |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for c, vdd, vddl, svcc, svddl, epb in summary:
            if c not in lane:
                out.append("| %s | %s | no figure | | %s | no figure | | %.2f | no figure | |" % (c, f2(svcc), f2(svddl), epb))
                continue
            lv, ll = lane[c]
            le = (vdd * lv + vddl * ll) * 1e-3 / BIT_RATE * 1e12
            out.append("| %s | %s | %s | %+.2f (%+.1f %%) | %s | %s | %+.2f (%+.1f %%) | %.2f | %.2f | %+.2f |"
                       % (c, f2(svcc), f2(lv), svcc - lv, 100 * (svcc - lv) / lv, f2(svddl), f2(ll),
                          svddl - ll, 100 * (svddl - ll) / ll, epb, le, epb - le))
    else:
        out += ["| corner | sum vcc mA | sum vddl mA | sum pJ/bit |", "|---|---|---|---|"]
        for c, vdd, vddl, svcc, svddl, epb in summary:
            out.append("| %s | %s | %s | %.2f |" % (c, f2(svcc), f2(svddl), epb))
    out.append("")
    return out


def budget(rundir, command, commit, lane_text=None, lane_run=None, root=None, corners=CORNERS):
    """The budget's markdown lines from a run folder (the project's parents, blocks and ROWS)."""
    root = root or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if not os.path.isdir(rundir):
        raise BudgetError("no run folder %s" % rundir)
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        raise BudgetError("corners %s: not among %s" % (",".join(bad), ",".join(CORNERS)))
    flat = read_parents(os.path.join(root, "parents"), os.path.join(root, "blocks"))
    counts = assign(ROWS, flat)
    figs, volts = read_run(rundir, ROWS, corners)
    table = compute(ROWS, counts, figs, volts, corners)
    lane = parse_lane(lane_text) if lane_text else None
    return render(ROWS, counts, table, volts, command, commit, lane, lane_run, corners)


def main():
    args = sys.argv[1:]
    corners = CORNERS
    if len(args) > 1 and args[0] == "--corners":
        corners, args = tuple(filter(None, args[1].split(","))), args[2:]
    if len(args) not in (3, 5):
        print(__doc__)
        return 2
    try:
        lines = budget(args[0], args[1], args[2], *(args[3:5] if len(args) == 5 else ()), corners=corners)
    except BudgetError as e:
        print("budget: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
