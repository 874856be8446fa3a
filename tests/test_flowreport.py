"""The flow bench's report reader (py/ilink/flowreport.py) on reports written here with known figures."""
import json

import pytest

from ilink import flowreport as fr

SLACK = """worst slack max {setup}
worst slack min {hold}
tns max -12.5000
Found 93 unannotated drivers.
Found 0 partially unannotated drivers.
Unannotated drivers with loads: 0
Group                   Internal   Switching     Leakage       Total
                           Power       Power       Power       Power (Watts)
--------------------------------------------------------------------
Sequential           1.32333e-02 1.02511e-03 1.84986e-06 1.42602e-02  17.2%
Combinational        2.95696e-02 2.84199e-02 4.79298e-06 5.79942e-02  69.9%
Clock                7.69723e-03 3.03312e-03 1.48373e-06 1.07318e-02  12.9%
--------------------------------------------------------------------
Total                5.05002e-02 3.24781e-02 8.12669e-06 {power} 100.0%
                           60.9%       39.1%        0.0%
"""


def slack(setup, hold, power="8.29864e-02"):
    return SLACK.format(setup=setup, hold=hold, power=power)

PATH = """Startpoint: u_seq.cnt[3]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by ckw)
Endpoint: u_seq.best[9]$_DFFE_PN0P_
          (rising edge-triggered flip-flop clocked by ckw)
Path Group: ckw
Path Type: max

Fanout    Delay    Time   Description
-----------------------------------------------------------------
           0.000   0.000   clock ckw (rise edge)
           0.612   0.612   clock network delay (propagated)
           0.000   0.612 ^ u_seq.cnt[3]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
     3     0.410   1.022 v u_seq.cnt[3]$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
     1     0.300   1.322 ^ _0412_/Y (sg13g2_nand2_1)
     2     0.250   1.572 v _0413_/X (sg13g2_xor2_1)
     1     0.200   1.772 ^ u_seq.best[9]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)
                   1.772   data arrival time

           3.200   3.200   clock ckw (rise edge)
           0.600   3.800   clock network delay (propagated)
          -0.050   3.750   clock uncertainty
          -0.150   3.600   library setup time
                   3.600   data required time
-----------------------------------------------------------------
                   3.600   data required time
                  -1.772   data arrival time
-----------------------------------------------------------------
                  {slack}   slack ({state})

"""


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_worst_slack_known_and_negative_kept():
    assert fr.worst_slack(slack("1.2345", "0.0321")) == (1.2345, 0.0321)
    s, h = fr.worst_slack(slack("-4.1600", "-0.0200"))
    assert s == -4.16 and h == -0.02


def test_worst_slack_missing_or_garbled_fails():
    with pytest.raises(fr.ReportError):
        fr.worst_slack("worst slack max 1.0\n")                        # no hold line
    with pytest.raises(fr.ReportError):
        fr.worst_slack(slack("INF", "0.1"))          # nothing timed
    with pytest.raises(fr.ReportError):
        fr.worst_slack(slack("1.0x", "0.1"))
    with pytest.raises(fr.ReportError):
        fr.worst_slack(slack("1", "2") + "worst slack max 3\n")


def test_worst_of_two_corners_both_orders():
    assert fr.worst({"slow": -4.2, "fast": 0.8}) == ("slow", -4.2)
    assert fr.worst({"fast": 0.8, "slow": -4.2}) == ("slow", -4.2)
    assert fr.worst({"slow": 0.3, "fast": 0.05}) == ("fast", 0.05)
    assert fr.worst({"fast": 0.05, "slow": 0.3}) == ("fast", 0.05)


def test_paths_slack_and_depth():
    p = fr.paths(PATH.format(slack="1.828", state="MET") + PATH.format(slack="-0.512", state="VIOLATED"))
    assert [x["slack"] for x in p] == [1.828, -0.512]
    assert p[0]["start"] == "u_seq.cnt[3]$_DFF_PN0_" and p[0]["end"] == "u_seq.best[9]$_DFFE_PN0P_"
    assert p[0]["depth"] == 2          # nand2 and xor2; neither register counted
    with pytest.raises(fr.ReportError):
        fr.paths(PATH.format(slack="", state="MET"))


