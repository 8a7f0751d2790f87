import os
import subprocess

from kerbuf import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYMBOL = os.path.join(ROOT, "cells", "kerbuf.sym")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def user_netlist(tmp_path, pins):
    """Netlist of a user's sheet holding one kerbuf, each pin on a net named after it."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYMBOL}}} 0 0 0 0 {{name=xbuffer}}"]
    for number, (pin, (x, y)) in enumerate(pins.items()):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} lab=net_{pin}}}")
    (tmp_path / "user.sch").write_text("\n".join(lines) + "\n")
    os.makedirs(os.path.join(os.environ.get("HOME", str(tmp_path)), ".xschem"), exist_ok=True)
    # xschem exits non-zero after a good netlist too, so the netlist itself is read
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", os.path.join(KIT, "libs.tech", "xschem", "xschemrc"),
                    "-o", str(tmp_path), "-N", "user.spice", str(tmp_path / "user.sch")],
                   env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True, timeout=120)
    text = (tmp_path / "user.spice").read_text()
    return [line.split() for line in text.splitlines() if line.lower().startswith("xbuffer ")]


def symbol_pins():
    pins = {}
    with open(SYMBOL) as handle:
        for line in handle:
            if line.startswith("B 5 "):
                words = line.split()
                x = (float(words[2]) + float(words[4])) / 2
                y = (float(words[3]) + float(words[5])) / 2
                pins[line.split("name=")[1].split()[0].rstrip("}")] = (round(x), round(y))
    return pins


def test_symbol_pins_follow_the_subcircuit(tmp_path):
    with open(os.path.join(ROOT, "cells", "kerbuf.spice")) as handle:
        ports, _ = netlist.subckt_body(handle.read(), "kerbuf")
    pins = symbol_pins()
    assert sorted(pins) == sorted(ports)
    instances = user_netlist(tmp_path, pins)
    assert len(instances) == 1
    assert instances[0][1:] == [f"net_{port}" for port in ports] + ["kerbuf"]
