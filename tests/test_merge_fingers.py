from pathlib import Path

import pytest

from kerbuf import merge_fingers, netlist

CASES = Path(__file__).parent / "cases" / "merge"


def merged_devices(name):
    text, fingers, devices = merge_fingers.merge((CASES / name).read_text())
    _, body = netlist.subckt_body(text, "cell")
    found = {device.name: device for model in merge_fingers.MOS_MODELS for device in netlist.devices(body, model)}
    return text, fingers, devices, found


def params(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_parallel_fingers_become_one_device_with_the_summed_width():
    text, fingers, devices, found = merged_devices("fingers.spice")
    assert (fingers, devices) == (7, 4)
    assert sorted(found) == ["x0", "x4", "x5", "x7"]
    assert found["x0"].width == pytest.approx(40e-6)
    assert params(text, "X0")["ng"] == "4"


def test_turned_fingers_give_their_drain_area_to_the_source_side():
    text, *_ = merged_devices("fingers.spice")
    merged = params(text, "X0")
    assert netlist.value(merged["ad"]) == pytest.approx(2 * 1e-12 + 2 * 20e-12)
    assert netlist.value(merged["as"]) == pytest.approx(2 * 2e-12 + 2 * 10e-12)
    assert netlist.value(merged["pd"]) == pytest.approx(2 * 4e-6 + 2 * 60e-6)
    assert netlist.value(merged["ps"]) == pytest.approx(2 * 6e-6 + 2 * 40e-6)


def test_other_length_gate_or_model_stays_apart():
    _, _, _, found = merged_devices("fingers.spice")
    assert found["x4"].length == pytest.approx(2e-6) and found["x4"].width == pytest.approx(10e-6)
    assert found["x5"].gate == "vss" and found["x5"].width == pytest.approx(10e-6)
    assert found["x7"].model == "sg13_hv_pmos"


def test_other_lines_are_kept():
    text, *_ = merged_devices("fingers.spice")
    for line in ("Cw0 a b 1.5e-15", "X6 a b vss rppd l=20u w=2u", "Rfloat0 net_1 0 1e15", ".ends cell"):
        assert line in text.splitlines()


@pytest.mark.parametrize("name", ["three_nodes.spice", "no_junctions.spice", "two_fingers_in_one.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge((CASES / name).read_text())


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(out)]) == 0
    assert "7 fingers into 4 devices" in capsys.readouterr().out
    assert out.read_text().splitlines()[0].startswith("* ")


@pytest.mark.parametrize("text", [None, "* no subcircuit\nX0 a g b vss sg13_hv_nmos w=1u l=1u\n",
                                  ".subckt cell a b\nR1 a b 1k\n.ends cell\n"])
def test_command_fails_on_a_missing_or_empty_netlist(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
