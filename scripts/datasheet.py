#!/usr/bin/env python3
"""Write the figures part of docs/datasheet.md from signoff runs' logs.

usage: python3 scripts/datasheet.py OUT [--budget-corners LIST] [--budget RUNDIR COMMAND COMMIT LANE LANE_RUN]
                                  TITLE RUNDIR COMMAND COMMIT [TITLE RUNDIR COMMAND COMMIT ...]
  OUT      the file to write, e.g. docs/datasheet.md
  --budget the block benches' run for the current budget (scripts/budget.py: its usage), whose tables
           take the place of the head's line BUDGET_MARK; the head without that line, or that line
           without --budget, fails
  TITLE    the heading of that run's part (e.g. "Sign-off run", "Block benches")
  RUNDIR   the run's spec folder, e.g. build/signoff/ilinkctlerx/spec (one folder a bench, one a corner,
           or one a mismatch sample: tt_sample_N)
  COMMAND  the command that made the run (written into the datasheet)
  COMMIT   the commit it ran on

docs/datasheet.md is docs/datasheet.head.md (hand-written: pins, supplies; the current budget generated
into it by scripts/budget.py) followed by one part a run: for every bench, every figure it printed as `name = value` whose name ends in a unit (or is a count
of errors or bits, or a code the training found: code_*), at every corner that ran; for a bench run over mismatch samples, each figure's least
and greatest value over the samples that printed it, with the count of samples. A bench or corner whose
log is missing, or holds no figure, is listed as such, not left out. Everything comes from the netlists in
ngspice that the run simulated (the schematics, and the first CTLE stage's extracted layout where the
configuration gives it), or from the model where a bench's figure says so (the model
bench: the C++ model of the corner's characterisation).
"""
import os
import re
import sys

UNITS = ("_ps", "_ns", "_mv", "_v", "_ma", "_ua", "_db", "_ghz", "_ui", "_ohm", "_pct", "_lsb",
         "_pj_per_bit", "_mv_per_ua", "_s_per_bit", "_ff", "_us")
COUNTS = ("errors", "bits", "errors_2", "bits_2", "bits_simulated", "latency_bits", "e_errors", "e_checked", "failures",
          "checks", "cal_fail_caught", "reset_unknown_outputs", "offset_retries", "dac_rails")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
BUDGET_MARK = "<!-- the current budget: scripts/budget.py -->"


def figures(path):
    out = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = LINE.match(line)
            if not m:
                continue
            name, val = m.group(1), m.group(2)
            if name.lower().endswith(UNITS) or name.lower() in COUNTS or name.lower().startswith("code_"):
                try:
                    out[name] = float(val)
                except ValueError:
                    continue
    return out


def fmt(x):
    if x == 0:
        return "0"
    a = abs(x)
    if a >= 1000 or a < 0.01:
        return "%.3g" % x
    return "%.4g" % x


def bench_lines(bdir):
    """The table lines of one bench's folder."""
    lines = []
    per = {}
    for c in CORNERS:
        for logname in ("run.log", "command.log"):
            p = os.path.join(bdir, c, logname)
            if os.path.exists(p):
                per[c] = figures(p)
                break
    samples = {}
    for d in os.listdir(bdir):
        m = re.match(r"^([a-z_]+)_sample_(\d+)$", d)
        if m:
            p = os.path.join(bdir, d, "command.log")
            samples[(m.group(1), int(m.group(2)))] = figures(p) if os.path.exists(p) else None
    if samples:
        got = {k: v for k, v in samples.items() if v}
        lines.append("Over %d mismatch samples (%s); %d printed no figure%s."
                     % (len(samples), ", ".join(sorted({k[0] for k in samples})), len(samples) - len(got),
                        (": " + ", ".join("%s sample %d" % k for k in sorted(samples) if not samples[k]))
                        if len(got) < len(samples) else ""))
        lines.append("")
        names = []
        for k in sorted(got):
            for n in got[k]:
                if n not in names:
                    names.append(n)
        if names:
            lines.append("| figure | samples | least | greatest (sample) |")
            lines.append("|---|---|---|---|")
            for n in names:
                vals = [(got[k][n], k) for k in sorted(got) if n in got[k]]
                lo = min(v for v, _ in vals)
                hi, hk = max(vals)
                lines.append("| %s | %d | %s | %s (%d) |" % (n, len(vals), fmt(lo), fmt(hi), hk[1]))
            lines.append("")
        return lines
    if not per:
        return ["No log of this bench in the run.", ""]
    names = []
    for c in CORNERS:
        for n in per.get(c, {}):
            if n not in names:
                names.append(n)
    if not names:
        return ["The bench's logs hold no figure with a unit.", ""]
    cols = [c for c in CORNERS if c in per]
    lines.append("| figure | " + " | ".join(cols) + " |")
    lines.append("|---|" + "---|" * len(cols))
    for n in names:
        lines.append("| %s | %s |" % (n, " | ".join(fmt(per[c][n]) if n in per[c] else "not printed" for c in cols)))
    missing = [c for c in CORNERS if c not in per]
    if missing:
        lines.append("")
        lines.append("Not run at: %s." % ", ".join(missing))
    lines.append("")
    return lines


def main():
    args = sys.argv[1:]
    budget_args = None
    # --budget-corners LIST (before --budget): the corners the budget tabulates (budget.py's --corners), where the
    # block benches' run lacks a figure at another corner; the budget's text names the corners it holds
    budget_corners = None
    if len(args) > 2 and args[1] == "--budget-corners":
        budget_corners, args = tuple(c for c in args[2].split(",") if c), args[:1] + args[3:]
    if len(args) > 1 and args[1] == "--budget":
        budget_args, args = args[2:7], args[:1] + args[7:]
        if len(budget_args) < 5:
            print(__doc__)
            return 2
    if len(args) < 5 or (len(args) - 1) % 4:
        print(__doc__)
        return 2
    out, runs = args[0], [args[i:i + 4] for i in range(1, len(args), 4)]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    head = open(os.path.join(root, "docs", "datasheet.head.md")).read()
    marks = [n for n, line in enumerate(head.split("\n")) if line.strip() == BUDGET_MARK]
    if budget_args is None and marks:
        raise SystemExit("docs/datasheet.head.md asks for the current budget (%s): give --budget" % BUDGET_MARK)
    if budget_args is not None:
        if len(marks) != 1:
            raise SystemExit("--budget: docs/datasheet.head.md needs the line %s once (%d found)" % (BUDGET_MARK, len(marks)))
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        import budget
        try:
            table = budget.budget(*budget_args, root=root, **({"corners": budget_corners} if budget_corners else {}))
        except budget.BudgetError as e:
            raise SystemExit("budget: %s" % e)
        hl = head.split("\n")
        head = "\n".join(hl[:marks[0]] + table + hl[marks[0] + 1:])
    lines = [head.rstrip("\n"), ""]
    for title, rundir, command, commit in runs:
        if not os.path.isdir(rundir):
            raise SystemExit("no run folder %s" % rundir)
        lines += ["## %s" % title, "",
                  "Generated by scripts/datasheet.py from the run `%s` at commit %s (ngspice on the"
                  " netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where"
                  " the configuration holds it; the model bench's figures are the model's). Every figure a"
                  " bench printed with a unit in its name, at every corner that ran; the locked rows and their"
                  " limits are in the README's table." % (command, commit), ""]
        for bench in sorted(os.listdir(rundir)):
            bdir = os.path.join(rundir, bench)
            if os.path.isdir(bdir):
                lines.append("### %s" % bench)
                lines.append("")
                lines += bench_lines(bdir)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("wrote %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
