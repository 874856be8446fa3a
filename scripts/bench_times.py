#!/usr/bin/env python3
"""The wall and CPU seconds of every bench of a signoff run, as a Markdown table.

usage: python3 scripts/bench_times.py SPEC [SPEC ...]
  SPEC  a run's spec folder (build/signoff/ilinkctlerx/spec after `signoff run`, or the --out folder's spec
        after `signoff sim`): one folder a bench, in it one folder a corner or a mismatch sample.

Wall: from the time signoff wrote the run's command file (command.log.cmd of a command bench, run.log.cmd
of a deck) to the last write of its log (command.log, run.log), in seconds. CPU: the CPU seconds that the
bench printed itself (`cpu_s = N`, the sum of its ngspice runs and tools), where it prints them; a deck
bench is one ngspice run of one thread, whose CPU is not printed (left empty: on a core of its own it is
about its wall). A folder without its command file or log, or a log that was never written after its
command, raises: a table with a hole in it is not printed.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))

from ilink import figlines  # noqa: E402

PAIRS = (("command.log.cmd", "command.log"), ("run.log.cmd", "run.log"))


def cpu_seconds(text, where):
    """The bench's own `cpu_s = N` line of a log (None when it prints none). Only that name is read: a deck's
    measurements inside a control loop print their intermediate names once an iteration (the DFE loop bench's
    tck, vx, ...), which are no figures of this table. cpu_s printed twice with different values, or not a number
    of seconds, raises."""
    vals = [m.group(2) for m in map(figlines.LINE.match, text.splitlines()) if m and m.group(1) == "cpu_s"]
    if not vals:
        return None
    if len(set(vals)) > 1:
        raise ValueError("%s: cpu_s printed twice: %s and %s" % (where, vals[0], vals[1]))
    try:
        cpu = float(vals[0])
    except ValueError:
        raise ValueError("%s: cpu_s = %s is not a number of seconds" % (where, vals[0]))
    if not cpu >= 0:
        raise ValueError("%s: cpu_s = %s is not a number of seconds" % (where, vals[0]))
    return cpu


def run_time(folder):
    """(wall s, CPU s or None) of one bench run's folder."""
    for cmd, log in PAIRS:
        c, g = os.path.join(folder, cmd), os.path.join(folder, log)
        if os.path.isfile(c) and os.path.isfile(g):
            wall = os.path.getmtime(g) - os.path.getmtime(c)
            if wall < 0:
                raise ValueError("%s: the log is older than its command" % folder)
            return wall, cpu_seconds(open(g, errors="replace").read(), folder)
    raise ValueError("%s holds no command file and log of a bench run" % folder)


def table(specs):
    rows = []
    for spec in specs:
        if not os.path.isdir(spec):
            raise ValueError("%s is not a folder" % spec)
        for bench in sorted(os.listdir(spec)):
            bdir = os.path.join(spec, bench)
            if not os.path.isdir(bdir):
                continue
            runs = sorted(d for d in os.listdir(bdir) if os.path.isdir(os.path.join(bdir, d)))
            if not runs:
                raise ValueError("%s holds no run" % bdir)
            walls, cpus = [], []
            for r in runs:
                w, c = run_time(os.path.join(bdir, r))
                walls.append((r, w))
                cpus.append(c)
            total_wall = sum(w for _, w in walls)
            cpu = None if any(c is None for c in cpus) else sum(cpus)
            rows.append((os.path.basename(os.path.dirname(os.path.abspath(spec))), bench, len(runs),
                         ", ".join("%s %.0f" % rw for rw in walls) if len(walls) <= 4 else
                         "%d runs, %.0f to %.0f each" % (len(walls), min(w for _, w in walls),
                                                          max(w for _, w in walls)),
                         total_wall, cpu))
    return rows


def markdown(rows):
    out = ["| run | bench | runs | wall s each | wall s summed | CPU s (its own line) |",
           "|---|---|---|---|---|---|"]
    for run, bench, n, each, wall, cpu in rows:
        out.append("| %s | %s | %d | %s | %.0f | %s |" % (run, bench, n, each, wall,
                                                          "%.0f" % cpu if cpu is not None else ""))
    return "\n".join(out)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(markdown(table(argv[1:])))
    except ValueError as exc:
        print("bench_times: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
