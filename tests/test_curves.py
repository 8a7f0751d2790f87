import os
import shutil

import pytest

from kerbuf import curves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_wrdata_pairs():
    x, (gain, phase) = curves.wrdata(os.path.join(CASES, "curve_two_vectors.txt"), 2)
    assert list(x) == [1.0, 10.0, 100.0]
    assert list(gain) == [100.0, 80.0, 60.0]
    assert list(phase) == [-1.0, -5.0, -45.0]


def test_wrdata_with_the_wrong_vector_count_fails():
    with pytest.raises(curves.CurveError):
        curves.wrdata(os.path.join(CASES, "curve_two_vectors.txt"), 1)


def test_wrdata_of_two_sweeps_fails():
    with pytest.raises(curves.CurveError, match="sweep"):
        curves.wrdata(os.path.join(CASES, "curve_two_sweeps.txt"), 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        curves.wrdata(str(tmp_path / "none.txt"), 2)


def test_shipped_code_from_the_log(tmp_path):
    shutil.copyfile(os.path.join(CASES, "curve_command.log"), tmp_path / "command.log")
    assert curves.shipped_code(str(tmp_path)) == 9
    assert curves.printed(str(tmp_path / "command.log"), "gain_db") == 97.5


def test_log_without_the_code_fails(tmp_path):
    (tmp_path / "command.log").write_text("gain_db = 97.5\n")
    with pytest.raises(curves.CurveError):
        curves.shipped_code(str(tmp_path))


def test_code_outside_four_bits_fails(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 16\n")
    with pytest.raises(curves.CurveError):
        curves.shipped_code(str(tmp_path))


def test_trim_curve():
    codes, gm = curves.trim_curve(os.path.join(CASES, "curve_trim.csv"))
    assert len(codes) == 16
    assert gm[0] == pytest.approx(81e-6)
    assert gm[15] / gm[14] == pytest.approx(1.023)


def test_short_trim_curve_fails():
    with pytest.raises(curves.CurveError):
        curves.trim_curve(os.path.join(CASES, "curve_trim_short.csv"))


def test_trim_curve_without_its_header_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("".join(f"{code},1e-4,1e-4\n" for code in range(16)))
    with pytest.raises(curves.CurveError):
        curves.trim_curve(str(path))
