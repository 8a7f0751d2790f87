import os

import pytest

from kerbuf import wire_loads
from kerbuf.netlist import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "extracted")

TOP = """* two blocks
.subckt kerbuf vdd vss inp out
xfirst vdd vss inp link first
xsecond vdd vss link out second
cw_link link vss 20f   $ 200 um
cw_out out vss 10f
.ends kerbuf
"""
FIRST = ".subckt first vdd vss a y\nC0 y vss 3f\nC1 a y 1f\n.ends\n"
SECOND = ".subckt second vdd vss a y\nC0 a vss 4f\nC1 y vss 2f\n.ends\n"
MACRO = """.subckt kerbuf vdd vss inp out
C0 link vss 12f
C1 link out 2f
C2 out vss 2f
C3 inp link 1f
.ends
"""


def blocks(first=FIRST, second=SECOND):
    return {"first": first, "second": second}


def test_share_is_the_macro_less_the_blocks():
    share = wire_loads.top_level_share(MACRO, blocks(), TOP)
    # link: 12 + 2 + 1 in the macro, 3 + 1 in first (its port y), 4 in second (its port a)
    assert share["link"] == pytest.approx(7e-15)
    # out: 2 + 2 in the macro, 2 in second
    assert share["out"] == pytest.approx(2e-15)


def test_coupling_counts_on_both_nets():
    totals = wire_loads.capacitance(MACRO, "kerbuf")
    assert totals["link"] == pytest.approx(15e-15)
    assert totals["out"] == pytest.approx(4e-15)
    assert totals["inp"] == pytest.approx(1e-15)


def test_estimates_read_from_the_top_level():
    assert wire_loads.estimated_loads(TOP) == {"link": pytest.approx(20e-15), "out": pytest.approx(10e-15)}


@pytest.mark.parametrize("load, low", [("5f", True), ("7f", False), ("30f", False)])
def test_low_estimate_is_reported(load, low):
    top = TOP.replace("cw_link link vss 20f", f"cw_link link vss {load}")
    found = wire_loads.shortfalls(MACRO, blocks(), top)
    assert ("link" in found) == low
    assert "out" not in found


@pytest.mark.parametrize("macro, message", [
    (MACRO.replace("C2 out vss 2f\n", "").replace("C1 link out 2f\n", ""), "no capacitance on out"),
    (MACRO.replace("12f", "twelve"), "not a number"),
    (MACRO.replace("C0 link vss 12f", "C0 link vss"), "without a value"),
    ("* empty\n", "no subcircuit kerbuf"),
])
def test_broken_macro_fails(macro, message):
    with pytest.raises(NetlistError, match=message):
        wire_loads.top_level_share(macro, blocks(), TOP)


def test_block_missing_or_extra_fails():
    with pytest.raises(NetlistError, match="places"):
        wire_loads.top_level_share(MACRO, {"first": FIRST}, TOP)
    with pytest.raises(NetlistError, match="ports"):
        wire_loads.top_level_share(MACRO, blocks(second=SECOND.replace(" a y\n", " a\n", 1)), TOP)


def test_load_not_to_vss_fails():
    with pytest.raises(NetlistError, match="to vss"):
        wire_loads.estimated_loads(TOP.replace("cw_out out vss", "cw_out out vdd"))


def read(name):
    with open(os.path.join(BUILD, f"{name}.spice")) as handle:
        return handle.read()


def test_top_level_loads_cover_the_drawn_macro():
    """cells/kerbuf.spice against build/extracted (make merged); a missing extraction fails."""
    with open(wire_loads.TOP) as handle:
        top = handle.read()
    cells = ("bias_generator", "input_stage", "output_stage")
    found = wire_loads.shortfalls(read("kerbuf"), {cell: read(cell) for cell in cells}, top)
    assert found == {}
