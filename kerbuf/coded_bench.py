"""Run an amplifier deck at code 8 and at the code that the trim procedure picks, print the worst.

A part ships at the code that the tester's trim picks for its process, not at code 8, so
every amplifier row is judged at both. The deck is a plain bench with the line
``.param code=8``. Where it names {switch_vectors} and {switch_current}, they are
replaced by the ids vectors of the input stage's switch fingers, found in the simulated
netlist by their connections, and by their summed current. This command bench first
simulates the tester's monitor measurement
(bias_generator alone, 27 C, 3.3 V, this corner's process and mismatch sample), runs the
trim procedure on it, then runs the deck once for each distinct code, with the deck's own
post step (if any) after each run, and prints for every named figure the worse of the two.

    python3 -m kerbuf.coded_bench DECK [--post "COMMAND"] FIGURE:RULE ...

RULE is max (larger is worse), min (smaller is worse) or abs (larger magnitude is worse).
"""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys

from kerbuf import netlist, stages, trim, trim_bench

UNTRIMMED = 8
CODE_LINE = re.compile(r"^\.param code=8\s*$", re.MULTILINE)
TOP_INCLUDE = re.compile(r"^\.include \.\./cells/kerbuf\.spice\s*$", re.MULTILINE)
PROBE_TOKEN = re.compile(r"\{(switch_\w+)\}")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RULES = ("max", "min", "abs")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CodedBenchError(RuntimeError):
    pass


def probes(text, cells_text, schematic=None, top=None):
    """The switch probes that the deck asks for, from the simulated netlist."""
    if not PROBE_TOKEN.search(text):
        return {}
    vectors, current = stages.switch_probe(cells_text, schematic=schematic, top=top)
    return {"switch_vectors": vectors, "switch_current": current}


def coded_deck(text, code, header, cells, filled=None, macro=False):
    """The deck at one trim code, with the corner's header and the cells in front, and its probes filled in.

    With macro the simulated netlist holds kerbuf itself (the drawn macro), so the
    hand-written top level is not included.
    """
    filled = filled or {}
    for token in sorted(set(PROBE_TOKEN.findall(text))):
        if token not in filled:
            raise CodedBenchError(f"the deck asks for {{{token}}}, which the coded bench does not give")
    if len(CODE_LINE.findall(text)) != 1:
        raise CodedBenchError("the deck needs exactly one line '.param code=8'")
    if len(TOP_INCLUDE.findall(text)) != 1:
        raise CodedBenchError("the deck needs exactly one line '.include ../cells/kerbuf.spice'")
    if not 0 <= code <= 15:
        raise CodedBenchError(f"code {code} is not a 4-bit code")
    title, _, body = text.partition("\n")
    body = CODE_LINE.sub(f".param code={code}", body)
    top = os.path.join(ROOT, "cells", "kerbuf.spice")
    body = TOP_INCLUDE.sub("* kerbuf from the simulated netlist" if macro else f".include {top}", body)
    body = PROBE_TOKEN.sub(lambda match: filled[match.group(1)], body)
    return f"{title} (code {code})\n.include {header}\n.include {cells}\n{body}"


def figures(output):
    """Every 'name = number' line of a run; a name printed twice keeps its last value."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def worst(runs, rules):
    """For each figure, the worse value over the runs (a dict of code to figures) by its rule."""
    result = {}
    for name, rule in rules.items():
        values = []
        for code, found in runs.items():
            if name not in found:
                raise CodedBenchError(f"the run at code {code} printed no {name}")
            values.append(found[name])
        if rule == "max":
            result[name] = max(values)
        elif rule == "min":
            result[name] = min(values)
        elif rule == "abs":
            result[name] = max(values, key=abs)
        else:
            raise CodedBenchError(f"unknown rule {rule} for {name}")
    return result


def parse_rules(items):
    rules = {}
    for item in items:
        name, _, rule = item.partition(":")
        if not name or rule not in RULES:
            raise CodedBenchError(f"figure '{item}' needs NAME:RULE with RULE one of {', '.join(RULES)}")
        rules[name] = rule
    return rules


def run_code(folder, text, code, header, cells, post, filled, macro):
    clear_data(folder)
    output = trim_bench.run_ngspice(folder, coded_deck(text, code, header, cells, filled, macro), f"code{code}")
    found = figures(output)
    if post:
        result = subprocess.run(shlex.split(post), cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=folder), timeout=trim_bench.TIMEOUT)
        with open(os.path.join(folder, f"code{code}_post.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CodedBenchError(f"post step at code {code} failed: {result.stderr.strip()}")
        found.update(figures(result.stdout))
    keep_data(folder, code)
    return found


def data_files(folder):
    return [name for name in sorted(os.listdir(folder))
            if (name.endswith(".dat") or name.startswith("curve_")) and not name.startswith("code")]


def clear_data(folder):
    """Remove the data files of the run at the other code, so that a run that writes none fails its post step."""
    for name in data_files(folder):
        os.remove(os.path.join(folder, name))


def keep_data(folder, code):
    """Copy the run's data files to codeN_NAME, because the run at the other code overwrites them."""
    for name in data_files(folder):
        shutil.copyfile(os.path.join(folder, name), os.path.join(folder, f"code{code}_{name}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--post", default="")
    parser.add_argument("figures", nargs="+")
    args = parser.parse_args(argv)
    try:
        folder, header, cells = trim_bench.signoff_paths()
    except KeyError as error:
        print(f"coded bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        rules = parse_rules(args.figures)
        with open(os.path.join(ROOT, args.deck)) as handle:
            text = handle.read()
        with open(cells) as handle:
            cells_text = handle.read()
        filled = probes(text, cells_text)
        macro = trim_bench.MACRO in netlist.subckt_names(cells_text)
        chosen = trim_bench.tester_code(folder, header, cells)
        # a failed post step at one code still lets the other code run, so that both logs are there
        runs, failures = {}, []
        for code in sorted({UNTRIMMED, chosen.code}):
            try:
                runs[code] = run_code(folder, text, code, header, cells, args.post, filled, macro)
            except CodedBenchError as error:
                failures.append(str(error))
        if failures:
            raise CodedBenchError("; ".join(failures))
        result = worst(runs, rules)
    except (OSError, subprocess.TimeoutExpired, netlist.NetlistError, trim_bench.BenchError,
            trim.TrimFileError, CodedBenchError) as error:
        print(f"coded bench: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {chosen.code}")
    for code, found in runs.items():
        for name in rules:
            print(f"{name}_code{code} = {found[name]:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
