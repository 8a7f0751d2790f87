import shutil
from pathlib import Path

import numpy as np
import pytest

from kerbuf import settle

CASES = Path(__file__).parent / "cases"
TAU = 100e-9


def step(time, edge, start, stop):
    return start + (stop - start) * np.clip((time - edge) / settle.EDGE, 0, 1)


def exponential(edge, start, stop, tau=TAU, end=5e-6, offset=0.0):
    """Source stepping from start to stop, and an output that settles offset away from stop."""
    time = np.linspace(0, end, 50001)
    final = stop + offset
    out = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, step(time, edge, start, stop), out


def run_record(folder, record, edges="step_two.edges"):
    shutil.copyfile(CASES / record, folder / "step.dat")
    shutil.copyfile(CASES / edges, folder / "step.edges")
    return settle.main()


# KNOWN ANSWERS
def test_rising_exponential():
    # 1 V step, 10 mV band: tau * ln(100)
    time, source, out = exponential(1e-6, 1.0, 2.0)
    assert settle.settle_time(time, source, out, 1e-6, 5e-6) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_falling_exponential():
    time, source, out = exponential(1e-6, 2.0, 1.0)
    assert settle.settle_time(time, source, out, 1e-6, 5e-6) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_already_settled():
    time = np.linspace(0, 5e-6, 101)
    level = np.full_like(time, 1.5)
    assert settle.settle_time(time, level, level, 1e-6, 5e-6) == 0.0


def test_record_known_answer(tmp_path, monkeypatch, capsys):
    # rising edge with tau 100 ns, falling edge with tau 200 ns: 200 ns * ln(100)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_record(tmp_path, "step_clean.dat") == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("settle_us = ")
    assert float(line.split("=")[1]) == pytest.approx(0.2 * np.log(100), rel=5e-3)
    assert line == f"settle_us = {float(line.split('=')[1]):.4f}"


# TIMED TO THE SOURCE
def test_five_mv_below_rising_is_timed_to_the_source_band():
    # reaches source - 10 mV when 0.995 V * exp(-t / tau) = 5 mV
    time, source, out = exponential(1e-6, 1.0, 2.0, offset=-0.005)
    expected = TAU * np.log(0.995 / 0.005)
    assert settle.settle_time(time, source, out, 1e-6, 5e-6) == pytest.approx(expected, rel=2e-3)


def test_five_mv_above_rising_is_timed_to_the_source_band():
    # reaches source - 10 mV when 1.005 V * exp(-t / tau) = 15 mV
    time, source, out = exponential(1e-6, 1.0, 2.0, offset=0.005)
    expected = TAU * np.log(1.005 / 0.015)
    assert settle.settle_time(time, source, out, 1e-6, 5e-6) == pytest.approx(expected, rel=2e-3)


def test_fifty_mv_off_gives_no_figure():
    time, source, out = exponential(1e-6, 1.0, 2.0, offset=0.05)
    with pytest.raises(settle.SettleError, match="from the source"):
        settle.settle_time(time, source, out, 1e-6, 5e-6)
    time, source, out = exponential(1e-6, 2.0, 1.0, offset=-0.05)
    with pytest.raises(settle.SettleError, match="from the source"):
        settle.settle_time(time, source, out, 1e-6, 5e-6)


def test_output_stuck_at_mid_supply_gives_no_figure():
    time, source, _ = exponential(1e-6, 1.15, 2.15)
    with pytest.raises(settle.SettleError, match="from the source"):
        settle.settle_time(time, source, np.full_like(time, 1.65), 1e-6, 5e-6)


def test_dead_record_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_record(tmp_path, "step_dead.dat") == 1
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "from the source" in captured.err


# WORST SEGMENT
def test_worst_edge_in_both_orders():
    time = np.linspace(0, 10e-6, 100001)
    source = step(time, 1e-6, 1.0, 2.0) - step(time, 5e-6, 0.0, 1.0)
    fast = np.where(time < 1e-6, 1.0, 2.0 - np.exp(-(time - 1e-6) / 50e-9))
    slow = np.where(time < 1e-6, 1.0, 2.0 - np.exp(-(time - 1e-6) / 200e-9))
    first = np.where(time < 5e-6, fast, 1.0 + np.exp(-(time - 5e-6) / 200e-9))
    second = np.where(time < 5e-6, slow, 1.0 + np.exp(-(time - 5e-6) / 50e-9))
    segments = [(1e-6, 5e-6), (5e-6, 10e-6)]
    expected = 200e-9 * np.log(100)
    assert settle.worst_settle(time, source, first, segments) == pytest.approx(expected, rel=5e-3)
    assert settle.worst_settle(time, source, second, segments) == pytest.approx(expected, rel=5e-3)


def test_no_segment_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(settle.SettleError):
        settle.worst_settle(time, time, time, [])


# FAILURES
def test_ringing_to_the_end_fails():
    # two whole periods in the last 20%, so the final mean sits on the source and only the band fails
    time = np.linspace(0, 5e-6, 5001)
    level = np.full_like(time, 1.5)
    out = 1.5 + 0.05 * np.sin(2 * np.pi * 2.5e6 * time)
    with pytest.raises(settle.SettleError, match="still outside"):
        settle.settle_time(time, level, out, 1e-6, 5e-6)


def test_segment_outside_the_run_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(settle.SettleError, match="does not cover"):
        settle.settle_time(time, np.ones_like(time), np.ones_like(time), 1e-6, 5e-6)


def test_too_few_points_fails():
    time = np.array([0.0, 1e-6, 5e-6, 6e-6])
    with pytest.raises(settle.SettleError, match="too few points"):
        settle.settle_time(time, np.ones_like(time), np.ones_like(time), 1e-6, 5e-6)


def test_swapped_columns_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_record(tmp_path, "step_swapped.dat") == 1
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "swapped" in captured.err


@pytest.mark.parametrize("record", ["step_garbled.dat", "step_short_row.dat", "step_nan.dat"])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, record):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_record(tmp_path, record) == 1
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "settle:" in captured.err


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    (tmp_path / "step.dat").write_text("0 1 0 x\n")
    (tmp_path / "step.edges").write_text("1e-6 5e-6\n")
    assert settle.main() == 1
    assert "settle:" in capsys.readouterr().err


def test_odd_edges_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_record(tmp_path, "step_clean.dat", edges="step_odd.edges") == 1
    assert "pairs" in capsys.readouterr().err
