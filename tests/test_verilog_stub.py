import os
import re
import shutil
import subprocess
from itertools import zip_longest

from kerbuf import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUB = os.path.join(ROOT, "verilog", "kerbuf.v")

# the compiled vvp program lists every port of a module as .port_info <index> /<direction> <width> "<name>"
PORT_INFO = re.compile(r'^\s*\.port_info (\d+) /\w+ \d+ "(\w+)";', re.MULTILINE)


def compile_stub(source, folder):
    """Compile source with kerbuf as the root module; the iverilog result and the program."""
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    program = folder / "kerbuf.vvp"
    result = subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "kerbuf", "-o", str(program), str(source)],
                            capture_output=True, text=True, timeout=60)
    return result, program


def compiled_ports(program):
    numbered = {int(index): name for index, name in PORT_INFO.findall(program.read_text())}
    return [numbered[index] for index in sorted(numbered)]


def misplaced(ports, expected):
    """Positions where the two port orders differ, with the port found and the port expected."""
    return [(index, found, wanted) for index, (found, wanted) in enumerate(zip_longest(ports, expected))
            if found != wanted]


def spice_ports():
    with open(os.path.join(ROOT, "cells", "kerbuf.spice")) as handle:
        ports, _ = netlist.subckt_body(handle.read(), "kerbuf")
    return ports


def test_stub_ports_follow_the_subcircuit(tmp_path):
    result, program = compile_stub(STUB, tmp_path)
    assert result.returncode == 0, result.stderr
    assert misplaced(compiled_ports(program), spice_ports()) == []


def test_swapped_ports_are_reported(tmp_path):
    with open(STUB) as handle:
        text = handle.read()
    swapped = tmp_path / "kerbuf.v"
    swapped.write_text(re.sub(r"\binn\b|\binp\b", lambda match: {"inp": "inn", "inn": "inp"}[match.group()], text))
    result, program = compile_stub(swapped, tmp_path)
    assert result.returncode == 0, result.stderr
    assert misplaced(compiled_ports(program), spice_ports()) == [(2, "inn", "inp"), (3, "inp", "inn")]


def test_garbled_stub_does_not_compile(tmp_path):
    with open(STUB) as handle:
        text = handle.read()
    garbled = tmp_path / "kerbuf.v"
    garbled.write_text(text.replace("endmodule", ""))
    result, _ = compile_stub(garbled, tmp_path)
    assert result.returncode != 0
