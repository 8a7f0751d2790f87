import subprocess
import sys
import time
from pathlib import Path

import pytest

from kerbuf import crossings, trim_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BLOCK = (CASES / "crossings_block.sp").read_text()
REFERENCE = (CASES / "crossings_reference.log").read_text()
OPEN_LOOP = (CASES / "crossings_open_loop.log").read_text()
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
GAIN = "open-loop gain into the rated load"
SUPPLY = "reference current change from 3.0 to 3.6 V"


def filled(text):
    return [line for line in text.splitlines() if line.strip()]


def table(*rows):
    """signoff's spec/table.md with rows of (about, value, unit, status)."""
    lines = [f"| {about} | | {value} | {unit} | x | {value} | {value} | {status} |\n"
             for about, value, unit, status in rows]
    return HEADER + "".join(lines)


# CORNER DECK

def test_block_deck_at_a_corner():
    deck = crossings.corner_deck(BLOCK, "fast_wcs_hot", "/run/header.spice", "/run/cells.spice", 7.25e-6)
    assert filled(deck) == filled((CASES / "crossings_block_at_corner.sp").read_text())


def test_supply_parameter_follows_the_corner():
    text = BLOCK.replace(".param vdd=3.3", ".param supply=3.3")
    lines = crossings.corner_deck(text, "tt", "h", "c", 7e-6).splitlines()
    assert ".param supply={vdd}" in lines and ".param supply=3.3" not in lines


@pytest.mark.parametrize("broken, iref", [
    (BLOCK.replace(".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n", ""), 7e-6),
    (BLOCK.replace(".temp 27\n", ".temp 27\n.temp 105\n"), 7e-6),
    (BLOCK.replace(".include ../../build/netlist/input_stage.spice\n", ""), 7e-6),
    (BLOCK, None),
    (BLOCK.replace(".param iref=7u\n", ""), 7e-6),
], ids=["no_lib", "two_temp", "no_include", "iref_line_only", "iref_value_only"])
def test_deck_without_its_corner_lines_fails(broken, iref):
    with pytest.raises(crossings.CrossingError):
        crossings.corner_deck(broken, "tt", "h", "c", iref)


@pytest.mark.parametrize("deck", sorted((ROOT / "benches" / "blocks").glob("*.sp")), ids=lambda path: path.name)
def test_every_block_bench_takes_a_corner(deck):
    text = deck.read_text()
    iref = 7e-6 if crossings.IREF.search(text) else None
    assert crossings.corner_deck(text, "tt", "h", "c", iref).startswith(f"{text.splitlines()[0]} at tt\n")


# REFERENCE CURRENT AND BLOCK RUN

def fake_ngspice(monkeypatch, outputs):
    """Replace ngspice by the given output of each deck name, and keep the decks."""
    monkeypatch.setattr(trim_bench, "SCHEMATIC", str(CASES / "bias_schematic.spice"))
    decks = {}

    def run(folder, text, name="trim_bench"):
        decks[name] = text
        (Path(folder) / f"{name}.log").write_text(outputs[name])
        return outputs[name]

    monkeypatch.setattr(trim_bench, "run_ngspice", run)
    return decks


def test_reference_current_sums_every_finger(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {"reference": REFERENCE})
    iref = crossings.reference_current(str(tmp_path), "h", str(CASES / "bias_extracted.spice"))
    assert iref == pytest.approx(7.03125e-6, rel=1e-6)
    lines = decks["reference"].splitlines()
    assert "let iref = @n.xbias.x2.nsg13_hv_nmos[ids] + @n.xbias.x3.nsg13_hv_nmos[ids]" \
           " + @n.xbias.x6.nsg13_hv_nmos[ids] + @n.xbias.x7.nsg13_hv_nmos[ids]" in lines
    assert [line for line in lines if line.startswith("etrim")] == [
        "etrim3 trim3 0 vdd 0 1", "etrim2 trim2 0 vdd 0 0", "etrim1 trim1 0 vdd 0 0", "etrim0 trim0 0 vdd 0 0"]


