"""The flow bench's figures (benches/flow.sh), read from the stock OpenROAD flow's own reports of the routed
rx_digital and from flow/sta.tcl's reports, one corner a session.

Figures printed (`name = value`):
  route_violations       the detailed router's markers on the routed design (its DRC report, 5_route_drc.rpt,
                         which must agree with the router's metric detailedroute__route__drc_errors)
  setup_slack_C_ns, hold_slack_C_ns   OpenSTA's worst setup and hold slack at corner C (slow, fast), each
                         from a session with that corner's Liberty alone (report_worst_slack -max / -min)
  setup_slack_ns, hold_slack_ns       the worst of the corners
  area_um2, cells        the flow's final report (finish__design__instance__area and __count, fill not
                         counted), when it has them
  power_C_mw             OpenSTA's vectorless power at 312.5 MHz (its default activity) at corner C
Then the worst setup path of each pair of blocks at the first corner: slack, start, end, the cells between.

Any report that is missing, or a figure that can't be read from it, raises ReportError: the bench fails.
"""

import json
import math
import re
import sys

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report that is missing or that can't be read."""


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError("%s: %s can't be read (%s)" % (path, what, e.strerror or e))


def _float(s, what):
    try:
        v = float(s)
    except ValueError:
        raise ReportError("%s: %r is not a number" % (what, s))
    if not math.isfinite(v):
        raise ReportError("%s: %r is not a finite slack (no path timed?)" % (what, s))
    return v


def worst_slack(text, where="report"):
    """(setup, hold) in ns from report_worst_slack's lines `worst slack max X` and `worst slack min X`; each
    must appear once, with a finite number."""
    out = {}
    for kind in ("max", "min"):
        hits = re.findall(r"^\s*worst slack %s\s+(\S+)\s*$" % kind, text, re.M)
        if len(hits) != 1:
            raise ReportError("%s: %d lines 'worst slack %s' (one expected)" % (where, len(hits), kind))
        out[kind] = _float(hits[0], "%s: worst slack %s" % (where, kind))
    return out["max"], out["min"]


def unannotated(text, where="report"):
    """Drivers with loads but no parasitics (flow/sta.tcl's line `Unannotated drivers with loads: N`)."""
    hits = re.findall(r"^\s*Unannotated drivers with loads: (\d+)\s*$", text, re.M)
    if len(hits) != 1:
        raise ReportError("%s: no single 'Unannotated drivers with loads: N' line" % where)
    return int(hits[0])


def power_w(text, where="report"):
    """Total power in W from report_power's `Total` row (internal, switching, leakage, total, share)."""
    hits = re.findall(r"^Total\s+" + NUM + r"\s+" + NUM + r"\s+" + NUM + r"\s+" + NUM + r"\s+100\.0%\s*$",
                      text, re.M)
    if len(hits) != 1:
        raise ReportError("%s: no single 'Total' row of report_power" % where)
    return _float(hits[0][3], "%s: total power" % where)


def drc_markers(text):
    """Markers in the detailed router's DRC report (one `violation type:` line each)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_violations(drc_path, metrics_path):
    """The routed design's violations: the DRC report's markers, checked against the router's own metric.
    A missing report or metric, or the two disagreeing, raises ReportError."""
    n = drc_markers(_read(drc_path, "the detailed router's DRC report"))
    m = _metrics(metrics_path)
    key = "detailedroute__route__drc_errors"
    if key not in m:
        raise ReportError("%s: no %s" % (metrics_path, key))
    try:
        k = int(m[key])
    except (TypeError, ValueError):
        raise ReportError("%s: %s is %r" % (metrics_path, key, m[key]))
    if k != n:
        raise ReportError("%s holds %d markers but the router's metric says %d" % (drc_path, n, k))
    return n


def _metrics(path):
    try:
        m = json.loads(_read(path, "the flow's metrics"))
    except json.JSONDecodeError as e:
        raise ReportError("%s: not JSON (%s)" % (path, e))
    if not isinstance(m, dict):
        raise ReportError("%s: not a table of metrics" % path)
    return m


def design_figures(path):
    """{area_um2, cells} from the flow's final metrics (fill cells not counted), those it holds."""
    m = _metrics(path)
    out = {}
    for key, name in (("finish__design__instance__area", "area_um2"),
                      ("finish__design__instance__count", "cells")):
        if key in m:
            out[name] = _float(str(m[key]), "%s: %s" % (path, key))
    return out


