import math

import numpy as np
import pytest

from kerbuf import loop_gain

# the deck's sweep: ac dec 20 1 1G
FREQUENCY = 10 ** (np.arange(181) / 20)


def poles(gain, *frequencies, sign=1):
    """sign * gain / product of (1 + jf/fp); a negative fp is a right-half-plane pole."""
    loop = sign * gain * np.ones(FREQUENCY.size, dtype=complex)
    for pole in frequencies:
        loop /= 1 + 1j * FREQUENCY / pole
    return loop


def write(folder, curves):
    """The deck's files: loop_N.dat as wrdata writes real, imaginary and common-mode columns, then the count."""
    for index, (common, loop) in enumerate(curves, 1):
        rows = [f" {f:.10e}  {z.real:.10e}  {f:.10e}  {z.imag:.10e}  {f:.10e}  {common:.10e} "
                for f, z in zip(FREQUENCY, loop)]
        (folder / f"loop_{index}.dat").write_text("\n".join(rows) + "\n")
    (folder / "loop_points.dat").write_text(f"{len(curves)}\n")


def test_single_pole():
    # 80 dB and a pole at 1 kHz: UGF 10 MHz, phase -90 deg there
    point = loop_gain.measure(FREQUENCY, poles(1e4, 1e3))
    assert point.phase_1hz == pytest.approx(math.degrees(math.atan(1e-3)), rel=1e-6)
    assert point.gain_db == pytest.approx(80.0, abs=1e-5)
    assert point.ugf == pytest.approx(10e6, rel=2e-3)
    assert point.pm == pytest.approx(90.0, abs=0.05)


def test_two_poles_known_answer():
    # 100 dB, poles at 100 Hz and 10 MHz. By hand, with x = (f/10 MHz)^2, |L| = 1 gives
    # x (1 + x) = 1, so x = 0.618 and UGF = 7.862 MHz; the phase there is -(90 - 0.0007)
    # - atan(0.7862) = -128.17 deg, so PM = 51.83 deg.
    point = loop_gain.measure(FREQUENCY, poles(1e5, 100, 10e6))
    assert point.gain_db == pytest.approx(100.0, abs=1e-3)
    assert point.ugf == pytest.approx(7.862e6, rel=5e-3)
    assert point.pm == pytest.approx(51.83, abs=0.2)


def test_phase_is_unwrapped_from_1_hz():
    # three poles give a phase past -180 deg at the UGF; a wrapped phase would show a large positive PM
    point = loop_gain.measure(FREQUENCY, poles(1e5, 100, 1e6, 2e6))
    assert point.pm < 0


def test_inverted_single_pole_gives_no_gain():
    point = loop_gain.measure(FREQUENCY, poles(1e4, 1e3, sign=-1))
    assert point.phase_1hz == pytest.approx(180 - math.degrees(math.atan(1e-3)), rel=1e-6)
    assert point.gain_db is None and point.ugf is None and point.pm is None
    figures, reason = loop_gain.worst([point])
    assert figures == {"phase_1hz_deg": pytest.approx(point.phase_1hz)}
    assert "wrong sign" in reason


def test_right_half_plane_pole_of_an_inverted_loop():
    # as met at fast_cold: -178 deg at 1 Hz, rising to -90 deg by a few hundred Hz
    point = loop_gain.measure(FREQUENCY, poles(3e4, -30, sign=-1))
    assert point.phase_1hz == pytest.approx(180 - math.degrees(math.atan(1 / 30)), rel=1e-6)
    assert point.pm is None


def test_limit_is_45_deg():
    # a dominant pole at 1 Hz puts the 1 Hz phase at -45 deg
    assert loop_gain.measure(FREQUENCY, poles(1e7, 1.02)).pm is not None
    assert loop_gain.measure(FREQUENCY, poles(1e7, 0.97)).pm is None


def point(common, gain_db, ugf, pm, phase_1hz=0.5):
    return loop_gain.Point(common, phase_1hz, gain_db, ugf, pm)


def test_worst_in_both_orders():
    first = [point(0.3, 90.0, 12e6, 80.0, 0.4), point(1.65, 100.0, 9e6, 65.0, 0.9)]
    for points in (first, first[::-1]):
        figures, reason = loop_gain.worst(points)
        assert reason is None
        assert figures == {"phase_1hz_deg": 0.9, "gain_db": 90.0, "ugf_mhz": 9.0, "pm_deg": 65.0}


def test_one_inverted_point_in_either_order_gives_no_gain():
    points = [point(0.3, 90.0, 12e6, 80.0), loop_gain.Point(1.8, 177.8, None, None, None)]
    for order in (points, points[::-1]):
        figures, reason = loop_gain.worst(order)
        assert figures == {"phase_1hz_deg": 177.8} and "177.8 deg at 1.8 V" in reason


def test_no_points_fail():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.worst([])


def test_gain_that_never_falls_through_0_db_fails():
    with pytest.raises(loop_gain.LoopError, match="never falls"):
        loop_gain.measure(FREQUENCY, poles(1e4, 1e12))


def test_sweep_that_does_not_start_at_1_hz_fails():
    with pytest.raises(loop_gain.LoopError, match="not at 1 Hz"):
        loop_gain.measure(FREQUENCY * 10, poles(1e4, 1e3))


def test_run_prints_the_worst(tmp_path, monkeypatch, capsys):
    write(tmp_path, [(0.3, poles(1e5, 100, 10e6)), (1.65, poles(1e4, 1e3))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["gain_db"]) == pytest.approx(80.0, abs=1e-4)
    assert float(figures["ugf_mhz"]) == pytest.approx(7.862, rel=5e-3)
    assert float(figures["pm_deg"]) == pytest.approx(51.83, abs=0.2)
    assert float(figures["phase_1hz_deg"]) == pytest.approx(math.degrees(math.atan(1e-2)), rel=1e-4)
    assert lines[0].startswith("loop at 0.3000 V:")


def test_run_with_an_inverted_point_fails_with_its_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, [(0.3, poles(1e4, 1e3)), (1.8, poles(3e4, -30, sign=-1))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 1
    captured = capsys.readouterr()
    assert "phase_1hz_deg = 178.09" in captured.out
    assert "gain_db" not in captured.out and "pm_deg" not in captured.out
    assert "more than 45 deg from 0 (178.1 deg at 1.8 V)" in captured.err


@pytest.mark.parametrize("damage", ["no_count", "short", "no_curve", "garbled", "columns", "nan", "count"])
def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys, damage):
    write(tmp_path, [(0.3, poles(1e4, 1e3)), (1.65, poles(1e4, 1e3))])
    curve = tmp_path / "loop_2.dat"
    if damage == "no_count":
        (tmp_path / "loop_points.dat").unlink()
    elif damage == "short":
        (tmp_path / "loop_points.dat").write_text("3\n")
    elif damage == "no_curve":
        curve.unlink()
    elif damage == "garbled":
        curve.write_text(curve.read_text().replace("e+00", "e+0O", 1))
    elif damage == "columns":
        curve.write_text("\n".join(" ".join(line.split()[:4]) for line in curve.read_text().splitlines()))
    elif damage == "nan":
        lines = curve.read_text().splitlines()
        words = lines[40].split()
        words[1] = "nan"
        lines[40] = " ".join(words)
        curve.write_text("\n".join(lines))
    else:
        (tmp_path / "loop_points.dat").write_text("two\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_gain.main() == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("loop gain:") and " = " not in captured.out
