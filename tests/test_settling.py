# Settling time of a transfer phase

import math

import numpy as np
import pytest

from rione import settling
from rione.waveform import WaveformError

START = 2e-9
END = 31e-9


def exponential(tau, initial=0.5, final=-0.5, interval=5e-12):
    time = np.arange(0, 32e-9, interval)
    after = np.clip(time - START, 0, None)
    return time, final + (initial - final) * np.exp(-after / tau)


def test_known_exponential():
    print("single-pole settling to 0.2%: ln(500) time constants")
    time, trace = exponential(1e-9)
    assert settling.settling_time(time, trace, START, END) == pytest.approx(math.log(500) * 1e-9, rel=0.01)


def test_direction_of_step_does_not_matter():
    time, down = exponential(1.5e-9)
    _, up = exponential(1.5e-9, initial=-0.5, final=0.5)
    assert settling.settling_time(time, down, START, END) == pytest.approx(
        settling.settling_time(time, up, START, END), rel=1e-6)


def test_ringing_takes_the_last_exit():
    print("a ringing step settles when its last lobe re-enters the band")
    time = np.arange(0, 32e-9, 5e-12)
    after = np.clip(time - START, 0, None)
    trace = -0.5 + np.exp(-after / 2e-9) * np.cos(2 * math.pi * 0.5e9 * after)
    band = 0.002 * abs(-0.5 - 0.5)
    outside = np.nonzero((time >= START) & (np.abs(trace + 0.5) > band))[0]
    expected = time[outside[-1]] - START
    assert settling.settling_time(time, trace, START, END) == pytest.approx(expected, abs=10e-12)


def test_time_counts_from_the_phase_start():
    time, trace = exponential(1e-9)
    delayed = np.interp(time - 1e-9, time, trace)
    assert settling.settling_time(time, delayed, START, END) == pytest.approx(
        settling.settling_time(time, trace, START, END) + 1e-9, abs=0.02e-9)
    with pytest.raises(WaveformError):
        settling.settling_time(time, trace, END, START)


def test_unsettled_flat_and_short_records_raise():
    time, trace = exponential(10e-9)
    with pytest.raises(WaveformError):
        settling.settling_time(time, trace, START, END)
    with pytest.raises(WaveformError):
        settling.settling_time(time, np.zeros_like(time), START, END)
    with pytest.raises(WaveformError):
        settling.settling_time(time, trace, START, 40e-9)
    with pytest.raises(WaveformError):
        settling.settling_time(time, trace[:-1], START, END)
