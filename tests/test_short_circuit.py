import shutil
from pathlib import Path

import numpy as np
import pytest

from kerbuf import short_circuit

CASES = Path(__file__).parent / "cases"


def folder_with(tmp_path, main="short_known.dat", reference="short_reference.dat",
                low="short_step_source_ring.dat", high="short_step_sink_plain.dat"):
    shutil.copyfile(CASES / "short_case.times", tmp_path / "short.times")
    for record, name in ((main, "short.dat"), (reference, "short_reference.dat"),
                         (low, "short_step_low.dat"), (high, "short_step_high.dat")):
        if record is not None:
            shutil.copyfile(CASES / record, tmp_path / name)
    return tmp_path


def ring_overshoot(tau, frequency):
    """Largest return of exp(-t/tau) cos(wt) past zero, as a share of its start."""
    omega = 2 * np.pi * frequency
    t = (np.pi - np.arctan(1 / (omega * tau))) / omega
    return 100 * np.exp(-t / tau) * abs(np.cos(omega * t))


# KNOWN ANSWERS
def test_known_record(tmp_path):
    found = short_circuit.measure(folder_with(tmp_path))
    assert found["source_ma"] == pytest.approx(6.0, rel=1e-6)
    assert found["sink_ma"] == pytest.approx(8.0, rel=1e-6)
    assert found["largest_ma"] == pytest.approx(8.0, rel=1e-6)
    assert found["smallest_ma"] == pytest.approx(6.0, rel=1e-6)
    # out starts 2.994 V from where it ends and must come within 1 mV: tau ln(2994)
    assert found["recovery_source_us"] == pytest.approx(0.4 * np.log(2994), rel=0.01)
    assert found["recovery_sink_us"] == pytest.approx(0.2 * np.log(2992), rel=0.01)
    assert found["recovery_us"] == pytest.approx(0.4 * np.log(2994), rel=0.01)
    assert found["overshoot_source_pct"] == pytest.approx(ring_overshoot(20e-9, 50e6), rel=0.01)
    assert found["overshoot_sink_pct"] == 0.0
    assert found["overshoot_pct"] == found["overshoot_source_pct"]


def test_worst_in_the_other_order(tmp_path):
    found = short_circuit.measure(folder_with(tmp_path, main="short_swapped_order.dat",
                                              low="short_step_source_plain.dat", high="short_step_sink_ring.dat"))
    assert found["largest_ma"] == pytest.approx(8.0, rel=1e-6)
    assert found["smallest_ma"] == pytest.approx(6.0, rel=1e-6)
    assert found["source_ma"] == pytest.approx(8.0, rel=1e-6)
    assert found["recovery_us"] == pytest.approx(0.4 * np.log(2992), rel=0.01)
    assert found["recovery_sink_us"] == found["recovery_us"]
    assert found["overshoot_source_pct"] == 0.0
    assert found["overshoot_pct"] == pytest.approx(ring_overshoot(20e-9, 50e6), rel=0.01)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_with(tmp_path)))
    assert short_circuit.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) >= {"largest_ma", "smallest_ma", "overshoot_pct", "recovery_us"}
    assert float(lines["largest_ma"]) == pytest.approx(8.0, rel=1e-4)


# OVERSHOOT
def test_overshoot_of_a_ring_and_its_mirror_image():
    time = np.linspace(0, 1.2e-6, 2401)
    elapsed = np.clip(time - 0.5e-6, 0, None)
    ring = np.exp(-elapsed / 20e-9) * np.cos(2 * np.pi * 50e6 * elapsed) * (time >= 0.5e-6)
    expected = ring_overshoot(20e-9, 50e6)
    assert short_circuit.overshoot(time, 6e-3 - 2e-3 * ring, 0.5e-6, 1) == pytest.approx(expected, rel=0.01)
    assert short_circuit.overshoot(time, -6e-3 + 2e-3 * ring, 0.5e-6, -1) == pytest.approx(expected, rel=0.01)


def test_plain_settling_has_no_overshoot():
    time = np.linspace(0, 1.2e-6, 2401)
    current = 6e-3 - 1e-3 * np.exp(-np.clip(time - 0.5e-6, 0, None) / 30e-9) * (time >= 0.5e-6)
    assert short_circuit.overshoot(time, current, 0.5e-6, 1) == 0.0


def test_a_step_that_moves_nothing_gives_no_figure():
    time = np.linspace(0, 1.2e-6, 2401)
    with pytest.raises(short_circuit.ShortError, match="less than 1 uA"):
        short_circuit.overshoot(time, np.full_like(time, 6e-3), 0.5e-6, 1)


def test_a_step_run_of_the_wrong_sign_fails():
    time = np.linspace(0, 1.2e-6, 2401)
    with pytest.raises(short_circuit.ShortError, match="wrong sign"):
        short_circuit.overshoot(time, np.full_like(time, -6e-3), 0.5e-6, 1)


# NO FIGURE
def test_swapped_sign_fails(tmp_path):
    with pytest.raises(short_circuit.ShortError, match="wrong sign"):
        short_circuit.measure(folder_with(tmp_path, main="short_wrong_sign.dat"))


def test_output_flat_at_mid_supply_gives_no_recovery(tmp_path):
    with pytest.raises(short_circuit.ShortError, match="from its input"):
        short_circuit.measure(folder_with(tmp_path, main="short_mid_supply.dat"))


def test_output_held_at_vdd_gives_no_recovery(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_with(tmp_path, main="short_held_vdd.dat")))
    assert short_circuit.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "from its input" in captured.err


def test_supply_current_away_from_idle_gives_no_recovery():
    time = np.linspace(0, 46e-6, 921)
    source = np.where(time <= 23e-6, 3.0, 0.3)
    supply = np.full_like(time, -1e-3)
    main = (time, source, source.copy(), supply * 1.03)
    reference = (time, source, source.copy(), supply)
    with pytest.raises(short_circuit.ShortError, match="supply current"):
        short_circuit.recovery(main, reference, 13e-6, 23e-6)


def test_output_still_away_at_the_end_fails():
    time = np.linspace(0, 46e-6, 921)
    source = np.full_like(time, 3.0)
    out = source + np.where(time > 22.5e-6, 5e-3, 0.0)
    supply = np.full_like(time, -1e-3)
    with pytest.raises(short_circuit.ShortError, match="still more than 1 mV"):
        short_circuit.recovery((time, source, out, supply), (time, source, source, supply), 13e-6, 23e-6)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_with(tmp_path, main="short_garbled.dat")))
    assert short_circuit.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_step_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_with(tmp_path, high=None)))
    assert short_circuit.main() == 1
    assert "short_step_high.dat" in capsys.readouterr().err


def test_step_record_in_place_of_the_main_run_fails(tmp_path):
    with pytest.raises(short_circuit.ShortError, match="needs 5 vectors"):
        short_circuit.measure(folder_with(tmp_path, main="short_step_source_ring.dat"))


def test_times_out_of_order_fail(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "short.times").write_text("3e-6 23e-6 13e-6 26e-6 36e-6 46e-6 0.5e-6\n")
    with pytest.raises(short_circuit.ShortError, match="out of order"):
        short_circuit.measure(folder)


def test_step_run_cut_short_fails(tmp_path):
    # a transient that stops early leaves a step record without its settled end
    folder = folder_with(tmp_path)
    lines = (folder / "short_step_low.dat").read_text().splitlines()
    (folder / "short_step_low.dat").write_text("\n".join(lines[:1300]) + "\n")
    with pytest.raises(short_circuit.ShortError, match="before its step has settled"):
        short_circuit.measure(folder)

