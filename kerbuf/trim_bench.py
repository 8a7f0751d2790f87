"""Trim bench: tester measurement, trim procedure, then M1's own gm with the chosen code.

Everything for one sample runs in one ngspice session, so the tester data and the M1
figures see the same mismatch draw.
"""

import os
import subprocess
import sys

from kerbuf import netlist, trim

TESTER_TEMP, TESTER_VDD = 27, 3.3
TESTER_STEP = 0.010                  # V, gate offset either side of vbn
SPREAD_VDD = (3.0, 3.3, 3.6)
SPREAD_TEMP = (-40, 27, 105)
CELL = "bias_generator"
MACRO = "kerbuf"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "build", "netlist", f"{CELL}.spice")    # gives M1's size
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def loads(ports):
    """Kit diodes on the current lines, as the receiving blocks put them."""
    lines = []
    for port in ports:
        if port.startswith("isnk_"):
            lines.append(f"xload_{port} {port} {port} vdd vdd sg13_hv_pmos w=8u l=2u ng=1")
        elif port.startswith("isrc_"):
            lines.append(f"xload_{port} {port} {port} vss vss sg13_hv_nmos w=4u l=2u ng=1")
    return lines


def set_code(code):
    return [f"alter etrim{bit} gain={level}" for bit, level in zip((3, 2, 1, 0), bits(code))]


def macro_placement(ports):
    """kerbuf in unity gain at mid-supply into the rated load; the tester reaches its own pins."""
    nets = " ".join("out" if port == "inn" else port for port in ports)
    return [
        f"xdut {nets} {MACRO}",
        f"vsource source 0 {TESTER_VDD / 2}",
        "rsource source inp 1k",
        "cload out 0 50p",
        "rload out mid 2k",
        f"vmid mid 0 {TESTER_VDD / 2}",
    ]


