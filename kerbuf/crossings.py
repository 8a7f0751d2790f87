"""Crossing corners outside CI: each block bench and six amplifier benches at every crossing."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from kerbuf import netlist, stages, trim_bench

ROOT = trim_bench.ROOT
CONFIG = "crossings/kerbuf_crossings.toml"
OUT = os.path.join("build", "crossings")
AMPLIFIER_BENCHES = ("open_loop", "gate_conductance", "supply_sweep", "startup_fast", "step", "short")
RUN_TIMEOUT = 1800                   # s, one signoff sim of one bench at one corner
JOBS = 4
QUANTITIES = ("ids", "gm", "vds", "vdss")

SIGNOFF_LINE = re.compile(r"^\s*(\.lib|\.temp|\.inc\w*|\.param\s+(?:vdd|iref)\s*=)", re.MULTILINE | re.IGNORECASE)
IREF_USE = re.compile(r"\{[^{}]*\biref\b[^{}]*\}", re.IGNORECASE)
TOKEN = re.compile(r"\{(\w+):(\w+)\}")
SAVE_LINE = re.compile(r"^\s*\.?save\b", re.IGNORECASE)
ECHOED = re.compile(r'^\s*echo\s+"?\s*([A-Za-z_][\w()#.]*)\s*=', re.IGNORECASE)
PRINTED = re.compile(r"^\s*print\s+([^>]+)$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*(\S+)\s*$")
FIGURE_START = re.compile(r"^([A-Za-z_][\w()#.]*)\s*=")
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ", re.MULTILINE)
TROUBLE = re.compile(r"\berror\b|failed|not available|timestep too small", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# BLOCK BENCH AT A CORNER

def placed_views(text, cells_text, schematic=None, top=None):
    """A stages view of every kerbuf cell that the deck places under its instance name in kerbuf."""
    placed = stages.instances(stages.read(stages.TOP) if top is None else top)
    views = []
    for line in netlist.logical_lines(text):
        words = [word for word in line.lower().split() if "=" not in word]
        if len(words) < 2 or not words[0].startswith("x") or words[-1] not in placed:
            continue
        instance = placed[words[-1]][0]
        if words[0] != instance:
            raise CrossingError(f"the deck places {words[-1]} as {words[0]}; its device probes need {instance}")
        views.append(stages.view(cells_text, words[-1], schematic, top))
    return views


def comment(line):
    return line.lstrip().startswith("*")


def device_probes(text, cells_text, schematic=None, top=None):
    """The devices of every {QUANTITY:NAME} token, NAME a device of a placed cell's schematic."""
    tokens = [token for line in text.splitlines() if not comment(line) for token in TOKEN.findall(line)]
    if not tokens:
        return {}
    views = placed_views(text, cells_text, schematic, top)
    found = {}
    for quantity, name in tokens:
        name = name.lower()
        if quantity not in QUANTITIES:
            raise CrossingError(f"{{{quantity}:{name}}} asks for {quantity}, not one of {', '.join(QUANTITIES)}")
        if name in found:
            continue
        owners = [view for view in views if any(name in cls.names for cls in view.classes)]
        if len(owners) != 1:
            where = " and ".join(view.cell for view in owners) or "no cell that the deck places"
            raise CrossingError(f"{{{quantity}:{name}}}: {name} is a device of {where}")
        device = owners[0].named([name])[name]
        if device.model not in stages.MOS:
            raise CrossingError(f"{{{quantity}:{name}}}: {name} is a {device.model}, not a MOS device")
        found[name] = device
    return found


def probe_text(quantity, device, save):
    """A token as ngspice text: the sum over the fingers, or on a save line their vectors.

    Fingers of one class share their bias, so vds and vdss are read on the first. The
    kit's PSP gives ids, vds and vdss of a finger with drain and source swapped unchanged.
    """
    if quantity in ("vds", "vdss"):
        return stages.probe(device.paths[0], device.model, quantity)
    if save:
        return " ".join(stages.probe(path, device.model, quantity) for path in device.paths)
    total = stages.current_sum("", device) if quantity == "ids" else stages.gm_sum("", device)
    return f"({total})"