@pytest.mark.parametrize("output, words", [
    (REFERENCE.replace("7.120000000e-01", "7.12OOOOOOOe-01"), "unparsed"),
    (REFERENCE.replace("reference 7.031250000e-06 7.120000000e-01\n", ""), "no reference current"),
    (REFERENCE.replace("7.120000000e-01", "2.0e-02"), "no operating point"),
    (REFERENCE.replace("7.031250000e-06", "1.2e-15"), "no operating point"),
], ids=["garbled", "missing", "vbn_low", "iref_zero"])
def test_bad_reference_output_fails(monkeypatch, tmp_path, output, words):
    fake_ngspice(monkeypatch, {"reference": output})
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.reference_current(str(tmp_path), "h", str(CASES / "bias_extracted.spice"))


def run_block(monkeypatch, tmp_path, log, reference=REFERENCE):
    for name, value in (("DIR", tmp_path), ("HEADER", "/run/header.spice"),
                        ("NETLIST", CASES / "bias_extracted.spice"), ("CORNER", "fast_wcs_hot")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    decks = fake_ngspice(monkeypatch, {"reference": reference, "block": log})
    return crossings.main(["block", str(CASES / "crossings_block.sp")]), decks


def test_block_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    code, decks = run_block(monkeypatch, tmp_path, (CASES / "crossings_block.log").read_text())
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "bias_iref_ua = 7.03125", "vref_v = 1.41237", "i_vdd_ua = 45.23", "vref_v_2 = 1.398"]
    assert ".param iref=7.03125e-06" in decks["block"].splitlines()


@pytest.mark.parametrize("change", [
    ("i_vdd_ua = 4.523000e+01\n", "i_vdd_ua = 4.523000e+01\nError: no such vector p_tail_vdsat_v\n"),
    ("i_vdd_ua = 4.523000e+01\n", "doAnalyses: TRAN:  Timestep too small\n"),
    ("i_vdd_ua = 4.523000e+01", "i_vdd_ua = 4.52e+0l"),
    ("i_vdd_ua = 4.523000e+01", "i_vdd_ua = nan"),
], ids=["error", "timestep", "garbled", "nan"])
def test_bad_block_log_fails(monkeypatch, tmp_path, capsys, change):
    log = (CASES / "crossings_block.log").read_text().replace(*change)
    assert run_block(monkeypatch, tmp_path, log)[0] == 1
    assert capsys.readouterr().err.startswith("crossings: ")


def test_block_log_without_figures_fails(monkeypatch, tmp_path, capsys):
    assert run_block(monkeypatch, tmp_path, "Circuit: input_stage block bench\n")[0] == 1
    assert "no figures" in capsys.readouterr().err


def test_block_run_with_garbled_reference_fails(monkeypatch, tmp_path, capsys):
    log = (CASES / "crossings_block.log").read_text()
    assert run_block(monkeypatch, tmp_path, log, REFERENCE.replace("7.031250000e-06", "7.03l25e-06"))[0] == 1
    assert "unparsed" in capsys.readouterr().err


# JUDGING A RUN

ROWS = crossings.spec_rows(str(CASES / "crossings_config.toml"))
GAIN_ROWS = [row for row in ROWS if row["name"] == "open_loop_gain"]


def run_folder(tmp_path, log, tables):
    (tmp_path / "spec" / "open_loop" / "slow_cold_typical").mkdir(parents=True)
    if log is not None:
        (tmp_path / "spec" / "open_loop" / "slow_cold_typical" / "command.log").write_text(log)
    if tables is not None:
        (tmp_path / "spec" / "table.md").write_text(tables)
    return str(tmp_path)


def test_known_run_gives_its_figures(tmp_path):
    folder = run_folder(tmp_path, OPEN_LOOP, (CASES / "crossings_open_loop_table.md").read_text())
    found, verdicts, failure = crossings.judge("open_loop", "slow_cold_typical", 0, "", folder, GAIN_ROWS)
    assert found == [("trim_code", "9"), ("gain_db_code8", "95.3012"), ("gain_db_trimmed", "95.1"), ("gain_db", "95.1")]
    assert verdicts == {"open_loop_gain": ("95.1", "met on the schematic")}
    assert failure is None


def test_code_8_repeats_as_trimmed():
    found = [("trim_code", "8"), ("gain_db_code8", "95.3"), ("gain_db", "95.3")]
    assert crossings.trimmed_names(found) == [
        ("trim_code", "8"), ("gain_db_code8", "95.3"), ("gain_db_trimmed", "95.3"), ("gain_db", "95.3")]


