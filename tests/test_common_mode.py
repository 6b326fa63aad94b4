# Common-mode start-up error

import shutil
from pathlib import Path

import numpy as np
import pytest

from rione import common_mode
from rione.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
START = 1.5e-6
STOP = 2.0e-6


def record(offset, early=0.0):
    """A common mode that sits offset from vcm after 1 us and early from it before."""
    time = np.linspace(0, 2e-6, 2001)
    return time, np.where(time < 1e-6, 0.9 + early, 0.9 + offset)


def test_common_mode_is_the_mean_of_the_outputs():
    print("a 10 mV common-mode shift under a 0.6 V differential reads 10 mV, not 20 and not the differential")
    outp = np.full(5, 0.9 + 0.3 + 0.010)
    outn = np.full(5, 0.9 - 0.3 + 0.010)
    time = np.linspace(0, 2e-6, 5)
    trace = common_mode.common_mode(outp, outn)
    assert trace == pytest.approx(np.full(5, 0.910))
    assert common_mode.worst_error(time, [trace], START, STOP) == pytest.approx(0.010)
    with pytest.raises(WaveformError):
        common_mode.common_mode(outp, outn[:-1])


def test_error_below_vcm_counts_as_its_magnitude():
    time, low = record(-0.020)
    _, high = record(+0.020)
    assert common_mode.worst_error(time, [low], START, STOP) == pytest.approx(0.020)
    assert common_mode.worst_error(time, [high], START, STOP) == pytest.approx(0.020)


def test_worst_copy_in_both_orders():
    print("the worst of two copies, whichever comes first")
    time, high = record(0.010)
    _, low = record(-0.020)
    assert common_mode.worst_error(time, [high, low], START, STOP) == pytest.approx(0.020)
    assert common_mode.worst_error(time, [low, high], START, STOP) == pytest.approx(0.020)


def test_error_before_the_window_is_left_out():
    time, trace = record(0.004, early=0.5)
    assert common_mode.worst_error(time, [trace], START, STOP) == pytest.approx(0.004)


def test_a_glitch_inside_the_window_counts():
    time, trace = record(0.001)
    trace = trace.copy()
    trace[np.searchsorted(time, 1.8e-6)] = 0.9 - 0.05
    assert common_mode.worst_error(time, [trace], START, STOP) == pytest.approx(0.05)


def test_a_copy_that_did_not_start_at_its_rail_raises():
    print("the first point, 1 ps in, may already sit some 70 mV off the rail")
    common_mode.check_start(np.array([1.72, 0.9]), 1.8, "high")
    common_mode.check_start(np.array([0.08, 0.9]), 0.0, "low")
    with pytest.raises(WaveformError):
        common_mode.check_start(np.array([0.9, 0.9]), 1.8, "high")
    with pytest.raises(WaveformError):
        common_mode.check_start(np.array([0.3, 0.9]), 0.0, "low")


def test_bad_inputs_raise(tmp_path):
    time, trace = record(0.001)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time, [], START, STOP)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time, [trace[:-1]], START, STOP)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time[:1000], [trace[:1000]], START, STOP)
    (tmp_path / "startup.txt").write_text("time x1phigh\n0 0.9\n1e-9 nan\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "startup.txt", ["time", "x1phigh"])


def test_main_on_a_known_table(tmp_path, monkeypatch, capsys):
    print("OTA1: 5 mV high, 12 mV low at one point; OTA2: 30 mV high, 10 mV low; 0.4 V differential")
    shutil.copy(CASES / "startup_table.txt", tmp_path / "startup.txt")
    shutil.copy(CASES / "startup_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    common_mode.main()
    printed = capsys.readouterr().out
    assert "cm1_err_high_mv = 5.00" in printed and "cm1_err_low_mv = 12.00" in printed
    assert "cm2_err_high_mv = 30.00" in printed and "cm2_err_low_mv = 10.00" in printed
    assert "cm1_err_mv = 12.00" in printed and "cm2_err_mv = 30.00" in printed


def test_main_rejects_a_missing_column_a_garbled_table_and_a_missing_window(tmp_path, monkeypatch):
    text = (CASES / "startup_table.txt").read_text()
    (tmp_path / "missing.txt").write_text(text.replace("x2nlow", "x2nother"))
    (tmp_path / "garbled.txt").write_text(text.replace("8.900000e-01", "8.9e-01x", 1))
    for name in ("missing.txt", "garbled.txt"):
        folder = tmp_path / name.split(".")[0]
        folder.mkdir()
        shutil.copy(tmp_path / name, folder / "startup.txt")
        shutil.copy(CASES / "startup_run.log", folder / "run.log")
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        with pytest.raises(WaveformError):
            common_mode.main()
    folder = tmp_path / "nowindow"
    folder.mkdir()
    shutil.copy(CASES / "startup_table.txt", folder / "startup.txt")
    (folder / "run.log").write_text("window_start_us = 1.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(WaveformError):
        common_mode.main()


def test_main_rejects_a_copy_that_never_left_vcm(tmp_path, monkeypatch):
    print("a high copy whose .ic did not take starts at 0.9 V: both rails would be one start")
    lines = (CASES / "startup_table.txt").read_text().splitlines()
    first = lines[1].split()
    first[2:6] = ["9.000000e-01"] * 4
    lines[1] = " " + " ".join(first)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "startup_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        common_mode.main()
