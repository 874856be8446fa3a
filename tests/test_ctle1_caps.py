"""scripts/ctle1_caps.py: known totals from a tiny netlist; a missing netlist and a garbled line fail."""
import os
import scriptload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """* ctle1, extracted by Magic
.subckt ctle1 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
Xq1 out_n in_p ep vss npn13g2 nx=1
X4 en cc0 cap_cmim l=7.3u w=7.3u
Cw0 ep vss 3e-15
Cw1 ep en 0.5f
Cw2 out_p vss 2.0e-15
Cw3 out_n vss 7e-15
Cw4 en vss 1.5e-15
+
Cw5 out_p ep 1e-16
Cw6 net_1_2 vss 0.8f
Rfloat0 net_1_2 0 1e15
.ends ctle1
"""


def _mod():
    return scriptload.load("scripts/ctle1_caps.py", "ctle1_caps")


def _rows(text):
    """{net: (total, to vss, to others, estimate)} from the printed table."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("net", "---"):
            rows[cells[0]] = tuple(float(c) if c else None for c in cells[1:])
    return rows


def test_known_totals(tmp_path, capsys):
    m = _mod()
    path = tmp_path / "ctle1.spice"
    path.write_text(NETLIST)
    assert m.main(["ctle1_caps.py", str(path)]) == 0
    rows = _rows(capsys.readouterr().out)
    # ep: 3 fF to vss, 0.5 fF to en, 0.1 fF to out_p; en: 1.5 fF to vss and the 0.5 fF to ep
    assert rows["ep"] == (3.6, 3.0, 0.6, 4.0)
    assert rows["en"] == (2.0, 1.5, 0.5, 4.0)
    # unequal outputs, each its own (a swapped pair would show here)
    assert rows["out_p"] == (2.1, 2.0, 0.1, 10.0)
    assert rows["out_n"] == (7.0, 7.0, 0.0, 10.0)
    assert "vss" not in rows
    # a piece that no device reaches is shown as such, with its own capacitance
    assert rows["net_1_2 (no device terminal)"] == (0.8, 0.8, 0.0, None)
    assert "net_1_2" not in rows


def test_missing_netlist_fails(tmp_path, capsys):
    m = _mod()
    assert m.main(["ctle1_caps.py", str(tmp_path / "none.spice")]) != 0
    assert "no such netlist" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    m = _mod()
    path = tmp_path / "ctle1.spice"
    path.write_text(NETLIST.replace("Cw3 out_n vss 7e-15", "Cw3 out_n vss 7e-1x5"))
    assert m.main(["ctle1_caps.py", str(path)]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    m = _mod()
    path = tmp_path / "ctle1.spice"
    path.write_text(NETLIST.replace("Cw4 en vss 1.5e-15", "Cw4 en vss 1.5e-15\n%% truncated"))
    assert m.main(["ctle1_caps.py", str(path)]) != 0
    assert "no known kind" in capsys.readouterr().err


def test_no_capacitor_fails(tmp_path, capsys):
    m = _mod()
    path = tmp_path / "ctle1.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")) + "\n")
    assert m.main(["ctle1_caps.py", str(path)]) != 0
    assert "no wiring capacitor" in capsys.readouterr().err