def deck(header, cells, ports, m1_probe, first=(), macro=False):
    """The tester's 16 x 2 monitor points, then M1's gm everywhere (tester points only if m1_probe is None).

    ports are those of the bias generator, or with macro those of kerbuf, which is then
    measured whole through its pins. m1_probe is an ngspice expression, the sum of the gm
    of every finger device of M1. first holds control lines to run before the tester's,
    at the corner's own temperature.
    """
    if macro and m1_probe is not None:
        raise BenchError("M1's gm is read on the bias generator alone, not through the macro")
    lines = [
        f"* trim bench for {MACRO if macro else CELL}",
        f".include {header}",
        f".include {cells}",
    ]
    lines += macro_placement(ports) if macro else [f"xbias {' '.join(ports)} {CELL}"]
    lines += [
        "vsupply vdd 0 3.3",
        "vground vss 0 0",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]
    lines += [f"etrim{bit} trim{bit} 0 vdd 0 0" for bit in (3, 2, 1, 0)]
    if not macro:
        lines += loads(ports)
    lines += [
        "* tester forcing on the monitor",
        "edrain drain_force 0 vbn 0 1",
        "vdrain drain_force gm_drain 0",
        "egate gate_force 0 vbn 0 1",
        "vgate gm_gate gate_force 0",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        *first,
        f"option temp={TESTER_TEMP}",
        f"alter vsupply dc={TESTER_VDD}",
    ]

    for code in range(16):
        lines += set_code(code)
        for offset in (-TESTER_STEP, TESTER_STEP):
            lines += [
                f"alter vgate dc={offset}",
                "op",
                "let gate_v = v(gm_gate)",
                "let drain_a = i(vdrain)",  # vdrain feeds the monitor drain
                f'echo "tester {code} $&gate_v $&drain_a"',
            ]

    if m1_probe is None:
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += ["* in use: monitor pins on vss", "alter edrain gain=0", "alter egate gain=0", "alter vgate dc=0"]
    for temp in SPREAD_TEMP:
        lines.append(f"option temp={temp}")
        for vdd in SPREAD_VDD:
            lines.append(f"alter vsupply dc={vdd}")
            for code in range(16):
                lines += set_code(code)
                lines += ["op", f"let gm1 = {m1_probe}", f'echo "m1 {code} {temp} {vdd} $&gm1"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_text, name="trim_bench"):
    """Run one deck in folder; the deck and its log stay there as NAME.sp and NAME.log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice did not finish {name}.sp within {TIMEOUT} s") from error
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {name}.log")
    return result.stdout


def parse(output, with_m1=True):
    tester, m1 = [], {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("tester", "m1"):
            continue
        try:
            if words[0] == "tester" and len(words) == 4:
                tester.append((int(words[1]), float(words[2]), float(words[3])))
            elif words[0] == "m1" and len(words) == 5:
                m1[(int(words[1]), float(words[2]), float(words[3]))] = float(words[4])
            else:
                raise ValueError
        except ValueError as error:
            raise BenchError(f"unparsed line from ngspice: {line!r}") from error
    m1_points = 16 * len(SPREAD_TEMP) * len(SPREAD_VDD) if with_m1 else 0
    if len(tester) != 32 or len(m1) != m1_points:
        raise BenchError(f"ngspice gave {len(tester)} tester points and {len(m1)} M1 points")
    return tester, m1


def write_tester_file(path, tester):
    with open(path, "w") as handle:
        handle.write(f"# monitor measurement at {TESTER_TEMP} C and {TESTER_VDD} V\n")
        handle.write(",".join(trim.COLUMNS) + "\n")
        for code, gate_v, drain_a in tester:
            handle.write(f"{code},{gate_v:.9g},{drain_a:.9g}\n")


def trim_from(folder, tester):
    """Write the tester's file and run the trim procedure on it, as on a tester."""
    measurements = os.path.join(folder, "tester.csv")
    write_tester_file(measurements, tester)
    return trim.trim(measurements)


def tester_code(folder, header, cells):
    """The code that the trim procedure picks for this corner's process and sample.

    On the whole kerbuf macro through its own pins where the netlist holds kerbuf, as a
    tester reaches a part, otherwise on the bias generator alone.
    """
    with open(cells) as handle:
        text = handle.read()
    macro = MACRO in netlist.subckt_names(text)
    ports, _ = netlist.subckt_body(text, MACRO if macro else CELL)
    tester, _ = parse(run_ngspice(folder, deck(header, cells, ports, None, macro=macro), "tester"),
                      with_m1=False)
    return trim_from(folder, tester)


def errors(m1, code, target=trim.TARGET_GM):
    def error(temp, vdd):
        return 100.0 * abs(m1[(code, float(temp), float(vdd))] - target) / target

    at_tester = error(TESTER_TEMP, TESTER_VDD)
    spread = max(error(temp, vdd) for temp in SPREAD_TEMP for vdd in SPREAD_VDD)
    return at_tester, spread


def signoff_paths():
    """The run folder, the corner's header and the cells' netlist that signoff gives a command."""
    return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def main():
    try:
        folder, header, cells = signoff_paths()
    except KeyError as error:
        print(f"trim bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(cells) as handle:
            text = handle.read()
        with open(SCHEMATIC) as handle:
            schematic = handle.read()
        ports, _ = netlist.subckt_body(text, CELL)
        m1 = netlist.check_reference(text, schematic, CELL)
        probe = netlist.gm_sum("xbias", m1)
        tester, m1_gm = parse(run_ngspice(folder, deck(header, cells, ports, probe)))
        result = trim_from(folder, tester)
    except (OSError, netlist.NetlistError, BenchError, trim.TrimFileError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    at_tester, spread = errors(m1_gm, result.code)
    print(f"trim_code = {result.code}")
    print(f"monitor_gm_us = {result.gm * 1e6:.4f}")
    print(f"m1_gm_us = {m1_gm[(result.code, float(TESTER_TEMP), float(TESTER_VDD))] * 1e6:.4f}")
    print(f"gm_error_pct = {at_tester:.4f}")
    print(f"gm_spread_pct = {spread:.4f}")
    if result.at_edge:
        print(f"note: code {result.code} is at the end of the trim range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
