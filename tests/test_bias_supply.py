"""The loads of the bias generator's own bench are the receiving devices of the stages."""
from pathlib import Path

import pytest

from kerbuf import netlist

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "bias_supply.sp"
STAGES = ("input_stage", "output_stage")
LINES = ("isnk_in", "isrc_in", "isnk_sum", "isrc_sum", "isnk_casc", "isrc_casc", "isnk_ab", "isrc_ab")


def devices(lines):
    """Instance name (lower case, without the x) to its nodes and size parameters."""
    found = {}
    for line in lines:
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0][1:]] = (nodes, {key: params.get(key) for key in ("w", "l", "ng")})
    return found


def stage_devices():
    found = {}
    for stage in STAGES:
        path = ROOT / "build" / "netlist" / f"{stage}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlists first")
        _, body = netlist.subckt_body(path.read_text(), stage)
        found.update(devices(body))
    return found


def bench_loads(text):
    lines = netlist.logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith("xbias"))
    return devices(lines[start + 1:])


def mismatches(loads, stages):
    return [name for name, device in loads.items() if stages.get(name) != device]


def test_every_load_is_the_stage_device_of_that_name():
    loads = bench_loads(BENCH.read_text())
    assert loads, "the bench has no loads"
    assert mismatches(loads, stage_devices()) == []


def test_every_line_has_its_diode():
    diodes = {nodes[0] for nodes, _ in bench_loads(BENCH.read_text()).values() if nodes[0] == nodes[1]}
    assert diodes >= set(LINES)


@pytest.mark.parametrize("old, new", [(" w=80u l=1u ng=8", " w=81u l=1u ng=8"),
                                      ("xmpd isnk_in isnk_in vdd", "xmpd isnk_in isnk_in vss"),
                                      ("xmpd ", "xmpq ")])
def test_a_changed_load_is_found(old, new):
    text = BENCH.read_text()
    assert old in text
    assert mismatches(bench_loads(text.replace(old, new, 1)), stage_devices()) != []
