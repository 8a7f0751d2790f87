from collections import Counter
from pathlib import Path

import pytest

from kerbuf import netlist, stages

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SCHEMATIC = (CASES / "stages_schematic.spice").read_text()
SCHEMATICS = {cell: SCHEMATIC for cell in ("bias_generator", "input_stage", "output_stage")}
TOP = (ROOT / "cells" / "kerbuf.spice").read_text()
FINGERS = (CASES / "stages_fingers.spice").read_text()
FLAT = (CASES / "stages_flat.spice").read_text()

# schematic fingers (ng) of each noise group; XRCP and XRCN are cut into strips in the cases
GROUP_FINGERS = {"input_pairs": 25 + 25 + 19 + 19, "input_refill": 12 + 1 + 2 + 1 + 2 + 1 + 2,
                 "summing_sources": 8 + 8 + 1 + 1 + 26 + 26 + 1 + 1}


def view(text, cell="input_stage"):
    return stages.view(text, cell, SCHEMATIC, TOP)


def add_line(text, cell, line):
    return text.replace(f".ends {cell}", f"{line}\n.ends {cell}")


def drop_class(text, cell, name):
    """The netlist without any device of the schematic name's class."""
    cell_view = view(text, cell)
    found = cell_view.named([name])[name]
    names = {device.name for device in found.fingers}
    kept = [line for line in text.splitlines() if not line or line.split()[0].lower() not in names]
    return "\n".join(kept) + "\n"


def test_schematic_classes_join_devices_of_identical_connections():
    classes = {cls.names: cls for cls in stages.classes(SCHEMATIC, "input_stage")}
    tails = classes[tuple(f"xmpt{k}" for k in range(1, 8))]
    assert (tails.model, tails.ends, tails.gate, tails.bulk) == ("sg13_hv_pmos", {"tail_p", "vdd"}, "isnk_in", "vdd")
    assert (tails.width, tails.length) == (pytest.approx(560e-6), pytest.approx(1e-6))
    assert classes[("xrfp",)].ends == {"vdd", "refill_p"}
    assert len(classes) == 18


def test_schematic_switch_is_one_device():
    found = view(SCHEMATIC).named(["xmsw"])["xmsw"]
    assert found.paths == ["xinput.xmsw"]
    assert (found.width, found.length) == (pytest.approx(210e-6), pytest.approx(1e-6))


def test_renumbered_fingers_sum_to_the_schematic():
    # 21 fingers of 10u, every second with drain and source swapped
    found = view(FINGERS).named(["xmsw", "xmpt4", "xmpfp", "xrfp"])
    switch = found["xmsw"]
    assert len(switch.fingers) == 21 and all(path.startswith("xinput.x") for path in switch.paths)
    assert switch.width == pytest.approx(210e-6)
    assert {(device.drain, device.source) for device in switch.fingers} == {("steer", "tail_p"), ("tail_p", "steer")}
    assert len(found["xmpt4"].fingers) == 56 and found["xmpt4"].width == pytest.approx(560e-6)
    assert found["xmpfp"].source == "xinput.refill_p"
    assert len(found["xrfp"].fingers) == 1


@pytest.mark.parametrize("cell", ["input_stage", "output_stage"])
@pytest.mark.parametrize("text", [FINGERS, FLAT], ids=["fingers", "flat"])
def test_every_named_group_device_is_found_whole(text, cell):
    cell_view = view(text, cell)
    for _, names in stages.NAMED_GROUPS[cell]:
        for name, found in cell_view.named(names).items():
            reference = view(SCHEMATIC, cell).named([name])[name]
            assert (found.width, found.length) == (pytest.approx(reference.width), pytest.approx(reference.length))


def test_flat_names():
    found = view(FLAT).named(["xmsw", "xmpfp", "xmnp"])
    switch = found["xmsw"]
    assert len(switch.fingers) == 21 and switch.width == pytest.approx(210e-6)
    assert all("." not in path for path in switch.paths)
    assert {device.gate for device in switch.fingers} == {"isrc_in"}
    assert {device.bulk for device in switch.fingers} == {"xinput_tail_p"}
    assert found["xmpfp"].source == "xinput_refill_p"
    assert found["xmnp"].fingers[0].gate == "inp"


