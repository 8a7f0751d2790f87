"""Crossing corners outside CI: each block bench and five amplifier benches at every crossing."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from kerbuf import netlist, trim_bench

ROOT = trim_bench.ROOT
CONFIG = "crossings/kerbuf_crossings.toml"
OUT = os.path.join("build", "crossings")
AMPLIFIER_BENCHES = ("open_loop", "gate_conductance", "supply_sweep", "startup_fast", "step")
RUN_TIMEOUT = 1800                   # s, one signoff sim of one bench at one corner
JOBS = 4

CORNER_LIB = re.compile(r"^\.lib\s+corner\w+\.lib\s+\w+\s*$", re.MULTILINE | re.IGNORECASE)
TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
SUPPLY = re.compile(r"^\.param\s+(supply|vdd)\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
IREF = re.compile(r"^\.param\s+iref\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
CELL_INCLUDE = re.compile(r"^\.include\s+\S*build/netlist/\w+\.spice\s*$", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*(\S+)\s*$")
FIGURE_START = re.compile(r"^[A-Za-z_][\w()#.]*\s*=")
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ", re.MULTILINE)
TROUBLE = re.compile(r"\berror\b|failed|not available|timestep too small", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# BLOCK BENCH AT A CORNER

def corner_deck(text, corner, header, cells, iref=None):
    """A block deck with its own corner lines and netlist include replaced by signoff's header and cells."""
    title, _, body = text.partition("\n")
    if not CORNER_LIB.search(body):
        raise CrossingError("the deck has no .lib corner line")
    if len(TEMP.findall(body)) != 1:
        raise CrossingError("the deck needs exactly one .temp line")
    supplies = SUPPLY.findall(body)
    if len(supplies) != 1:
        raise CrossingError("the deck needs exactly one '.param supply=' or '.param vdd=' line")
    if len(CELL_INCLUDE.findall(body)) != 1:
        raise CrossingError("the deck needs exactly one .include of a netlist in build/netlist")
    irefs = len(IREF.findall(body))
    if irefs > 1 or (irefs == 1) != (iref is not None):
        raise CrossingError("the deck's '.param iref=' line and the bias current do not agree")

    body = CORNER_LIB.sub("", body)
    body = TEMP.sub("", body)
    body = CELL_INCLUDE.sub("", body)
    body = SUPPLY.sub(".param supply={vdd}" if supplies[0].lower() == "supply" else "", body)
    if iref is not None:
        body = IREF.sub(f".param iref={iref:.6g}", body)
    return f"{title} at {corner}\n.include {header}\n.include {cells}\n{body}"


def reference_current(folder, header, cells):
    """Iref of the bias generator at this corner at code 8, the sum of M1's finger currents."""
    with open(cells) as handle:
        text = handle.read()
    with open(trim_bench.SCHEMATIC) as handle:
        schematic = handle.read()
    ports, _ = netlist.subckt_body(text, trim_bench.CELL)
    fingers = netlist.check_reference(text, schematic, trim_bench.CELL)
    current = " + ".join(f"@n.xbias.{device.name}.nsg13_hv_nmos[ids]" for device in fingers)

    lines = [
        "* reference current of the bias generator",
        f".include {header}",
        f".include {cells}",
        f"xbias {' '.join(ports)} {trim_bench.CELL}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vgate gm_gate 0 0",
        "vdrain gm_drain 0 0",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]
    lines += [f"etrim{bit} trim{bit} 0 vdd 0 {level}" for bit, level in zip((3, 2, 1, 0), trim_bench.bits(8))]
    lines += trim_bench.loads(ports)
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        f"let iref = {current}",
        "let vbn = v(vbn)",
        'echo "reference $&iref $&vbn"',
        ".endc",
        ".end",
    ]
    output = trim_bench.run_ngspice(folder, "\n".join(lines) + "\n", "reference")
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "reference":
            try:
                iref, vbn = float(words[1]), float(words[2])
            except ValueError as error:
                raise CrossingError(f"unparsed line from ngspice: {line!r}") from error

            # a failed op falls back to a transient op with the loop at zero current
            if vbn < 0.3 or not 1e-7 < iref < 1e-3:
                raise CrossingError(f"no operating point of the bias generator (vbn {vbn:.3g} V, iref {iref:.3g} A)")
            return iref
    raise CrossingError("ngspice printed no reference current; see reference.log")


