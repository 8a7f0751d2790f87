import os

import pytest

from kerbuf import netlist, stages

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LVS_NETLIST = os.path.join(ROOT, "build", "netlist", "kerbuf.spice")
TOP = os.path.join(ROOT, "cells", "kerbuf.spice")


def read(path):
    with open(path) as handle:
        return handle.read()


def problems(text):
    """What keeps a netlist from being the macro's LVS schematic: a missing subcircuit or a capacitor."""
    found = []
    defined = netlist.subckt_names(text)
    if "kerbuf" not in defined:
        return ["no subcircuit kerbuf"]
    for cell, (instance, _) in stages.instances(text).items():
        if cell not in defined:
            found.append(f"{instance} uses {cell}, which is not defined")
    for line in netlist.logical_lines(text):
        if line[0] in "cC":
            found.append(f"capacitor line: {' '.join(line.split())}")
    return found


def test_lvs_netlist_is_whole_and_holds_no_capacitor():
    """build/netlist/kerbuf.spice, from make netlists; a missing file fails."""
    text = read(LVS_NETLIST)
    assert problems(text) == []
    assert netlist.subckt_body(text, "kerbuf")[0] == netlist.subckt_body(read(TOP), "kerbuf")[0]
    assert stages.instances(text) == stages.instances(read(TOP))


def test_top_level_alone_is_refused():
    """The hand-written top level holds the wire loads and none of the leaves."""
    found = problems(read(TOP))
    assert sum(line.startswith("capacitor line: cw_") for line in found) == 22
    assert sum(line.endswith("is not defined") for line in found) == 3


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit kerbuf"),
    (".subckt kerbuf a b\nxone a b leaf\n.ends\n", "xone uses leaf"),
    (".subckt leaf a b\n.ends\n.subckt kerbuf a b\nxone a b leaf\nC1 a b\n+ 1f\n.ends\n", "capacitor line: C1 a b 1f"),
])
def test_broken_netlists_are_found(text, message):
    assert any(message in line for line in problems(text))
