from pathlib import Path

import pytest

from kerbuf import netlist

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def names(found):
    return [device.name for device in found]


def test_reference_found_by_connections():
    # XMref is diode-connected on an inner net and XMone is the one on vbn; the monitor and M2 are not
    assert names(netlist.find_reference(text("bias_known.spice"))) == ["xmone"]


def test_schematic_reference_is_one_device():
    found = netlist.check_reference(text("bias_schematic.spice"), text("bias_schematic.spice"))
    assert names(found) == ["xm1"]
    assert netlist.size(found) == (pytest.approx(40e-6), pytest.approx(2.5e-6))


def test_extracted_fingers_are_summed():
    # two of the four fingers have drain and source swapped; the dummy, monitor, M2 and cascode fingers are not M1
    found = netlist.check_reference(text("bias_extracted.spice"), text("bias_schematic.spice"))
    assert names(found) == ["x2", "x3", "x6", "x7"]
    assert netlist.size(found) == (pytest.approx(40e-6), pytest.approx(2.5e-6))


def test_reference_size_comes_from_the_schematic():
    with pytest.raises(netlist.NetlistError, match="total width of 40u, the schematic's M1 has 80u"):
        netlist.check_reference(text("bias_extracted.spice"), text("bias_schematic_wide.spice"))


def test_stray_device_fails():
    with pytest.raises(netlist.NetlistError, match="x2 x3 x6 x7 x18 have a total width of 42u"):
        netlist.check_reference(text("bias_extracted_stray.spice"), text("bias_schematic.spice"))


def test_finger_of_other_length_fails():
    with pytest.raises(netlist.NetlistError, match="x6 has l=3u, x2 has l=2.5u"):
        netlist.check_reference(text("bias_extracted_length.spice"), text("bias_schematic.spice"))


def test_two_schematic_diodes_fail_against_one():
    with pytest.raises(netlist.NetlistError, match="total width of 72u, the schematic's M1 has 36u"):
        netlist.check_reference(text("bias_two_diodes.spice"), text("bias_known.spice"))


def test_length_against_the_schematic():
    with pytest.raises(netlist.NetlistError, match="l=2.5u, the schematic's M1 has l=3u"):
        netlist.check_reference(text("bias_schematic.spice").replace("w=40u", "w=36u"), text("bias_known.spice"))


def test_none_found_fails():
    with pytest.raises(netlist.NetlistError, match="no diode-connected sg13_hv_nmos from vbn to vss"):
        netlist.check_reference(text("bias_extracted_none.spice"), text("bias_schematic.spice"))


def test_garbled_extraction_fails():
    with pytest.raises(netlist.NetlistError, match="x3 has 2 nodes"):
        netlist.check_reference(text("bias_extracted_garbled.spice"), text("bias_schematic.spice"))


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.find_reference(text("bias_garbled.spice"))


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.find_reference(text("bias_known.spice"), cell="input_stage")


def test_empty_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.check_reference(text("bias_extracted.spice"), "")


@pytest.mark.parametrize("line, message", [
    ("XM1 vbn vbn vss vss sg13_hv_nmos w=4O0u l=2.5u", "'4o0u' is not a number"),
    ("XM1 vbn vbn vss vss sg13_hv_nmos w={wunit} l=2.5u", "is not a number"),
    ("XM1 vbn vbn vss vss sg13_hv_nmos l=2.5u ng=4", "xm1 has no w"),
    ("XM1 vbn vbn vss vss sg13_hv_nmos w=20u l=2.5u m=2", "never made with m"),
])
def test_unreadable_device_fails(line, message):
    deck = f".subckt bias_generator vbn vss\n{line}\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.find_reference(deck)


@pytest.mark.parametrize("written, expected", [
    ("10u", 10e-6), ("1e-05", 10e-6), ("2.5um", 2.5e-6), ("40E-6", 40e-6), ("1meg", 1e6), ("3.4p", 3.4e-12), ("2", 2.0),
])
def test_values(written, expected):
    assert netlist.value(written) == pytest.approx(expected)


def test_probe_path():
    assert netlist.gm_probe("xbias", "xm1") == "@n.xbias.xm1.nsg13_hv_nmos[gm]"


def test_gm_sum_names_every_finger():
    found = netlist.find_reference(text("bias_extracted.spice"))
    assert netlist.gm_sum("xbias", found) == " + ".join(
        f"@n.xbias.{name}.nsg13_hv_nmos[gm]" for name in ("x2", "x3", "x6", "x7"))


def test_gm_sum_of_nothing_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.gm_sum("xbias", [])
