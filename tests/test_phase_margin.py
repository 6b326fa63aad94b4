# Phase margin from a small step

import math
import os
import shutil

import numpy as np
import pytest

from rione import phase_margin, runlog
from rione.waveform import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP_START = 10e-9
PHASE_END = 40e-9


def step_response(damping, natural, step=-0.1, gain=1000.0, interval=10e-12):
    """A second-order step at STEP_START, with the OTA input error at output/gain."""
    time = np.arange(0, 41e-9, interval)
    after = np.clip(time - STEP_START, 0, None)
    if damping < 1:
        ringing = natural * math.sqrt(1 - damping**2)
        shape = 1 - np.exp(-damping * natural * after) * (
            np.cos(ringing * after) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * after))
    else:
        root = natural * math.sqrt(damping**2 - 1)
        fast, slow = -damping * natural - root, -damping * natural + root
        shape = 1 + (slow * np.exp(fast * after) - fast * np.exp(slow * after)) / (fast - slow)
    output = step * shape
    return time, output, output / gain


def test_known_margins():
    print("fitting second-order steps of known damping")
    for damping, expected in ((0.5, 51.83), (0.7071, 65.53), (1.5, 83.6)):
        time, output, error = step_response(damping, 2 * math.pi * 300e6)
        result = phase_margin.measure(time, output, error, STEP_START, PHASE_END)
        assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
        assert result["gain_db"] == pytest.approx(60.0, abs=0.05)


def test_crossover_and_formula():
    assert phase_margin.phase_margin_deg(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.01)
    assert phase_margin.crossover_hz(0.5, 2 * math.pi * 1e8) == pytest.approx(0.7862e8, rel=1e-3)
    time, output, error = step_response(0.5, 2 * math.pi * 200e6)
    result = phase_margin.measure(time, output, error, STEP_START, PHASE_END)
    assert result["crossover_hz"] == pytest.approx(0.7862 * 200e6, rel=0.02)


def test_sign_of_step_does_not_matter():
    up = phase_margin.measure(*step_response(0.6, 2e9, step=+0.1), STEP_START, PHASE_END)
    down = phase_margin.measure(*step_response(0.6, 2e9, step=-0.1), STEP_START, PHASE_END)
    assert up["pm_deg"] == pytest.approx(down["pm_deg"], abs=0.01)
    assert up["pm_deg"] == pytest.approx(59.2, abs=0.5)


def test_input_error_of_wrong_sign_raises():
    time, output, error = step_response(0.6, 2e9)
    with pytest.raises(WaveformError):
        phase_margin.measure(time, output, -error, STEP_START, PHASE_END)


def test_growing_response_raises():
    time = np.arange(0, 41e-9, 10e-12)
    after = np.clip(time - STEP_START, 0, None)
    output = -0.1 * (1 - np.exp(0.05e9 * after) * np.cos(2e9 * after))
    with pytest.raises(WaveformError):
        phase_margin.measure(time, output, output / 1000, STEP_START, PHASE_END)


def test_step_after_the_record_raises():
    time, output, error = step_response(0.6, 2e9)
    with pytest.raises(WaveformError):
        phase_margin.measure(time, output, error, 45e-9, 50e-9)


def test_fallback_log_withholds_margins(tmp_path, monkeypatch, capsys):
    print("a log with gmin stepping must print no margin")
    shutil.copy(os.path.join(CASES, "stab_fallback.log"), tmp_path / "run.log")
    time, output, error = step_response(0.7, 2e9)
    rows = np.column_stack([time + 279.75e-9, output, error, output, error])
    np.savetxt(tmp_path / "stab.txt", rows, header="time x1 d1 x2 d2", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phase_margin.main()
    printed = capsys.readouterr().out
    assert "pm1_deg" not in printed and "pm2_deg" not in printed
    assert "gmin stepping" in printed


def test_clean_log_prints_margins(tmp_path, monkeypatch, capsys):
    text = open(os.path.join(CASES, "stab_fallback.log")).read().splitlines()
    (tmp_path / "run.log").write_text("\n".join(line for line in text if "gmin" not in line and "singular" not in line))
    time, output, error = step_response(0.7071, 2e9)
    rows = np.column_stack([time + 279.75e-9, output, error, output, error])
    np.savetxt(tmp_path / "stab.txt", rows, header="time x1 d1 x2 d2", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phase_margin.main()
    printed = capsys.readouterr().out
    assert "pm1_deg = 65.5" in printed and "pm2_deg = 65.5" in printed


def test_common_mode_out_of_range_withholds_one(tmp_path, monkeypatch, capsys):
    text = open(os.path.join(CASES, "stab_fallback.log")).read().splitlines()
    kept = [line for line in text if "gmin" not in line and "singular" not in line]
    kept = [line.replace("cm2_offset_mv = 4.5", "cm2_offset_mv = 30.0") for line in kept]
    (tmp_path / "run.log").write_text("\n".join(kept))
    time, output, error = step_response(0.7071, 2e9)
    rows = np.column_stack([time + 279.75e-9, output, error, output, error])
    np.savetxt(tmp_path / "stab.txt", rows, header="time x1 d1 x2 d2", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phase_margin.main()
    printed = capsys.readouterr().out
    assert "pm1_deg" in printed and "pm2_deg" not in printed


def test_missing_and_garbled_inputs_raise(tmp_path):
    with pytest.raises(WaveformError):
        runlog.figures(tmp_path / "absent.log")
    (tmp_path / "run.log").write_text("sat1_mv = 12x\n")
    with pytest.raises(WaveformError):
        runlog.figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("sat1_mv = 12\n")
    with pytest.raises(WaveformError):
        runlog.need(runlog.figures(tmp_path / "run.log"), "cm1_offset_mv")


def test_fine_record_reads_as_the_fit_grid():
    print("the same steps sampled every 1 ps and every 10 ps give the same margins within 0.05 degree")
    for damping in (0.5, 0.7071, 1.5):
        coarse = phase_margin.measure(*step_response(damping, 2 * math.pi * 300e6), STEP_START, PHASE_END)
        fine = phase_margin.measure(*step_response(damping, 2 * math.pi * 300e6, interval=1e-12),
                                    STEP_START, PHASE_END)
        print(damping, coarse["pm_deg"], fine["pm_deg"])
        assert fine["pm_deg"] == pytest.approx(coarse["pm_deg"], abs=0.05)
        assert fine["crossover_hz"] == pytest.approx(coarse["crossover_hz"], rel=1e-3)
