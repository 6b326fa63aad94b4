# Whole-modulator record extraction

import numpy as np
import pytest

from rione import loop, modpost
from rione.waveform import WaveformError, largest_magnitude, read_table

PERIOD = 1 / 32e6
VDD = 1.8


def synthetic_table(codes, x1, x2, start=modpost.RECORD_START, step=PERIOD / 64):
    """A clocked trace: codes change 2 ns after each rising clk edge, states hold through each phase."""
    count = len(codes)
    first = start - 4 * PERIOD
    time = np.arange(first, start + (count + 4) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    index = np.floor((time - start) / PERIOD + 1e-9).astype(int)
    index_code = np.floor((time - start - 2e-9) / PERIOD + 1e-9).astype(int)
    code = np.where((index_code >= 0) & (index_code < count), np.take(codes, np.clip(index_code, 0, count - 1)), 0)
    inside = (index >= 0) & (index < count)
    state1 = np.where(inside, np.take(x1, np.clip(index, 0, count - 1)), 0.0)
    state2 = np.where(inside, np.take(x2, np.clip(index, 0, count - 1)), 0.0)
    return {
        "time": time, "v(clk)": clock,
        "v(dp)": np.where(code > 0, VDD, 0.0), "v(dn)": np.where(code < 0, VDD, 0.0),
        "v(xdut.x1p)": 0.9 + state1 / 2, "v(xdut.x1n)": 0.9 - state1 / 2,
        "v(xdut.x2p)": 0.9 + state2 / 2, "v(xdut.x2n)": 0.9 - state2 / 2,
    }


def ideal():
    v, x1, x2 = loop.run(loop.sine(0.5, 8.25e6, 1160))
    return v[-128:], x1[-128:], x2[-128:]


def test_record_reads_codes_and_states():
    codes, x1, x2 = ideal()
    v, s1, s2 = modpost.record(synthetic_table(codes, x1, x2))
    assert np.array_equal(v, codes)
    assert np.allclose(s1, x1, atol=1e-9)
    assert np.allclose(s2, x2, atol=1e-9)
    found = modpost.figures(v, s1, s2)
    assert found["tone_dbfs"] == pytest.approx(-6.0, abs=0.3)
    assert found["swing1_v"] == pytest.approx(np.max(np.abs(x1)))


def test_sign_of_code():
    codes, x1, x2 = ideal()
    table = synthetic_table(codes, x1, x2)
    table["v(dp)"], table["v(dn)"] = table["v(dn)"], table["v(dp)"]
    v, _, _ = modpost.record(table)
    assert np.array_equal(v, -codes)


def test_short_record_fails():
    codes, x1, x2 = ideal()
    table = synthetic_table(codes[:100], x1[:100], x2[:100])
    with pytest.raises(WaveformError):
        modpost.record(table)


def test_both_codes_high_fails():
    codes, x1, x2 = ideal()
    table = synthetic_table(codes, x1, x2)
    table["v(dn)"] = table["v(dp)"].copy()
    table["v(dp)"][:] = VDD
    with pytest.raises(WaveformError):
        modpost.record(table)


def test_largest_magnitude_both_orders():
    assert largest_magnitude([0.3, -0.45]) == pytest.approx(0.45)
    assert largest_magnitude([-0.45, 0.3]) == pytest.approx(0.45)
    assert largest_magnitude([0.45, -0.3]) == pytest.approx(0.45)
    with pytest.raises(WaveformError):
        largest_magnitude([])


def test_table_errors(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.dat", modpost.COLUMNS)
    path = tmp_path / "short.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(WaveformError):
        read_table(path, modpost.COLUMNS)
    path.write_text("time v(clk) v(dp) v(dn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)\n0 0 0 0 0 0 0 zz\n")
    with pytest.raises(WaveformError):
        read_table(path, modpost.COLUMNS)