def metrics(tmp_path, drc_errors, final):
    r = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    f = write(tmp_path, "final.json", json.dumps(final))
    return r, f


def test_route_violations_counted_and_checked(tmp_path):
    drc = write(tmp_path, "drc.rpt", "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                                      "violation type: Metal2.S\n  srcs: net3\n")
    r, _ = metrics(tmp_path, 2, {})
    assert fr.route_violations(drc, r) == 2
    r, _ = metrics(tmp_path, 0, {})
    with pytest.raises(fr.ReportError):
        fr.route_violations(drc, r)                                     # report and metric disagree
    with pytest.raises(fr.ReportError):
        fr.route_violations(str(tmp_path / "none.rpt"), r)              # no report


def test_main_prints_figures_and_fails_on_missing(tmp_path, capsys):
    drc = write(tmp_path, "drc.rpt", "")
    r, f = metrics(tmp_path, 0, {"finish__design__instance__area": 91234.5,
                                  "finish__design__instance__count": 6100})
    slow = write(tmp_path, "slow.slack", slack("-4.1000", "0.1200", "1.23e-02"))
    fast = write(tmp_path, "fast.slack", slack("1.5000", "0.0400", "2.5e-02"))
    pth = write(tmp_path, "slow.paths", PATH.format(slack="-4.100", state="VIOLATED"))
    assert fr.main([drc, r, f, pth, "slow=" + slow, "fast=" + fast]) == 0
    out = capsys.readouterr().out
    for line in ("route_violations = 0", "setup_slack_slow_ns = -4.1000", "hold_slack_slow_ns = 0.1200",
                 "setup_slack_fast_ns = 1.5000", "hold_slack_fast_ns = 0.0400", "setup_slack_ns = -4.1000",
                 "hold_slack_ns = 0.0400", "area_um2 = 91234.5", "cells = 6100", "power_slow_mw = 12.300",
                 "power_fast_mw = 25.000"):
        assert line in out.splitlines()
    assert fr.main([drc, r, f, pth, "slow=" + slow, "fast=" + str(tmp_path / "missing")]) == 1
    assert "setup_slack" not in capsys.readouterr().out
    assert "path (slow, setup, u_seq -> u_seq): slack -4.100 ns" in out
    bad = write(tmp_path, "bad.slack", slack("-4.1", "0.1").replace("with loads: 0", "with loads: 3"))
    assert fr.main([drc, r, f, pth, "slow=" + bad]) == 1
    bad = write(tmp_path, "bad.slack", slack("-4.1", "0.1").replace("Total ", "Totals "))
    assert fr.main([drc, r, f, pth, "slow=" + bad]) == 1


def test_worst_path_of_each_pair_of_blocks():
    ps = [{"start": "u_gb.data[0]$_DFFE_PN0P_", "end": "u_prbs.err_cnt[9]$_DFFE_PN0P_", "type": "max", "slack": -3.5},
          {"start": "u_gb.data[1]$_DFFE_PN0P_", "end": "u_prbs.err_cnt[8]$_DFFE_PN0P_", "type": "max", "slack": -3.6},
          {"start": "rs[1]$_DFF_PN0_", "end": "u_lms.a[2]$_DFFE_PN0P_", "type": "max", "slack": 0.7},
          {"start": "q[3]", "end": "q_r[3]$_DFF_PN0_", "type": "max", "slack": 1.1},
          {"start": "q[3]", "end": "q_r[3]$_DFF_PN0_", "type": "min", "slack": -0.2}]
    w = fr.worst_by_blocks(ps)
    assert [(fr.module(p["start"]), fr.module(p["end"]), p["slack"]) for p in w] == [
        ("u_gb", "u_prbs", -3.6), ("top", "u_lms", 0.7), ("port", "top", 1.1)]
    assert fr.worst_by_blocks(list(reversed(ps)))[0]["slack"] == -3.6
