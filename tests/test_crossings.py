import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from kerbuf import crossings, netlist, stages, trim_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BLOCK = (CASES / "crossings_block.sp").read_text()
BLOCK_LOG = (CASES / "crossings_block.log").read_text()
REFERENCE = (CASES / "crossings_reference.log").read_text()
OPEN_LOOP = (CASES / "crossings_open_loop.log").read_text()
FINGERS = (CASES / "stages_fingers.spice").read_text()
SCHEMATIC = (CASES / "stages_schematic.spice").read_text()
TOP = (ROOT / "cells" / "kerbuf.spice").read_text()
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


def deck(text, cells=FINGERS, iref=7.25e-6):
    probes = crossings.device_probes(text, cells, SCHEMATIC, TOP)
    return crossings.block_deck(text, "fast_wcs_hot", "/run/header.spice", "/run/cells.spice", probes, iref)


# BLOCK DECK

def test_block_deck_at_a_corner():
    # xmpfp is X55 and X225 in the finger case, X225 with drain and source swapped
    assert filled(deck(BLOCK)) == filled((CASES / "crossings_block_at_corner.sp").read_text())


def test_class_of_parallel_devices_is_summed():
    text = BLOCK.replace("{ids:xmpfp}*1e6", "{ids:xmnt3}*1e6")
    lines = deck(text, cells=SCHEMATIC).splitlines()
    terms = " + ".join(f"abs(@n.xinput.xmnt{k}.nsg13_hv_nmos[ids])" for k in range(1, 5))
    assert f"let i_refill_p_ua = ({terms})*1e6" in lines


def test_fingers_of_a_device_are_summed():
    text = BLOCK.replace("{ids:xmpfp}*1e6", "{gm:xmsw}*1e6").replace("save all {ids:xmpfp}", "save all {ids:xmsw}")
    lines = deck(text).splitlines()
    total = next(line for line in lines if line.startswith("let i_refill_p_ua = "))
    saved = next(line for line in lines if line.startswith("save all "))
    assert total.count("nsg13_hv_pmos[gm]") == 21 and total.count(" + ") == 20
    assert len(saved.split()) == 2 + 21 + 1 and saved.count("[ids]") == 21
    assert "{" not in total + saved


def test_probes_follow_the_instance_of_kerbuf():
    found = crossings.device_probes(BLOCK, FINGERS, SCHEMATIC, TOP)
    assert found["xmpfp"].paths == ["xinput.x55", "xinput.x225"]
    assert found["xmpfp"].width == pytest.approx(20e-6)


@pytest.mark.parametrize("broken, words", [
    (BLOCK.replace(".options", ".lib cornerMOShv.lib mos_tt\n.options"), "'.lib"),
    (BLOCK.replace(".options", ".temp 27\n.options"), "'.temp"),
    (BLOCK.replace(".options", ".include ../../build/netlist/input_stage.spice\n.options"), "'.include"),
    (BLOCK.replace(".options", ".param vdd=3.3\n.options"), "'.param vdd="),
    (BLOCK.replace(".options", ".param iref=7u\n.options"), "'.param iref="),
    (BLOCK.replace("{ids:xmpfp}*1e6", "{vgs:xmpfp}*1e6"), "vgs"),
    (BLOCK.replace("{ids:xmpfp}*1e6", "{ids:xmpq}*1e6"), "no cell that the deck places"),
    (BLOCK.replace("{ids:xmpfp}*1e6", "{ids:xm1}*1e6"), "no cell that the deck places"),
    (BLOCK.replace("{ids:xmpfp}*1e6", "{ids:xrfp}*1e6"), "rppd"),
    (BLOCK.replace("xinput vdd", "X1 vdd"), "need xinput"),
], ids=["lib", "temp", "include", "vdd", "iref", "quantity", "device", "other_cell", "resistor", "instance"])
def test_garbled_deck_fails(broken, words):
    with pytest.raises(crossings.CrossingError, match=words):
        deck(broken)


def test_device_of_wrong_width_fails():
    cells = FINGERS.replace("\nX225 refill_p refill_gate dp_p", "\n* X225 refill_p refill_gate dp_p")
    with pytest.raises(netlist.NetlistError, match="total width"):
        deck(BLOCK, cells=cells)


@pytest.mark.parametrize("text, iref", [(BLOCK, None), (BLOCK.replace("{iref}", "7u"), 7e-6)],
                         ids=["iref_unset", "iref_unused"])
def test_iref_and_deck_must_agree(text, iref):
    with pytest.raises(crossings.CrossingError, match="iref"):
        deck(text, iref=iref)


