from pathlib import Path

import pytest

from kerbuf import noise_groups, stages

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "stages_schematic.spice").read_text()
SCHEMATICS = {cell: SCHEMATIC for cell in ("bias_generator", "input_stage", "output_stage")}
TOP = (Path(__file__).parent.parent / "cells" / "kerbuf.spice").read_text()


def labels(name="stages_schematic.spice"):
    return stages.noise_labels((CASES / name).read_text(), SCHEMATICS, TOP)


def groups_of(text, found=None):
    return noise_groups.group(*noise_groups.parse(text), noise_groups.groups(found or labels()))


def known():
    return (CASES / "noise_known.txt").read_text()


def test_known_answer():
    # out/in gain 2: 12, 10 and 9 nV/rtHz at out are 6, 5 and 4.5 at the input
    groups = groups_of(known())
    assert groups["source_1k"] == pytest.approx(6.0, rel=1e-4)
    assert groups["input_pairs"] == pytest.approx(5.0, rel=1e-4)
    assert groups["summing_sources"] == pytest.approx(4.5, rel=1e-4)
    assert groups["bias_generator"] == 0.0


def test_parts_are_not_counted_twice():
    elements, _, _ = noise_groups.parse(known())
    assert sorted(elements) == ["n.xdut.xinput.xmnn.nsg13_hv_nmos", "n.xdut.xinput.xmpp.nsg13_hv_pmos",
                                "n.xdut.xoutput.xrtl.nr1", "rsource"]


def test_element_in_no_group_fails():
    text = known() + "onoise_n.xdut.xspare.xm1.nsg13_hv_nmos = 1e-12\n"
    with pytest.raises(noise_groups.NoiseGroupError, match="no group"):
        groups_of(text)


def test_missing_element_fails():
    text = known().replace("onoise_n.xdut.xoutput.xrtl.nr1 = 9.000000e-09\n", "")
    with pytest.raises(noise_groups.NoiseGroupError, match="groups give"):
        groups_of(text)


def test_missing_total_fails():
    with pytest.raises(noise_groups.NoiseGroupError, match="inoise_spectrum"):
        groups_of(known().replace("inoise_spectrum", "inoise_total"))


def test_garbled_line_fails():
    with pytest.raises(noise_groups.NoiseGroupError, match="line 4"):
        groups_of(known().replace("onoise_rsource = 1.200000e-08", "onoise_rsource : twelve"))


def contributions(found, values):
    """A contributions file with every device of each group at the value given for its group, gain 1."""
    lines, total = [], 0.0
    for path, label in sorted(found.items()):
        value = values.get(label, 0.0)
        total += value * value
        lines += [f"onoise_n.xdut.{path}.nsg13_hv_pmos = {value:.6e}", f"onoise_n.xdut.{path}.nsg13_hv_pmos_flicker = 0"]
    lines += [f"inoise_spectrum = {total ** 0.5:.9e}", f"onoise_spectrum = {total ** 0.5:.9e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", ["stages_fingers.spice", "stages_flat.spice"])
def test_renumbered_fingers_fall_in_their_groups(case):
    # pairs 88 fingers at 1 nV and the summing sources 72 at 2 nV
    found = labels(case)
    groups = groups_of(contributions(found, {"input_pairs": 1e-9, "summing_sources": 2e-9}), found)
    assert groups["input_pairs"] == pytest.approx(88 ** 0.5, rel=1e-5)
    assert groups["summing_sources"] == pytest.approx(2 * 72 ** 0.5, rel=1e-5)
    assert groups["input_tails_switch_mirror"] == 0.0


def test_a_group_left_out_of_the_netlist_reads_short():
    found = {path: label for path, label in labels("stages_fingers.spice").items() if label != "input_pairs"}
    text = contributions(labels("stages_fingers.spice"), {"input_pairs": 1e-9})
    with pytest.raises(noise_groups.NoiseGroupError, match="no group"):
        groups_of(text, found)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert noise_groups.main() == 1


def test_missing_netlist_variable_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise_groups.main() == 2