def test_flat_output_stage_ports_take_the_top_level_nets():
    found = view(FLAT, "output_stage").named(["xmpl"])["xmpl"]
    assert len(found.fingers) == 8
    assert {frozenset((device.drain, device.source)) for device in found.fingers} == {
        frozenset(("dn_n", "xoutput_top_degen_left"))}
    assert {(device.gate, device.bulk) for device in found.fingers} == {("xoutput_mirror_gate", "vdd")}


def test_switch_probe_sums_every_finger():
    vectors, current = stages.switch_probe(FINGERS, schematic=SCHEMATIC, top=TOP)
    assert len(vectors.split()) == 21
    assert current.count("abs(@n.xdut.xinput.x") == 21
    vectors, current = stages.switch_probe(FLAT, schematic=SCHEMATIC, top=TOP)
    assert vectors.split()[0].startswith("@n.xdut.x") and "xinput" not in vectors
    assert current.count(" + ") == 20


def test_missing_device_fails():
    with pytest.raises(netlist.NetlistError, match="no device with the connections of xmpp"):
        view(drop_class(FINGERS, "input_stage", "xmpp")).named(["xmpp"])


def test_missing_finger_fails():
    finger = view(FINGERS).named(["xmsw"])["xmsw"].fingers[5].name
    text = "\n".join(line for line in FINGERS.splitlines() if not line.lower().startswith(finger + " "))
    with pytest.raises(netlist.NetlistError, match="total width of 200u, the schematic's 210u"):
        view(text).named(["xmsw"])


@pytest.mark.parametrize("text", [FINGERS, FLAT], ids=["fingers", "flat"])
def test_stray_device_of_another_width_fails(text):
    nets = ("steer isrc_in tail_p tail_p" if text is FINGERS
            else "xinput_steer isrc_in xinput_tail_p xinput_tail_p")
    cell = "input_stage" if text is FINGERS else "kerbuf"
    stray = add_line(text, cell, f"X999 {nets} sg13_hv_pmos w=5u l=1u")
    with pytest.raises(netlist.NetlistError, match="x999 of xmsw have a total width of 215u, the schematic's 210u"):
        view(stray).named(["xmsw"])


def test_stray_device_of_another_length_fails():
    stray = add_line(FINGERS, "input_stage", "X999 tail_p isrc_in steer tail_p sg13_hv_pmos w=10u l=2u")
    with pytest.raises(netlist.NetlistError, match="x999 has l=2u"):
        view(stray).named(["xmsw"])


def test_stray_resistor_on_the_ends_fails():
    stray = add_line(FINGERS, "input_stage", "X999 refill_p vdd vss rppd l=190u w=2u")
    with pytest.raises(netlist.NetlistError, match="2 resistors, the schematic has 1"):
        view(stray).named(["xrfp"])


def test_resistor_of_another_size_fails():
    resistor = view(FINGERS).named(["xrfp"])["xrfp"].fingers[0].name
    lines = [line.replace("l=190u", "l=150u") if line.lower().startswith(resistor + " ") else line
             for line in FINGERS.splitlines()]
    with pytest.raises(netlist.NetlistError, match="l=150u, the schematic's w=2u l=190u"):
        view("\n".join(lines)).named(["xrfp"])


def test_named_resistor_cut_into_strips_fails():
    resistor = view(FINGERS, "output_stage").named(["xrtl"])["xrtl"].fingers[0].name
    text = "\n".join(line for line in FINGERS.splitlines() if not line.lower().startswith(resistor + " "))
    text = add_line(text, "output_stage",
                    "X900 vdd net_9 vss rppd l=8.5u w=2u\nX901 net_9 top_degen_left vss rppd l=8.5u w=2u")
    with pytest.raises(netlist.NetlistError, match="no device with the connections of xrtl"):
        view(text, "output_stage").named(["xrtl"])


def test_name_missing_from_the_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="the schematic of input_stage has no xmsx"):
        view(FINGERS).named(["xmsx"])


def test_netlist_without_the_cell_or_a_flat_kerbuf_fails():
    with pytest.raises(netlist.NetlistError, match="neither input_stage nor a flat kerbuf"):
        view(SCHEMATIC.replace("input_stage", "other_stage"))