def worst(values):
    """The worst (least) of {corner: slack}: (corner, slack)."""
    if not values:
        raise ReportError("no corner")
    c = min(values, key=lambda k: values[k])
    return c, values[c]


_CELL = re.compile(r"^\s*(?:\d+\s+)?" + NUM + r"\s+" + NUM + r"\s+[\^v]\s+(\S+)/(\S+)\s+\((\w+)\)\s*$")


def paths(text):
    """The paths of report_checks: [{start, end, group, type, slack, depth}] where depth counts the cells
    on the data path between the startpoint and the endpoint (their own registers not counted)."""
    out = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M):
        if not block.startswith("Startpoint: "):
            continue
        start = block.split()[1]
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        group = re.search(r"^Path Group: (\S+)", block, re.M)
        ptype = re.search(r"^Path Type: (\S+)", block, re.M)
        slack = re.search(r"^\s*" + NUM + r"\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not (end and group and ptype and slack):
            raise ReportError("a path from %s can't be read" % start)
        arrival = block.split("data arrival time")[0]
        insts = []
        for ln in arrival.splitlines():
            m = _CELL.match(ln)
            if m and (not insts or insts[-1] != m.group(3)):
                insts.append(m.group(3))
        depth = len([i for i in insts if i not in (start, end.group(1))])
        out.append({"start": start, "end": end.group(1), "group": group.group(1), "type": ptype.group(1),
                    "slack": _float(slack.group(1), "slack of the path from %s" % start), "depth": depth})
    return out


def module(name):
    """The block a startpoint or endpoint lies in: the instance's first name (u_seq ...), `top` for a register
    of rx_digital itself, `port` for a port."""
    if "." in name:
        return name.split(".", 1)[0]
    return "top" if "$" in name else "port"


def worst_by_blocks(ps, n=12):
    """The worst setup path of each pair of blocks (start's, end's), worst first, at most n."""
    best = {}
    for p in ps:
        if p["type"] != "max":
            continue
        k = (module(p["start"]), module(p["end"]))
        if k not in best or p["slack"] < best[k]["slack"]:
            best[k] = p
    return sorted(best.values(), key=lambda p: p["slack"])[:n]


def main(argv):
    """flowreport DRC_RPT ROUTE_JSON FINAL_JSON PATHS_FILE CORNER=SLACK_FILE...: prints the figures."""
    if len(argv) < 5 or any("=" not in a for a in argv[4:]):
        print("usage: flowreport DRC_RPT ROUTE_JSON FINAL_JSON PATHS CORNER=SLACK_FILE...", file=sys.stderr)
        return 2
    drc, route_json, final_json, paths_file = argv[:4]
    corners = [a.split("=", 1) for a in argv[4:]]
    try:
        lines = ["route_violations = %d" % route_violations(drc, route_json)]
        setup, hold, power = {}, {}, {}
        for c, f in corners:
            text = _read(f, "the %s corner's timing" % c)
            setup[c], hold[c] = worst_slack(text, f)
            n = unannotated(text, f)
            if n:
                raise ReportError("%s: %d drivers with loads have no parasitics" % (f, n))
            power[c] = power_w(text, f)
            lines += ["setup_slack_%s_ns = %.4f" % (c, setup[c]), "hold_slack_%s_ns = %.4f" % (c, hold[c])]
        lines += ["setup_slack_ns = %.4f" % worst(setup)[1], "hold_slack_ns = %.4f" % worst(hold)[1]]
        d = design_figures(final_json)
        for name, fmt in (("area_um2", "%.1f"), ("cells", "%d")):
            if name in d:
                lines.append(("%s = " + fmt) % (name, d[name]))
        lines += ["power_%s_mw = %.3f" % (c, power[c] * 1e3) for c, _ in corners]
        ps = paths(_read(paths_file, "the worst paths"))
    except ReportError as e:
        print("flow: %s" % e)
        return 1
    print("\n".join(lines))
    for p in worst_by_blocks(ps):
        print("path (%s, setup, %s -> %s): slack %.3f ns, %s -> %s, %d cells deep"
              % (corners[0][0], module(p["start"]), module(p["end"]), p["slack"], p["start"], p["end"],
                 p["depth"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
