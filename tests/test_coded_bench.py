import math
import re
from pathlib import Path

import pytest

from kerbuf import coded_bench

ROOT = Path(__file__).parent.parent
DECK = "* bench title\n.include ../cells/kerbuf.spice\n.param code=8\nvdd vdd 0 3.3\n.end\n"


def test_deck_at_a_code():
    text = coded_bench.coded_deck(DECK, 12, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* bench title (code 12)"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=12" in lines and ".param code=8" not in lines
    assert f".include {ROOT / 'cells' / 'kerbuf.spice'}" in lines


def test_macro_deck_leaves_out_the_top_level():
    """The drawn macro's netlist holds kerbuf itself; a second definition would replace it."""
    lines = coded_bench.coded_deck(DECK, 3, "h", "c", macro=True).splitlines()
    assert not [line for line in lines if "kerbuf.spice" in line]
    assert lines[1:3] == [".include h", ".include c"]
    assert ".param code=3" in lines


@pytest.mark.parametrize("broken", [DECK.replace(".param code=8\n", ""),
                                    DECK + ".param code=8\n",
                                    DECK.replace(".include ../cells/kerbuf.spice\n", "")])
def test_deck_without_one_code_line_or_top_fails(broken):
    with pytest.raises(coded_bench.CodedBenchError):
        coded_bench.coded_deck(broken, 12, "h", "c")


def test_code_out_of_range_fails():
    with pytest.raises(coded_bench.CodedBenchError, match="4-bit"):
        coded_bench.coded_deck(DECK, 16, "h", "c")


# the two stage decks hold the bias generator at code 8 by its wiring; every other deck
# sets the code through its trim sources
STAGE_DECKS = [ROOT / "benches" / name for name in ("input_stage_noise.sp", "output_stage_power.sp")]
CODED_DECKS = [deck for deck in sorted((ROOT / "benches").glob("*.sp")) if deck not in STAGE_DECKS]


@pytest.mark.parametrize("deck", STAGE_DECKS, ids=lambda p: p.name)
def test_stage_decks_hold_the_bias_generator_at_code_8(deck):
    lines = re.findall(r"^xbias vdd vss (\w+) (\w+) (\w+) (\w+) ", deck.read_text(), re.MULTILINE)
    assert lines == [("vdd", "vss", "vss", "vss")]


@pytest.mark.parametrize("deck", CODED_DECKS, ids=lambda p: p.name)
def test_bench_trim_pins_follow_the_code(deck):
    """Each bench's trim sources give trim3..trim0 = the binary code, for all 16 codes."""
    text = deck.read_text()
    formulas = dict(re.findall(r"^etrim(\d) trim\d 0 vdd 0 \{(.+)\}$", text, re.MULTILINE))
    assert sorted(formulas) == ["0", "1", "2", "3"]
    for code in range(16):
        for bit, formula in formulas.items():
            level = eval(formula, {"floor": math.floor, "code": code})
            assert level == (code >> int(bit)) & 1, (code, bit)


def test_worst_in_both_orders():
    rules = {"gain_db": "min", "noise_nv": "max", "vos_mv": "abs"}
    first = {8: {"gain_db": 90.0, "noise_nv": 13.0, "vos_mv": -2.0}, 12: {"gain_db": 80.0, "noise_nv": 16.0, "vos_mv": 1.0}}
    second = {8: first[12], 12: first[8]}
    for runs in (first, second):
        assert coded_bench.worst(runs, rules) == {"gain_db": 80.0, "noise_nv": 16.0, "vos_mv": -2.0}


def test_missing_figure_fails():
    with pytest.raises(coded_bench.CodedBenchError, match="code 12 printed no gain_db"):
        coded_bench.worst({8: {"gain_db": 90.0}, 12: {}}, {"gain_db": "min"})


def test_figures_read_only_name_equals_number():
    output = "gain_db = 91.7\nCircuit: x\nugf_mhz = nan\nedge_low            =  1.390364e+00\npm = 6 deg\n"
    assert coded_bench.figures(output) == {"gain_db": 91.7, "edge_low": 1.390364}


def test_bad_rule_fails():
    with pytest.raises(coded_bench.CodedBenchError, match="NAME:RULE"):
        coded_bench.parse_rules(["gain_db:lowest"])


def test_data_files_are_kept_for_each_code(tmp_path):
    (tmp_path / "step.dat").write_text("1 2\n")
    (tmp_path / "curve_open_loop.txt").write_text("3 4\n")
    (tmp_path / "code8.log").write_text("log\n")
    coded_bench.keep_data(str(tmp_path), 8)
    (tmp_path / "step.dat").write_text("5 6\n")
    coded_bench.keep_data(str(tmp_path), 11)
    assert (tmp_path / "code8_step.dat").read_text() == "1 2\n"
    assert (tmp_path / "code11_step.dat").read_text() == "5 6\n"
    assert (tmp_path / "code8_curve_open_loop.txt").exists()
    assert not (tmp_path / "code11_code8_step.dat").exists()
    assert not (tmp_path / "code8_code8.log").exists()


def test_previous_run_data_is_cleared(tmp_path):
    for name in ("loop_1.dat", "loop_points.dat", "curve_open_loop.txt", "code8_loop_1.dat", "tester.csv"):
        (tmp_path / name).write_text("1\n")
    coded_bench.clear_data(str(tmp_path))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["code8_loop_1.dat", "tester.csv"]


SWITCH_DECK = DECK.replace(".end\n", "save {switch_vectors}\nlet switch = {switch_current}\n.end\n")
CASES = ROOT / "tests" / "cases"


def test_switch_probes_are_written_into_the_deck():
    found = {"switch_vectors": "@a[ids] @b[ids]", "switch_current": "abs(@a[ids]) + abs(@b[ids])"}
    lines = coded_bench.coded_deck(SWITCH_DECK, 8, "h", "c", found).splitlines()
    assert "save @a[ids] @b[ids]" in lines
    assert "let switch = abs(@a[ids]) + abs(@b[ids])" in lines


def test_deck_asking_for_a_probe_not_given_fails():
    with pytest.raises(coded_bench.CodedBenchError, match="switch_current"):
        coded_bench.coded_deck(SWITCH_DECK, 8, "h", "c", {"switch_vectors": "@a[ids]"})


def test_switch_probes_from_renumbered_fingers():
    found = coded_bench.probes(SWITCH_DECK, (CASES / "stages_fingers.spice").read_text(),
                               (CASES / "stages_schematic.spice").read_text(), (ROOT / "cells" / "kerbuf.spice").read_text())
    assert len(found["switch_vectors"].split()) == 21
    assert found["switch_current"].count("abs(") == 21


def test_deck_without_probes_needs_no_netlist():
    assert coded_bench.probes(DECK, "") == {}


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda p: p.name)
def test_amplifier_decks_name_no_stage_device(deck):
    assert not re.search(r"@n\.xdut\.x(input|output)\.", deck.read_text(), re.IGNORECASE)
