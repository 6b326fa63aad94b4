# Common-mode start-up error

import numpy as np
import pytest

from rione import common_mode
from rione.waveform import WaveformError, read_table

START = 1.5e-6
STOP = 2.0e-6


def record(offset, early=0.0):
    """A common mode that sits offset from vcm after 1 us and early from it before."""
    time = np.linspace(0, 2e-6, 2001)
    return time, np.where(time < 1e-6, 0.9 + early, 0.9 + offset)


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


def test_bad_inputs_raise(tmp_path):
    time, trace = record(0.001)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time, [], START, STOP)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time, [trace[:-1]], START, STOP)
    with pytest.raises(WaveformError):
        common_mode.worst_error(time[:1000], [trace[:1000]], START, STOP)
    (tmp_path / "startup.txt").write_text("time cm1high\n0 0.9\n1e-9 nan\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "startup.txt", ["time", "cm1high"])


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    time, high = record(0.003)
    _, low = record(-0.007)
    rows = np.column_stack([time, high, low, low, high])
    np.savetxt(tmp_path / "startup.txt", rows, header="time cm1high cm1low cm2high cm2low", comments="")
    (tmp_path / "run.log").write_text("window_start_us = 1.5\nwindow_end_us = 2.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    common_mode.main()
    printed = capsys.readouterr().out
    assert "cm1_err_mv = 7.00" in printed and "cm2_err_mv = 7.00" in printed
