import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "check_rules.py"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
MIDDLE_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def draw(path, boxes, extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, left, bottom, right, upper in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    if extra_top:
        layout.create_cell("OTHER").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def check(tmp_path, boxes):
    return run(draw(tmp_path / "test.gds", boxes))


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


def figure(output, text):
    match = re.search(re.escape(text) + r" ([0-9.]+) um", output)
    assert match, output
    return float(match.group(1))


# DRAWINGS
def lines(layer, first, second, space, length, shift=0.0):
    return [(METAL[layer], 0, 0, length, first),
            (METAL[layer], shift, first + space, shift + length, first + space + second)]


def nmos(left, bottom=0.0, width=2.0):
    return [(ACTIV, left, bottom, left + width, bottom + 1),
            (GATPOLY, left + width / 2 - 0.1, bottom - 0.3, left + width / 2 + 0.1, bottom + 1.3)]


def tie(left, bottom=0.0, contact=True):
    boxes = [(ACTIV, left, bottom, left + 1, bottom + 1), (PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)]
    if contact:
        boxes.append((CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))
    return boxes


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, first, space, length, shift, clean", [
    ("Metal1", 0.35, 0.20, 2.0, 0.0, False),
    ("Metal2", 0.35, 0.20, 2.0, 0.0, True),
    ("Metal1", 0.35, 0.23, 2.0, 0.0, True),
    ("Metal1", 0.35, 0.22, 2.0, 0.0, True),
    ("Metal1", 0.35, 0.21, 2.0, 0.0, False),
    ("Metal1", 0.29, 0.20, 2.0, 0.0, True),
    ("Metal1", 0.30, 0.20, 2.0, 0.0, True),
    ("Metal1", 0.31, 0.20, 2.0, 0.0, False),
    ("Metal1", 0.35, 0.20, 2.0, 1.1, True),
    ("Metal1", 0.35, 0.20, 2.0, 0.9, False),
    ("Metal1", 0.35, 0.20, 1.0, 0.0, True),
    ("Metal1", 0.35, 0.20, 1.01, 0.0, False),
])
def test_metal1_wide_space(tmp_path, layer, first, space, length, shift, clean):
    code, output = check(tmp_path, lines(layer, first, 0.2, space, length, shift))
    assert code == (0 if clean else 1), output
    assert ("M1.e violation" in output) != clean


@pytest.mark.parametrize("layer", MIDDLE_METALS)
@pytest.mark.parametrize("first, space, clean", [
    (0.40, 0.23, False), (0.40, 0.25, True), (0.39, 0.23, True), (0.35, 0.20, True)])
def test_metaln_wide_space(tmp_path, layer, first, space, clean):
    code, output = check(tmp_path, lines(layer, first, 0.21, space, 2.0))
    assert code == (0 if clean else 1), output
    rule = "M%s.e" % layer[-1]
    assert (rule + " violation: " + layer in output) != clean
    assert sum("violation" in line for line in output.splitlines()) == (0 if clean else 1)


def test_both_lines_wide(tmp_path):
    code, output = check(tmp_path, lines("Metal1", 0.35, 0.35, 0.20, 2.0))
    assert code == 1
    assert output.count("M1.e violation") == 1
    assert figure(output, "M1.e: Metal1 wider than 0.3 um, run above 1 um: smallest space") == pytest.approx(0.2)


@pytest.mark.parametrize("below, above", [(0.25, 0.21), (0.21, 0.25)])
def test_smallest_space_either_side(tmp_path, below, above):
    boxes = [(METAL["Metal1"], 0, 0, 2, 0.2), (METAL["Metal1"], 0, 0.2 + below, 2, 0.55 + below),
             (METAL["Metal1"], 0, 0.55 + below + above, 2, 0.75 + below + above)]
    code, output = check(tmp_path, boxes)
    assert code == 1
    assert figure(output, "smallest space") == pytest.approx(0.21)
    assert output.count("M1.e violation") == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, space, length, clean", [
    (11, 0.5, 11, False), (11, 0.61, 11, True), (9, 0.5, 11, True), (11, 0.5, 9, True), (10, 0.5, 11, True)])
def test_very_wide_space(tmp_path, layer, width, space, length, clean):
    code, output = check(tmp_path, lines(layer, width, 0.5, space, length))
    assert code == (0 if clean else 1), output
    rule = "M%s.f" % layer[-1]
    assert (rule + " violation" in output) != clean
    assert ".e violation" not in output


