import os

import pytest

from kerbuf import compare

CASES = os.path.join(os.path.dirname(__file__), "cases", "compare")


def run(name, tmp_path):
    return compare.compare_files(os.path.join(CASES, "base.spice"), os.path.join(CASES, f"{name}.spice"),
                                 "mirror", str(tmp_path / f"{name}.lvs"))


def test_same_circuit_renamed_and_reordered(tmp_path):
    assert run("same", tmp_path) == []


def test_width_change_is_a_property_error(tmp_path):
    problems = run("width", tmp_path)
    assert any("property errors" in line for line in problems)
    assert any("only in the new" in line and "w=5e-06" in line for line in problems)


def test_finger_count_change_is_found_by_sizes(tmp_path):
    problems = run("fingers", tmp_path)
    assert problems
    assert not any("property errors" in line for line in problems)
    assert any("ng=1" in line for line in problems)


def test_wrong_connection_fails_the_match(tmp_path):
    problems = run("wired", tmp_path)
    assert any("do not match" in line for line in problems)


def test_wire_load_change(tmp_path):
    problems = run("load", tmp_path)
    assert any("value=2e-14" in line for line in problems)


def test_either_order(tmp_path):
    forward = compare.compare_files(os.path.join(CASES, "base.spice"), os.path.join(CASES, "width.spice"),
                                    "mirror", str(tmp_path / "forward.lvs"))
    backward = compare.compare_files(os.path.join(CASES, "width.spice"), os.path.join(CASES, "base.spice"),
                                     "mirror", str(tmp_path / "backward.lvs"))
    assert forward and backward


def test_empty_report_fails():
    with pytest.raises(compare.CompareError):
        compare.netgen_verdict("")


def test_report_without_final_line_fails():
    assert compare.netgen_verdict("Netlists match uniquely.\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        compare.compare_files(os.path.join(CASES, "base.spice"), str(tmp_path / "none.spice"), "mirror",
                              str(tmp_path / "none.lvs"))


def test_unknown_device_line_fails():
    text = ".subckt mirror a b\nq1 a b a npn\n.ends\n"
    with pytest.raises(compare.CompareError):
        compare.sizes(text, "mirror")


def test_main_reports_a_missing_cell(tmp_path, capsys):
    assert compare.main([CASES, str(tmp_path), "mirror"]) == 1
    assert "cannot compare" in capsys.readouterr().out
