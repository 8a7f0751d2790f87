"""Compare redrawn schematics with the netlists of an earlier commit, by netgen and by device sizes.

    python3 -m kerbuf.compare BASE_FOLDER NEW_FOLDER CELL ...

Each folder holds CELL.spice, as xschem writes it, and netgen's report goes to BASE_FOLDER/CELL.lvs. netgen's last line reads "Circuits match
uniquely" even when a width differs, and the kit's setup does not compare ng, so the whole
report is read and every device's parameters are compared as well.
"""

import os
import re
import subprocess
import sys
from collections import Counter

from kerbuf import netlist

SETUP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "netgen",
                     "ihp-sg13g2_setup.tcl")
TIMEOUT = 300
UNIQUE = "Final result: Circuits match uniquely."
FAILURES = (
    re.compile(r"property errors", re.IGNORECASE),
    re.compile(r"do not match", re.IGNORECASE),
    re.compile(r"Netlists match with \d+ symmetr", re.IGNORECASE),
    re.compile(r"Cell pin lists .* altered", re.IGNORECASE),
)
SIZE_KEYS = ("w", "l", "ng", "m", "b")


class CompareError(RuntimeError):
    pass


def netgen_verdict(report):
    """Nothing, or the lines of a netgen report that show the two circuits differ."""
    if not report.strip():
        raise CompareError("the netgen report is empty")
    problems = [line.strip() for line in report.splitlines() if any(p.search(line) for p in FAILURES)]
    if UNIQUE not in report:
        problems.append("no line 'Final result: Circuits match uniquely.'")
    return problems


def sizes(text, cell):
    """Every device of cell as (model, sorted size parameters), with its count."""
    _, body = netlist.subckt_body(text, cell)
    found = Counter()
    for line in body:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if nodes[0].startswith("x"):
            model = nodes[-1]
        elif nodes[0][0] in "crl" and len(nodes) == 4:
            model, params = nodes[0][0], {"value": nodes[3], **params}
        else:
            raise CompareError(f"unknown device line in {cell}: {line}")
        parsed = []
        for key, text_value in sorted(params.items()):
            if key in SIZE_KEYS or key == "value":
                parsed.append((key, round(netlist.value(text_value), 21)))
        found[(model, tuple(parsed))] += 1
    return found


def size_differences(base, new):
    """Device sizes found in one netlist and not the other, as readable lines."""
    lines = []
    for label, first, second in (("only in the base", base, new), ("only in the new", new, base)):
        for (model, params), count in sorted((first - second).items()):
            text = " ".join(f"{key}={value:.4g}" for key, value in params)
            lines.append(f"{label}: {count} x {model} {text}")
    return lines


def run_netgen(base_path, new_path, cell, report_path):
    command = ["netgen", "-batch", "lvs", f"{base_path} {cell}", f"{new_path} {cell}", SETUP, report_path]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CompareError(f"netgen did not finish {cell} within {TIMEOUT} s") from error
    if result.returncode != 0:
        raise CompareError(f"netgen exited with {result.returncode} on {cell}")
    if not os.path.isfile(report_path):
        raise CompareError(f"netgen wrote no report for {cell}")
    with open(report_path) as handle:
        return handle.read()


def compare_files(base_path, new_path, cell, report_path):
    """Every difference between cell in the two netlists; an empty list when they are the same."""
    texts = []
    for path in (base_path, new_path):
        with open(path) as handle:
            texts.append(handle.read())
    problems = netgen_verdict(run_netgen(base_path, new_path, cell, report_path))
    problems += size_differences(sizes(texts[0], cell), sizes(texts[1], cell))
    return problems


def compare(base_folder, new_folder, cell):
    return compare_files(os.path.join(base_folder, f"{cell}.spice"), os.path.join(new_folder, f"{cell}.spice"),
                         cell, os.path.join(base_folder, f"{cell}.lvs"))


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    base_folder, new_folder, cells = args[0], args[1], args[2:]
    failed = False
    for cell in cells:
        try:
            problems = compare(base_folder, new_folder, cell)
        except (OSError, CompareError, netlist.NetlistError) as error:
            problems = [f"cannot compare: {error}"]
        failed = failed or bool(problems)
        print(f"{cell}: {'differs' if problems else 'same circuit and sizes'}")
        for problem in problems:
            print(f"  {problem}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