def check_deck(text, with_iref):
    """A block deck leaves the corner, vdd and the cells to signoff, and iref to the reference run."""
    own = SIGNOFF_LINE.search(text)
    if own:
        raise CrossingError(f"the deck has its own '{own.group(0).strip()}' line, which signoff or crossings gives")
    if with_iref and not IREF_USE.search(text):
        raise CrossingError("the bench takes the reference current, but the deck never uses {iref}")
    if not with_iref and IREF_USE.search(text):
        raise CrossingError("the deck uses {iref}, but the bench does not take the reference current (--iref)")


def block_deck(text, corner, header, cells, probes, iref=None):
    """The deck after signoff's header and cells, with iref set and its device tokens filled."""
    title, _, body = text.partition("\n")
    check_deck(body, iref is not None)
    lines = []
    for line in body.splitlines():
        save = bool(SAVE_LINE.match(line))
        if not comment(line):
            line = TOKEN.sub(lambda match: probe_text(match.group(1), probes[match.group(2).lower()], save), line)
        lines.append(line)
    head = [f"{title} at {corner}", f".include {header}", f".include {cells}"]
    if iref is not None:
        head.append(f".param iref={iref:.6g}")
    return "\n".join(head + lines) + "\n"


def reference_current(folder, header, cells):
    """Iref of the bias generator at this corner at code 8, M1's current summed over its fingers."""
    with open(cells) as handle:
        text = handle.read()
    ports, _ = netlist.subckt_body(text, trim_bench.CELL)
    m1 = stages.view(text, trim_bench.CELL).named(["xm1"])["xm1"]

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
        f"let iref = {stages.current_sum('', m1)}",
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


def declared(text):
    """Names that the deck prints with echo "NAME = ..." or print, in its own spelling."""
    names = []
    for line in text.splitlines():
        echoed, printed = ECHOED.match(line), PRINTED.match(line)
        if echoed:
            names.append(echoed.group(1).lower())
        elif printed:
            names += [word.lower() for word in printed.group(1).split()]
    return list(dict.fromkeys(names))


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


def finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def unparsed(text):
    """Lines of a command's log that look like 'name = value' but give no finite number."""
    bad = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if (match and not finite(match.group(2))) or (not match and FIGURE_START.match(line)):
            bad.append(line.strip())
    return bad


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def check_log(log, names):
    """Every declared figure printed, each as a finite number, and no ngspice trouble."""
    problems = trouble(log)
    if problems:
        raise CrossingError(f"ngspice reported: {problems[0]}")
    printed = set()
    for line in log.splitlines():
        start = FIGURE_START.match(line)
        if not start or start.group(1).lower() not in names:
            continue

        # ngspice echoes an unknown vector as nothing and prints none at all
        match = FIGURE.match(line)
        if not match or not finite(match.group(2)):
            raise CrossingError(f"unparsed figure in block.log: {line.strip()}")
        printed.add(start.group(1).lower())
    missing = [name for name in names if name not in printed]
    if missing:
        raise CrossingError(f"the deck printed no {', '.join(missing)}; see block.log")
    found = figures(log)
    if not found:
        raise CrossingError("the deck printed no figures; see block.log")
    for name, value in found:
        if not finite(value):
            raise CrossingError(f"{name} = {value} is not a finite number")
    return found


def block_main(deck_path, with_iref):
    try:
        folder, header, cells = trim_bench.signoff_paths()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise CrossingError(f"{error.args[0]} is not set") from error
    with open(os.path.join(ROOT, deck_path)) as handle:
        text = handle.read()
    with open(cells) as handle:
        cells_text = handle.read()
    check_deck(text, with_iref)
    probes = device_probes(text, cells_text)

    iref = reference_current(folder, header, cells) if with_iref else None
    trim_bench.run_ngspice(folder, block_deck(text, corner, header, cells, probes, iref), "block")
    with open(os.path.join(folder, "block.log")) as handle:
        found = check_log(handle.read(), declared(text))

    if iref is not None:
        print(f"bias_iref_ua = {iref * 1e6:.6g}")
    for name, value in found:
        print(f"{name} = {float(value):.6g}")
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
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--samples", "0", "--out", folder]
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
    block.add_argument("--iref", action="store_true", help="set .param iref to the bias generator's reference current")
    args = parser.parse_args(argv)
    try:
        if args.command == "block":
            return block_main(args.deck, args.iref)
        if not 1 <= args.jobs <= JOBS:
            raise CrossingError(f"--jobs must be 1 to {JOBS}")
        return run_main(args.jobs)
    except (OSError, tomllib.TOMLDecodeError, netlist.NetlistError, trim_bench.BenchError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
