"""Wiring capacitance that the drawn macro adds between its blocks, against the top level's estimates.

The extracted macro holds each net between blocks whole: the blocks' own wiring on it and
the top-level wires. The blocks' share is in their own extractions, which the amplifier
benches already simulate, so the top level's estimated load on a net must be at least
the macro's capacitance on it less the blocks' share.

    python3 -m kerbuf.wire_loads MACRO.spice bias_generator=B.spice input_stage=I.spice output_stage=O.spice
"""

import argparse
import os
import sys
from collections import Counter

from kerbuf import netlist, stages
from kerbuf.netlist import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "kerbuf.spice")
LOAD_PREFIX = "cw_"


def capacitance(text, cell):
    """Total capacitance on each net of the cell, a coupling capacitor counted on both of its nets."""
    _, body = netlist.subckt_body(text, cell)
    totals = Counter()
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line without a value: {line}")
        farads = netlist.value(words[3])
        if farads < 0:
            raise NetlistError(f"negative capacitance: {line}")
        for net in set(words[1:3]):
            totals[net] += farads
    return totals


def estimated_loads(top):
    """The top level's estimated wire load on each net, from its cw_ capacitors to vss."""
    _, body = netlist.subckt_body(top, stages.TOP_CELL)
    loads = {}
    for line in body:
        words = line.split("$")[0].split()
        if not words[0].lower().startswith(LOAD_PREFIX):
            continue
        if len(words) != 4 or words[2] != "vss":
            raise NetlistError(f"a wire load must be one capacitor from its net to vss: {line}")
        if words[1] in loads:
            raise NetlistError(f"two wire loads on {words[1]}")
        loads[words[1]] = netlist.value(words[3])
    if not loads:
        raise NetlistError(f"{stages.TOP_CELL} has no wire loads")
    return loads


def top_level_share(macro, blocks, top):
    """Capacitance of each loaded net in the macro less what the blocks' own extractions hold on it.

    blocks maps a cell name to the text of its extraction; each block port is found on its
    top-level net through the instance line of the cell in the top level.
    """
    placed = stages.instances(top)
    if sorted(blocks) != sorted(placed):
        raise NetlistError(f"extractions of {', '.join(sorted(blocks))} given, the top level places "
                           f"{', '.join(sorted(placed))}")
    whole = capacitance(macro, stages.TOP_CELL)
    inside = Counter()
    for cell, text in blocks.items():
        ports, _ = netlist.subckt_body(text, cell)
        _, nodes = placed[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"the extraction of {cell} has {len(ports)} ports, its instance {len(nodes)} nodes")
        own = capacitance(text, cell)
        for port, node in zip(ports, nodes):
            inside[node] += own[port]

    share = {}
    for net in estimated_loads(top):
        if net not in whole:
            raise NetlistError(f"the extracted macro has no capacitance on {net}")
        share[net] = whole[net] - inside[net]
    return share


def shortfalls(macro, blocks, top):
    """Nets whose estimated load is below the macro's top-level share, with both values."""
    loads = estimated_loads(top)
    share = top_level_share(macro, blocks, top)
    return {net: (loads[net], share[net]) for net in loads if loads[net] < share[net]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("macro")
    parser.add_argument("blocks", nargs="+", metavar="CELL=PATH")
    args = parser.parse_args(argv)
    try:
        blocks = {}
        for item in args.blocks:
            cell, _, path = item.partition("=")
            if not path:
                raise NetlistError(f"'{item}' is not CELL=PATH")
            with open(path) as handle:
                blocks[cell] = handle.read()
        with open(args.macro) as handle:
            macro = handle.read()
        with open(TOP) as handle:
            top = handle.read()
        loads = estimated_loads(top)
        share = top_level_share(macro, blocks, top)
    except (OSError, NetlistError) as error:
        print(f"wire loads: {error}", file=sys.stderr)
        return 1
    low = 0
    for net, load in loads.items():
        verdict = "ok" if load >= share[net] else "LOW"
        low += verdict == "LOW"
        print(f"{net:10s} estimated {load * 1e15:7.2f} fF  macro wiring {share[net] * 1e15:7.2f} fF  {verdict}")
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main())