def figures(text):
    """Every 'name = value' line in order, names made plain; a name printed again gets _2, _3 and so on."""
    found, seen = [], {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = re.sub(r"\W+", "_", match.group(1)).strip("_")
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            name = f"{name}_{seen[name]}"
        found.append((name, match.group(2)))
    return found


def trimmed_names(found):
    """A coded bench's NAME_codeN at the trimmed code N becomes NAME_trimmed, so that corners line up.

    Where the trim picks code 8 the bench runs once, and NAME_trimmed repeats NAME_code8.
    """
    code = dict(found).get("trim_code")
    if code is None:
        return found
    result = []
    for name, value in found:
        match = re.match(r"^(\w+)_code(\d+)$", name)
        if match and match.group(2) == code and code != "8":
            result.append((f"{match.group(1)}_trimmed", value))
            continue
        result.append((name, value))
        if match and code == "8":
            result.append((f"{match.group(1)}_trimmed", value))
    return result


def unparsed(text):
    """Lines of a command's log that look like 'name = value' but give no finite number."""
    bad = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match and not FIGURE_START.match(line):
            continue
        try:
            if match and math.isfinite(float(match.group(2))):
                continue
        except ValueError:
            pass
        bad.append(line.strip())
    return bad


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def block_main(deck_path):
    try:
        folder, header, cells = trim_bench.signoff_paths()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise CrossingError(f"{error.args[0]} is not set") from error
    with open(os.path.join(ROOT, deck_path)) as handle:
        text = handle.read()
    iref = reference_current(folder, header, cells) if IREF.search(text) else None
    trim_bench.run_ngspice(folder, corner_deck(text, corner, header, cells, iref), "block")
    with open(os.path.join(folder, "block.log")) as handle:
        log = handle.read()
    problems = trouble(log)
    if problems:
        raise CrossingError(f"ngspice reported: {problems[0]}")
    found = figures(log)
    if not found:
        raise CrossingError("the deck printed no figures; see block.log")

    if iref is not None:
        print(f"bias_iref_ua = {iref * 1e6:.6g}")
    for name, value in found:
        try:
            number = float(value)
        except ValueError as error:
            raise CrossingError(f"{name} = {value} is not a number") from error
        if not math.isfinite(number):
            raise CrossingError(f"{name} = {value}")
        print(f"{name} = {number:.6g}")
    return 0


# RUNS THROUGH SIGNOFF SIM

def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def spec_rows(path):
    """Every [[spec]] row of a configuration and its includes."""
    config = load(path)
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(name)
    return rows + config.get("spec", [])


def plan(path):
    """The crossing corners and benches named in the crossing configuration itself."""
    config = load(path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])] + list(AMPLIFIER_BENCHES)
    if not corners or not benches:
        raise CrossingError(f"{path} names no corners or no benches")
    return corners, benches