def block_benches():
    with open(ROOT / "crossings" / "kerbuf_crossings.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    return [bench["command"].split()[4:] for bench in benches]


@pytest.mark.parametrize("command", block_benches(), ids=lambda command: command[0])
def test_every_block_bench_fills_on_the_finger_case(command):
    path, flags = command[0], command[1:]
    assert set(flags) <= {"--iref"}
    text = (ROOT / path).read_text()
    iref = 7e-6 if "--iref" in flags else None
    result = deck(text, iref=iref)
    assert result.startswith(f"{text.splitlines()[0]} at fast_wcs_hot\n.include /run/header.spice\n")
    assert not crossings.TOKEN.search(result) and "@n.x" in result
    assert crossings.declared(text)


# REFERENCE CURRENT AND BLOCK RUN

def fake_ngspice(monkeypatch, outputs, schematic="bias_schematic.spice"):
    """Replace ngspice by the given output of each deck name, and keep the decks."""
    monkeypatch.setattr(stages, "SCHEMATIC", str(CASES / schematic))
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
    assert "let iref = abs(@n.xbias.x2.nsg13_hv_nmos[ids]) + abs(@n.xbias.x3.nsg13_hv_nmos[ids])" \
           " + abs(@n.xbias.x6.nsg13_hv_nmos[ids]) + abs(@n.xbias.x7.nsg13_hv_nmos[ids])" in lines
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


def run_block(monkeypatch, tmp_path, log, reference=REFERENCE, text=BLOCK, flags=("--iref",)):
    for name, value in (("DIR", tmp_path), ("HEADER", "/run/header.spice"),
                        ("NETLIST", CASES / "stages_fingers.spice"), ("CORNER", "fast_wcs_hot")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (tmp_path / "deck.sp").write_text(text)
    decks = fake_ngspice(monkeypatch, {"reference": reference, "block": log}, "stages_schematic.spice")
    return crossings.main(["block", str(tmp_path / "deck.sp"), *flags]), decks


def test_block_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    code, decks = run_block(monkeypatch, tmp_path, BLOCK_LOG)
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "bias_iref_ua = 7.03125", "vref_v = 1.41237", "i_vdd_ua = 45.23", "i_refill_p_ua = 0.1164", "vref_v_2 = 1.398"]
    lines = decks["block"].splitlines()
    assert lines[:4] == ["input_stage block bench at fast_wcs_hot", ".include /run/header.spice",
                         f".include {CASES / 'stages_fingers.spice'}", ".param iref=7.03125e-06"]
    assert "let iref = abs(@n.xbias.xm1.nsg13_hv_nmos[ids])" in decks["reference"].splitlines()


@pytest.mark.parametrize("change, words", [
    (("i_vdd_ua = 4.523000e+01\n", "i_vdd_ua = 4.523000e+01\nError: no such vector p_tail_vdsat_v\n"), "Error"),
    (("i_vdd_ua = 4.523000e+01\n", "doAnalyses: TRAN:  Timestep too small\n"), "Timestep"),
    (("i_vdd_ua = 4.523000e+01", "i_vdd_ua = 4.52e+0l"), "unparsed"),
    (("i_vdd_ua = 4.523000e+01", "i_vdd_ua = nan"), "unparsed"),
    (("i_refill_p_ua = 0.1164", "i_refill_p_ua = "), "unparsed"),
    (("i_refill_p_ua = 0.1164\n", ""), "printed no i_refill_p_ua"),
    (("vref_v = 1.412370e+00\ni_vdd_ua = 4.523000e+01\n", ""), "printed no i_vdd_ua"),
    (("i_vdd_ua = 4.523000e+01\n", "i_vdd_ua = 4.523000e+01\nstray_v = inf\n"), "stray_v"),
], ids=["error", "timestep", "garbled", "nan", "empty_echo", "missing_echo", "missing_print", "undeclared_inf"])
def test_bad_block_log_fails(monkeypatch, tmp_path, capsys, change, words):
    log = BLOCK_LOG.replace(*change)
    assert log != BLOCK_LOG
    assert run_block(monkeypatch, tmp_path, log)[0] == 1
    error = capsys.readouterr().err
    assert error.startswith("crossings: ") and words in error


def test_block_log_without_figures_fails(monkeypatch, tmp_path, capsys):
    text = "\n".join(line for line in BLOCK.splitlines() if not line.startswith(("print", "echo"))) + "\n"
    assert run_block(monkeypatch, tmp_path, "Circuit: input_stage block bench\n", text=text)[0] == 1
    assert "no figures" in capsys.readouterr().err


def test_block_run_with_garbled_reference_fails(monkeypatch, tmp_path, capsys):
    assert run_block(monkeypatch, tmp_path, BLOCK_LOG, REFERENCE.replace("7.031250000e-06", "7.03l25e-06"))[0] == 1
    assert "unparsed" in capsys.readouterr().err


def test_block_run_without_its_iref_flag_fails_before_ngspice(monkeypatch, tmp_path, capsys):
    code, decks = run_block(monkeypatch, tmp_path, BLOCK_LOG, flags=())
    assert code == 1 and decks == {}
    assert "--iref" in capsys.readouterr().err


def test_declared_figures_of_the_case():
    assert crossings.declared(BLOCK) == ["vref_v", "i_vdd_ua", "i_refill_p_ua"]


@pytest.mark.parametrize("missing", ["deck", "netlist", "corner"])
def test_block_run_without_an_input_fails(monkeypatch, tmp_path, capsys, missing):
    for name, value in (("DIR", tmp_path), ("HEADER", "/run/header.spice"),
                        ("NETLIST", tmp_path / "cells.spice" if missing == "netlist" else CASES / "stages_fingers.spice"),
                        ("CORNER", "fast_wcs_hot")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    if missing == "corner":
        monkeypatch.delenv("SIGNOFF_CORNER")
    deck_path = tmp_path / "absent.sp" if missing == "deck" else CASES / "crossings_block.sp"
    decks = fake_ngspice(monkeypatch, {"reference": REFERENCE, "block": BLOCK_LOG}, "stages_schematic.spice")
    assert crossings.main(["block", str(deck_path), "--iref"]) == 1
    assert decks == {} and capsys.readouterr().err.startswith("crossings: ")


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
        assert "--schematic" not in command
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
