"""scripts/offset_by_block.py's netlist edit: mismatch off (mm_ok=0) on every kit instance outside the named blocks,
continuation lines followed, other instances and lines untouched, a block that is not there refused."""
import pytest

from scriptload import load

obb = load("scripts/offset_by_block.py", "offset_by_block")

NETLIST = """* cells
.subckt slicer a b vcc vss
xq1 a b e vss npn13G2 Nx=1
xr1 vcc a vss rppd w=2u
+ l=2u
xsub a b other
.ends slicer
.subckt dfe_sum a b vcc vss
xq2 a b e vss npn13G2 Nx=2
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends dfe_sum
"""


def _instances(text):
    """{instance: its whole text with continuation lines}"""
    out, cur = {}, None
    for ln in text.split("\n"):
        if ln.startswith("+") and cur:
            out[cur] += " " + ln[1:].strip()
        elif ln.startswith("x"):
            cur = ln.split()[0]
            out[cur] = ln
        else:
            cur = None
    return out


def test_mismatch_off_outside_the_kept_block():
    text, counts = obb.confine(NETLIST, {"slicer"})
    inst = _instances(text)
    assert "mm_ok=0" not in inst["xq1"] and "mm_ok=0" not in inst["xr1"]
    assert inst["xq2"].endswith("mm_ok=0") and inst["xm1"].endswith("mm_ok=0")
    # an instance of a non-kit subcircuit is left alone; the continuation line stays with its instance
    assert "mm_ok" not in inst["xsub"] and inst["xr1"].endswith("l=2u")
    assert counts == {"kept": 2, "off": 2}


def test_the_other_block_kept():
    text, counts = obb.confine(NETLIST, {"dfe_sum"})
    inst = _instances(text)
    assert inst["xq1"].endswith("mm_ok=0") and inst["xr1"].endswith("mm_ok=0")
    assert "mm_ok=0" not in inst["xq2"] and "mm_ok=0" not in inst["xm1"]
    assert counts == {"kept": 2, "off": 2}


def test_none_kept_turns_every_kit_instance_off():
    text, counts = obb.confine(NETLIST, set())
    assert counts == {"kept": 0, "off": 4} and text.count("mm_ok=0") == 4


def test_a_block_not_in_the_netlist_is_refused():
    with pytest.raises(ValueError, match="no subcircuit no_such_block"):
        obb.confine(NETLIST, {"slicer", "no_such_block"})


def test_a_prefix_keeps_only_those_instances_of_the_block():
    keep = obb.parse_keep("slicer/xq,dfe_sum/xm")
    assert keep == {"slicer": {"xq"}, "dfe_sum": {"xm"}}
    text, counts = obb.confine(NETLIST, keep)
    inst = _instances(text)
    assert "mm_ok=0" not in inst["xq1"] and inst["xr1"].endswith("mm_ok=0")
    assert inst["xq2"].endswith("mm_ok=0") and "mm_ok=0" not in inst["xm1"]
    assert counts == {"kept": 2, "off": 2}
    # a whole block named beside one of its prefixes keeps the whole block
    assert obb.parse_keep("slicer/xq,slicer") == {"slicer": None}
    assert obb.parse_keep("slicer,slicer/xq") == {"slicer": None}
