"""Input-referred noise at 100 kHz by device group, from ngspice's noise contributions.

The noise bench writes contributions.txt with `print all` after a one-point .noise run
with a summary at every point: one `name = value` line per noise source in V/rtHz at
out. The total of each element is the line whose name ends at the element (MOS
"...nsg13_hv_nmos", rppd "...nr1", or a plain resistor); the other lines are its parts.
The devices of each group are found in $SIGNOFF_NETLIST by their connections (kerbuf.stages).
"""

import math
import os
import re
import sys

from kerbuf import netlist, stages

LABELS = ("source_1k", "load", "input_pairs", "input_refill", "input_tails_switch_mirror", "summing_sources",
          "cascodes_class_ab_output", "bias_generator")
BENCH_RESISTORS = {"source_1k": "rsource", "load": "rload"}
DUT = "xdut."
ELEMENT_TOTAL = re.compile(r"^(n\..*\.(nsg13_hv_nmos|nsg13_hv_pmos|nr1)|[a-z][a-z0-9_]*)$")
PART_SUFFIX = re.compile(r"_(thermal|1overf)$")
LINE = re.compile(r"^(\S.*?)\s*=\s*([-+0-9.eE]+)$")
AGREEMENT = 0.01      # groups against ngspice's own total, as a fraction


class NoiseGroupError(ValueError):
    pass


def parse(text):
    """Element totals at out (V/rtHz), and the input and output totals."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseGroupError(f"line {number} is not 'name = value': {line!r}")
        values[match.group(1)] = float(match.group(2))
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in values:
            raise NoiseGroupError(f"{needed} is missing")
    elements = {}
    for name, value in values.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        element = name[len("onoise_"):]
        if " " in element or not ELEMENT_TOTAL.match(element) or PART_SUFFIX.search(element):
            continue
        elements[element] = value
    if not elements:
        raise NoiseGroupError("no element contributions found")
    return elements, values["inoise_spectrum"], values["onoise_spectrum"]


def groups(labels, prefix=DUT, wanted=LABELS):
    """(label, pattern) of each wanted group: the noise elements of its devices, or the bench's own resistor.

    labels maps each device path below kerbuf to its group, and prefix is kerbuf's instance path.
    """
    found = []
    for label in wanted:
        if label in BENCH_RESISTORS:
            found.append((label, re.compile(rf"^{BENCH_RESISTORS[label]}$")))
        else:
            found.append((label, stages.element_pattern(prefix, [path for path, group in labels.items()
                                                                 if group == label])))
    return found


def rss(elements, onoise, groups):
    """Root-sum-square of each group at the output, once their total agrees with ngspice's."""
    if onoise <= 0:
        raise NoiseGroupError("the noise totals must be positive")
    squares = {label: 0.0 for label, _ in groups}
    for element, value in elements.items():
        for label, pattern in groups:
            if pattern.search(element):
                squares[label] += value * value
                break
        else:
            raise NoiseGroupError(f"element {element} belongs to no group")
    total = math.sqrt(sum(squares.values()))
    if abs(total / onoise - 1) > AGREEMENT:
        raise NoiseGroupError(f"groups give {total:.4g} V/rtHz at out, ngspice {onoise:.4g}")
    return {label: math.sqrt(square) for label, square in squares.items()}


def group(elements, inoise, onoise, groups):
    """Root-sum-square of each group, referred to the input, in nV/rtHz."""
    if onoise <= 0 or inoise <= 0:
        raise NoiseGroupError("the noise totals must be positive")
    scale = inoise / onoise * 1e9
    return {label: value * scale for label, value in rss(elements, onoise, groups).items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "contributions.txt")
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            labels = stages.noise_labels(handle.read())
        with open(path) as handle:
            found = group(*parse(handle.read()), groups(labels))
    except KeyError as error:
        print(f"noise groups: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (OSError, netlist.NetlistError, NoiseGroupError) as error:
        print(f"noise groups: {error}", file=sys.stderr)
        return 1
    for label, value in found.items():
        print(f"noise_{label}_nv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