@pytest.mark.parametrize("text", [SCHEMATIC, FINGERS, FLAT], ids=["schematic", "fingers", "flat"])
def test_noise_labels(text):
    labels = stages.noise_labels(text, SCHEMATICS, TOP)
    counts = Counter(labels.values())
    if text is SCHEMATIC:
        assert counts == {"input_pairs": 4, "input_refill": 7, "input_tails_switch_mirror": 19, "summing_sources": 8,
                          "cascodes_class_ab_output": 22, "bias_generator": 56}
    else:
        for label, fingers in GROUP_FINGERS.items():
            assert counts[label] == fingers
        # MOS fingers plus resistor strips of the other devices
        assert counts["input_tails_switch_mirror"] == 141
        assert counts["cascodes_class_ab_output"] == 187 + (1 if text is FINGERS else 2)
    assert labels[view(text).named(["xmsw"])["xmsw"].paths[0]] == "input_tails_switch_mirror"


def test_group_member_left_out_of_the_schematic_is_not_looked_for():
    lines = [line for line in SCHEMATIC.splitlines() if line.split()[:1] not in (["XRTL"], ["XRTR"])]
    text = "\n".join(lines).replace("top_degen_left vdd sg13_hv_pmos", "vdd vdd sg13_hv_pmos")
    text = text.replace("top_degen_right vdd sg13_hv_pmos", "vdd vdd sg13_hv_pmos") + "\n"
    schematics = {cell: text for cell in SCHEMATICS}
    counts = Counter(stages.noise_labels(text, schematics, TOP).values())
    assert counts["summing_sources"] == 6
    # against the full schematic the same netlist still fails
    with pytest.raises(netlist.NetlistError, match="no device with the connections of xmpl"):
        stages.noise_labels(text, SCHEMATICS, TOP)


def test_flat_bias_generator_devices_on_top_level_nets_are_placed_by_their_connections():
    labels = stages.noise_labels(FLAT, SCHEMATICS, TOP)
    _, body = netlist.subckt_body(FLAT, "kerbuf")
    reference = [device.name for device in netlist.devices(body, "sg13_hv_nmos")
                 if device.gate == "vbn" and {device.drain, device.source} == {"vbn", "vss"}]
    assert len(reference) == 4 and {labels[name] for name in reference} == {"bias_generator"}
    assert Counter(labels.values())["bias_generator"] == 207


def test_flat_device_joining_two_cells_fails():
    stray = add_line(FLAT, "kerbuf", "X999 xinput_steer xoutput_gate_p vss vss sg13_hv_nmos w=1u l=1u")
    with pytest.raises(netlist.NetlistError, match="x999 joins nets of input_stage and output_stage"):
        stages.noise_labels(stray, SCHEMATICS, TOP)


def test_flat_device_of_no_cell_fails():
    stray = add_line(FLAT, "kerbuf", "X999 out vdd vss vss sg13_hv_nmos w=1u l=1u")
    with pytest.raises(netlist.NetlistError, match="x999 on out vdd vss vss belongs to no one cell"):
        stages.noise_labels(stray, SCHEMATICS, TOP)


def test_element_pattern_is_exact():
    pattern = stages.element_pattern("xdut.", ["xinput.x1", "x2"])
    assert pattern.search("n.xdut.xinput.x1.nsg13_hv_pmos")
    assert pattern.search("n.xdut.x2.nr1")
    assert not pattern.search("n.xdut.xinput.x12.nsg13_hv_pmos")
    assert not pattern.search("n.xdut.xinput.x1.nsg13_hv_pmos_flicker")
    assert not stages.element_pattern("xdut.", []).search("n.xdut.x2.nr1")


def test_sums_name_every_finger():
    found = view(FINGERS).named(["xmpfp"])["xmpfp"]
    assert stages.gm_sum("", found) == " + ".join(f"@n.{path}.nsg13_hv_pmos[gm]" for path in found.paths)
    assert stages.current_sum("xdut.", found) == " + ".join(
        f"abs(@n.xdut.{path}.nsg13_hv_pmos[ids])" for path in found.paths)