def table_rows(path):
    """Rows of signoff's spec/table.md as dictionaries of its column names."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 2:
        raise CrossingError(f"{path} holds no table")
    columns = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(columns):
            raise CrossingError(f"unparsed line in {path}: {line}")
        rows.append(dict(zip(columns, cells)))
    return rows


def judge(bench, corner, returncode, output, folder, rows):
    """Figures, row verdicts and the reason for failure (None if the run gave its figures)."""
    found, verdicts, failure = [], {}, None
    log = os.path.join(folder, "spec", bench, corner, "command.log")
    garbled = []
    if os.path.exists(log):
        with open(log) as handle:
            text = handle.read()
        found, garbled = trimmed_names(figures(text)), unparsed(text)
    said = [line.strip() for line in output.splitlines() if line.strip()]
    summary = next((line.partition(": ")[2] for line in said if line.startswith(f"{bench} {corner}:")), "")

    table = os.path.join(folder, "spec", "table.md")
    if rows:
        try:
            listed = {row["Row"]: row for row in table_rows(table)}
        except (OSError, CrossingError, KeyError) as error:
            listed, failure = {}, f"no results table: {error}"
        for row in rows:
            entry = listed.get(row.get("about", row["name"])) or listed.get(row["name"])
            if entry is None:
                failure = failure or f"row {row['name']} is not in {table}"
                continue
            verdicts[row["name"]] = (entry.get("Worst", ""), entry.get("Status", ""))
            if not entry.get("Status", "").startswith(("met", "missed")):
                failure = failure or f"row {row['name']} {entry.get('Status', 'has no status')}"

    # Fail the run on a figure that is no number, because the results table reads every value as one.
    if failure is None and garbled:
        failure = f"unparsed line in {log}: {garbled[0]}"
    missed = any(status.startswith("missed") for _, status in verdicts.values())
    if failure is None and returncode != 0 and not (returncode == 1 and missed):
        failure = f"signoff sim exited with {returncode}: {summary or (said[-1] if said else 'no output')}"
    if failure is None and not found:
        failure = f"no figures in {log}"
    return found, verdicts, failure


def run_bounded(command, timeout):
    """Run command in a process group of its own, and end the whole group when it times out.

    signoff starts ngspice runs of its own, which would go on after signoff alone was ended.
    """
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        try:
            process.communicate(timeout=10)
        except subprocess.TimeoutExpired:
            pass
        raise
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def run_one(bench, corner, rows):
    folder = os.path.join(OUT, bench, corner)
    # the block decks probe devices by their schematic names
    view = [] if bench in AMPLIFIER_BENCHES else ["--schematic"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--samples", "0", *view, "--out", folder]
    try:
        result = run_bounded(command, RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        return [], {}, f"no result within {RUN_TIMEOUT} s", None
    with open(os.path.join(ROOT, OUT, f"{bench}.{corner}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    netlists = NETLISTS.search(result.stdout)
    judged = judge(bench, corner, result.returncode, result.stdout + result.stderr, os.path.join(ROOT, folder), rows)
    return judged + (netlists.group(1) if netlists else None,)


# RESULTS TABLE

def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def results_table(corners, benches, rows_of, results):
    lines = [
        "| Bench | Figure | Limit | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    failures = []
    for bench in benches:
        for corner in corners:
            failure = results[bench, corner][2]
            if failure:
                failures.append(f"- {bench} at {corner}: {failure} (log {OUT}/{bench}.{corner}.log)")

        for row in rows_of[bench]:
            cells = []
            for corner in corners:
                verdicts = results[bench, corner][1]
                value, status = verdicts.get(row["name"], ("", ""))
                if status.startswith("met"):
                    cells.append(value)
                elif status.startswith("missed"):
                    cells.append(f"**{value} missed**")
                else:
                    cells.append("FAILED")
            lines.append(f"| {bench} | {row['name']} | {limit(row)} | " + " | ".join(cells) + " |")

        names = []
        for corner in corners:
            names += [name for name, _ in results[bench, corner][0] if name not in names]
        for name in names:
            cells = []
            for corner in corners:
                found, _, failure, _ = results[bench, corner]
                value = dict(found).get(name)
                cells.append("FAILED" if failure else "missing" if value is None else f"{float(value):.5g}")
                if value is None and not failure:
                    failures.append(f"- {bench} at {corner}: printed no {name}")
            lines.append(f"| {bench} | {name} | | " + " | ".join(cells) + " |")
        if not names:
            lines.append(f"| {bench} | (no figures) | | " + " | ".join("FAILED" for _ in corners) + " |")
    return lines, failures


def run_main(jobs):
    corners, benches = plan(CONFIG)
    rows = spec_rows(CONFIG)
    rows_of = {bench: [row for row in rows if row["figure"].split(".")[0] == bench] for bench in benches}
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)

    pairs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(run_one, *pair, rows_of[pair[0]]) for pair in pairs}
        results = {pair: future.result() for pair, future in futures.items()}

    lines, failures = results_table(corners, benches, rows_of, results)
    missed = sum(1 for _, verdicts, _, _ in results.values() for _, status in verdicts.values()
                 if status.startswith("missed"))
    netlists = sorted({result[3] for result in results.values() if result[3]})
    text = "\n".join(
        ["# Crossing corners", "",
         f"Made by `signoff sim {CONFIG}`, one bench at one corner per run, with no mismatch samples. "
         f"Netlists: {'; '.join(netlists) or 'not reported'}. "
         "A missed row is in bold, and its line gives the specification's limit.", ""]
        + lines
        + ["", f"{len(failures)} failures, {missed} row values missed."]
        + ([""] + failures if failures else [])
    ) + "\n"
    with open(os.path.join(ROOT, OUT, "results.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--jobs", type=int, default=JOBS)
    block = commands.add_parser("block")
    block.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        if args.command == "block":
            return block_main(args.deck)
        if not 1 <= args.jobs <= JOBS:
            raise CrossingError(f"--jobs must be 1 to {JOBS}")
        return run_main(args.jobs)
    except (OSError, tomllib.TOMLDecodeError, netlist.NetlistError, trim_bench.BenchError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