def test_missed_row_is_not_a_failed_run(tmp_path):
    folder = run_folder(tmp_path, OPEN_LOOP, table((GAIN, "71.99", "dB", "missed on the schematic")))
    _, verdicts, failure = crossings.judge("open_loop", "slow_cold_typical", 1, "", folder, GAIN_ROWS)
    assert verdicts == {"open_loop_gain": ("71.99", "missed on the schematic")} and failure is None


@pytest.mark.parametrize("log, tables, returncode, words", [
    (None, table((GAIN, "95.1", "dB", "met")), 0, "no figures"),
    (OPEN_LOOP, None, 0, "no results table"),
    (OPEN_LOOP, table((GAIN, "95.1", "dB", "met")).replace("| met |", "| met | 3 |"), 0, "no results table"),
    (OPEN_LOOP, table(("phase margin", "63.7", "deg", "met")), 0, "not in"),
    (OPEN_LOOP, table((GAIN, "", "dB", "not measured")), 1, "not measured"),
    (OPEN_LOOP.replace("gain_db_code8 = 95.3012", "gain_db_code8 = 95.3O12"), table((GAIN, "95.1", "dB", "met")), 0,
     "unparsed"),
    (OPEN_LOOP.replace("gain_db_code8 = 95.3012", "gain_db_code8 = 95.3012 dB"), table((GAIN, "95.1", "dB", "met")), 0,
     "unparsed"),
    (OPEN_LOOP.replace("gain_db_code8 = 95.3012", "gain_db_code8 = nan"), table((GAIN, "95.1", "dB", "met")), 0,
     "unparsed"),
], ids=["no_log", "no_table", "garbled_table", "row_absent", "not_measured", "garbled_figure", "figure_with_unit",
        "nan_figure"])
def test_broken_run_fails(tmp_path, log, tables, returncode, words):
    folder = run_folder(tmp_path, log, tables)
    failure = crossings.judge("open_loop", "slow_cold_typical", returncode, "", folder, GAIN_ROWS)[2]
    assert failure and words in failure


def test_ngspice_error_fails_a_block_run(tmp_path):
    folder = run_folder(tmp_path, "", HEADER)
    output = "bias_generator_block slow_cold_typical: crossings: ngspice reported: Error: singular matrix\n"
    failure = crossings.judge("bias_generator_block", "slow_cold_typical", 1, output, folder, [])[2]
    assert failure == "signoff sim exited with 1: crossings: ngspice reported: Error: singular matrix"


# RESULTS TABLE AND EXIT

def fake_signoff(monkeypatch, tmp_path, runs):
    """Run the case configuration with signoff sim replaced by runs[bench, corner] = (exit, command.log, table).

    A run given as None times out.
    """
    monkeypatch.setattr(crossings, "CONFIG", str(CASES / "crossings_config.toml"))
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    monkeypatch.setattr(crossings, "AMPLIFIER_BENCHES", ("open_loop", "supply_sweep"))

    def run(command, timeout):
        bench, corner, folder = command[3], command[5], Path(command[-1])
        if runs[bench, corner] is None:
            raise subprocess.TimeoutExpired(command, timeout)
        returncode, log, tables = runs[bench, corner]
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "command.log").write_text(log)
        (folder / "spec" / "table.md").write_text(tables)
        output = f"{bench} {corner}: figures\nNot a sign-off. Schematic of bias_generator; runs in {folder}/spec\n"
        return subprocess.CompletedProcess(command, returncode, output, "")

    monkeypatch.setattr(crossings, "run_bounded", run)
    code = crossings.run_main(1)
    return code, (tmp_path / "results.md").read_text().splitlines()


def supply_run(value, status="met on the schematic"):
    log = f"trim_code = 8\niref_change_pct_code8 = {value}\niref_change_pct = {value}\n"
    return int(status.startswith("missed")), log, table((SUPPLY, value, "%", status))


def good_runs():
    runs = {}
    for corner in ("slow_cold_typical", "fast_wcs_hot"):
        runs["bias_generator_block", corner] = (0, "bias_iref_ua = 7.03125\nvbn_v = 0.712\n", HEADER)
        runs["open_loop", corner] = (0, OPEN_LOOP, table((GAIN, "95.1", "dB", "met on the schematic")))
        runs["supply_sweep", corner] = supply_run("0.062")
    return runs