@pytest.mark.parametrize("width, space, length, clean", [
    (6, 4, 60, False), (6, 5.1, 60, True), (6, 5, 60, True), (4, 4, 60, True), (6, 4, 40, True), (6, 4, 50, True)])
def test_topmetal2_space(tmp_path, width, space, length, clean):
    code, output = check(tmp_path, lines("TopMetal2", width, 2, space, length))
    assert code == (0 if clean else 1), output
    assert ("TM2.bR violation: TopMetal2 space 4.000 um" in output) != clean


def test_no_wide_line_is_reported(tmp_path):
    code, output = check(tmp_path, lines("Metal1", 0.2, 0.2, 0.3, 2.0))
    assert code == 0
    assert "M1.e: Metal1 wider than 0.3 um, run above 1 um: no wide line" in output
    assert "TM2.bR: TopMetal2 wider than 5 um, run above 50 um: no wide line" in output


# LU.B
def test_tie_in_reach(tmp_path):
    code, output = check(tmp_path, nmos(0) + tie(12))
    assert code == 0, output
    assert figure(output, "largest distance from N+ to a substrate tie") == pytest.approx(12.0, abs=0.01)


def test_gate_is_part_of_nplus(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 1), (GATPOLY, -0.3, -0.3, 0.5, 1.3)] + tie(12)
    code, output = check(tmp_path, boxes)
    assert code == 0, output
    assert figure(output, "substrate tie") == pytest.approx(12.0, abs=0.01)


def test_tie_out_of_reach(tmp_path):
    code, output = check(tmp_path, nmos(0) + tie(27))
    assert code == 1
    assert figure(output, "largest distance from N+ to a substrate tie") == pytest.approx(27.0, abs=0.01)
    assert "LU.b violation" in output


@pytest.mark.parametrize("left, right", [(-19, 16), (-17, 18)])
def test_farthest_device_either_side(tmp_path, left, right):
    code, output = check(tmp_path, nmos(left) + nmos(right) + tie(0))
    assert code == 0, output
    assert figure(output, "substrate tie") == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("left, clean", [(20, True), (20.01, False)])
def test_reach_limit(tmp_path, left, clean):
    code, output = check(tmp_path, nmos(0) + tie(left))
    assert code == (0 if clean else 1), output


def test_long_bar_tied_at_one_end(tmp_path):
    code, output = check(tmp_path, [(ACTIV, 0, 0, 60, 1)] + tie(-2))
    assert code == 1
    assert figure(output, "substrate tie") == pytest.approx(61.0, abs=0.01)
    assert "LU.b violation: N+ beyond 20 um of a tie at" in output


def test_long_bar_tied_along(tmp_path):
    boxes = [(ACTIV, 0, 0, 60, 1)]
    for left in (0, 20, 40, 59):
        boxes += tie(left, bottom=2)
    code, output = check(tmp_path, boxes)
    assert code == 0, output
    assert figure(output, "substrate tie") == pytest.approx((9.5 ** 2 + 2 ** 2) ** 0.5, abs=0.01)


def test_nplus_in_nwell_is_not_counted(tmp_path):
    devices = nmos(0)
    code, output = check(tmp_path, devices + [(NWELL, -1, -1, 3, 2)])
    assert code == 0, output
    assert "no N+ Activ outside NWell" in output
    code, output = check(tmp_path, devices)
    assert code == 1
    assert "no substrate tie" in output


def test_uncontacted_tie_is_not_a_tie(tmp_path):
    code, output = check(tmp_path, nmos(0) + tie(5, contact=False))
    assert code == 1
    assert "no substrate tie" in output


def test_gate_without_nplus_fails(tmp_path):
    code, output = check(tmp_path, nmos(0) + [(PSD, -1, -1, 3, 2)] + tie(5))
    assert code == 2


# INPUTS
def test_missing_file(tmp_path):
    assert run(tmp_path / "none.gds")[0] == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert run(path)[0] == 2


def test_top_cell_choice(tmp_path):
    path = draw(tmp_path / "two.gds", lines("Metal1", 0.35, 0.2, 0.2, 2.0), extra_top=True)
    assert run(path)[0] == 2
    assert run(path, "--cell", "MISSING")[0] == 2
    code, output = run(path, "--cell", "TOP")
    assert code == 1
    assert "M1.e violation" in output