def test_good_runs_pass(monkeypatch, tmp_path):
    code, lines = fake_signoff(monkeypatch, tmp_path, good_runs())
    assert code == 0
    assert "| open_loop | open_loop_gain | at least 72 dB | 95.1 | 95.1 |" in lines
    assert "| supply_sweep | reference_supply | at most 1 % | 0.062 | 0.062 |" in lines
    assert "| bias_generator_block | vbn_v | | 0.712 | 0.712 |" in lines
    assert "0 failures, 0 row values missed." in lines


@pytest.mark.parametrize("bench, value, status, line", [
    ("open_loop", "72.01", "met", "| open_loop | open_loop_gain | at least 72 dB | 72.01 | 95.1 |"),
    ("open_loop", "71.99", "missed", "| open_loop | open_loop_gain | at least 72 dB | **71.99 missed** | 95.1 |"),
    ("supply_sweep", "0.99", "met", "| supply_sweep | reference_supply | at most 1 % | 0.99 | 0.062 |"),
    ("supply_sweep", "1.01", "missed", "| supply_sweep | reference_supply | at most 1 % | **1.01 missed** | 0.062 |"),
])
def test_row_shows_its_verdict_beside_the_limit(monkeypatch, tmp_path, bench, value, status, line):
    runs = good_runs()
    if bench == "open_loop":
        runs[bench, "slow_cold_typical"] = (int(status == "missed"), OPEN_LOOP, table((GAIN, value, "dB", status)))
    else:
        runs[bench, "slow_cold_typical"] = supply_run(value, status)
    lines = fake_signoff(monkeypatch, tmp_path, runs)[1]
    assert line in lines
    assert f"0 failures, {int(status == 'missed')} row values missed." in lines


@pytest.mark.parametrize("cold, hot", [("0.062", "0.13"), ("0.13", "0.062")])
def test_each_corner_keeps_its_own_value(monkeypatch, tmp_path, cold, hot):
    runs = good_runs()
    runs["supply_sweep", "slow_cold_typical"] = supply_run(cold)
    runs["supply_sweep", "fast_wcs_hot"] = supply_run(hot)
    lines = fake_signoff(monkeypatch, tmp_path, runs)[1]
    assert f"| supply_sweep | reference_supply | at most 1 % | {cold} | {hot} |" in lines
    assert f"| supply_sweep | iref_change_pct | | {cold} | {hot} |" in lines


@pytest.mark.parametrize("bench, run, words", [
    ("supply_sweep", None, "no result within 1800 s"),
    ("open_loop", (0, OPEN_LOOP.replace("gain_db_code8 = 95.3012\n", ""), table((GAIN, "95.1", "dB", "met"))),
     "printed no gain_db_code8"),
    ("open_loop", (0, OPEN_LOOP.replace("95.3012", "95.3O12"), table((GAIN, "95.1", "dB", "met"))), "unparsed"),
    ("bias_generator_block", (1, "", HEADER), "signoff sim exited with 1"),
], ids=["time_out", "missing_figure", "garbled_figure", "block_error"])
def test_failed_run_fails_the_target(monkeypatch, tmp_path, bench, run, words):
    runs = good_runs()
    runs[bench, "fast_wcs_hot"] = run
    code, lines = fake_signoff(monkeypatch, tmp_path, runs)
    assert code == 1
    assert "1 failures, 0 row values missed." in lines
    assert any(line.startswith(f"- {bench} at fast_wcs_hot: ") and words in line for line in lines)


# TIME-OUT

CHILD = """
import subprocess, sys, time
child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
open(sys.argv[1], "w").write(str(child.pid))
time.sleep(60)
"""


def alive(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            return handle.read().split(")")[-1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def test_time_out_ends_the_children_too(tmp_path):
    pid_file = tmp_path / "child.pid"
    command = [sys.executable, "-c", CHILD, str(pid_file)]
    with pytest.raises(subprocess.TimeoutExpired):
        crossings.run_bounded(command, 2)
    pid = int(pid_file.read_text())
    for _ in range(50):
        if not alive(pid):
            break
        time.sleep(0.1)
    assert not alive(pid)


def test_run_within_its_time_gives_the_output():
    result = crossings.run_bounded([sys.executable, "-c", "print('done'); raise SystemExit(3)"], 30)
    assert result.returncode == 3 and result.stdout == "done\n"
