# Block decks of the behavioural model

import math
from pathlib import Path

import numpy as np
import pytest

from rione import blocks
from rione.match import MatchError

CASES = Path(__file__).parent / "cases"
STEP_AT = 5e-9
END = 30e-9


def search(trip_high, trip_low):
    """The record that the trip deck's halving search prints for comparators with these trips."""
    low = [blocks.THRESHOLD + blocks.BRACKET[0], -blocks.THRESHOLD - blocks.BRACKET[1]]
    high = [blocks.THRESHOLD + blocks.BRACKET[1], -blocks.THRESHOLD - blocks.BRACKET[0]]
    x, up, down = [], [], []
    for strobe in range(2 * blocks.HALVINGS):
        which = strobe % 2
        value = (low[which] + high[which]) / 2
        x.append(value)
        up.append(value > trip_high)
        down.append(value < trip_low)
        above = up[-1] if which == 0 else not down[-1]
        if above:
            high[which] = value
        else:
            low[which] = value
    return np.array(x), np.array(up), np.array(down)


def exponential(tau, initial=0.1, final=-0.2, interval=10e-12):
    time = np.arange(0, 31e-9, interval)
    return time, final + (initial - final) * np.exp(-np.clip(time - STEP_AT, 0, None) / tau)


def slewing(rate, tau, step, interval=10e-12):
    """A single-pole step that slews at rate until its rest is rate * tau, as the model's settling."""
    time = np.arange(0, 31e-9, interval)
    rest = np.array([rest_of_step(abs(step), t - STEP_AT, tau, rate) if t > STEP_AT else abs(step)
                     for t in time])
    return time, math.copysign(1, step) * (abs(step) - rest)


def rest_of_step(size, elapsed, tau, rate):
    linear = rate * tau
    slewing_time = (size - linear) / rate
    if elapsed <= slewing_time:
        return size - rate * elapsed
    return linear * math.exp(-(elapsed - slewing_time) / tau)


def test_trip_points_of_a_known_search():
    for trip_high, trip_low in ((0.1031, -0.0958), (0.0962, -0.1047), (0.0731, -0.0695)):
        print(f"halving search about trips {trip_high * 1e3:.1f} and {trip_low * 1e3:.1f} mV: offsets within 0.25 mV")
        x, up, down = search(trip_high, trip_low)
        found = blocks.offsets(x, up, down)
        assert found["off_high"] == pytest.approx(trip_high - 0.1, abs=0.25e-3)
        assert found["off_low"] == pytest.approx(trip_low + 0.1, abs=0.25e-3)


def test_swapped_decisions_do_not_pass():
    print("dp and dn swapped: the record has no + trip near +th, so it is refused")
    x, up, down = search(0.1031, -0.0958)
    with pytest.raises(MatchError):
        blocks.offsets(x, down, up)


def test_trip_point_refuses_what_it_cannot_decide():
    print("no flip, overlapping decisions, a gap wider than 0.5 mV, uneven and empty records raise")
    x = np.array([0.09, 0.095, 0.1, 0.105])
    with pytest.raises(MatchError):
        blocks.trip_point(x, np.array([False] * 4))
    with pytest.raises(MatchError):
        blocks.trip_point(x, np.array([False, True, False, True]))
    with pytest.raises(MatchError):
        blocks.trip_point(x, np.array([False, False, True, True]))
    with pytest.raises(MatchError):
        blocks.trip_point(x, np.array([False, True]))
    with pytest.raises(MatchError):
        blocks.trip_point([], [])
    assert blocks.trip_point([0.1, 0.1004], [False, True]) == pytest.approx(0.1002)


def test_search_log_of_the_deck():
    print("the nominal comparators at tt: trips at +-68.48 mV, offsets -31.52 and +31.52 mV")
    x, up, down = blocks.read_search((CASES / "blocks_search.log").read_text(), 1.8)
    found = blocks.offsets(x, up, down)
    assert found["off_high"] == pytest.approx(-31.518e-3, abs=1e-6)
    assert found["off_low"] == pytest.approx(31.518e-3, abs=1e-6)


def test_garbled_search_logs_raise():
    print("a strobe line broken by the solver's message, a missing strobe and an undecided level raise")
    with pytest.raises(MatchError):
        blocks.read_search((CASES / "blocks_search_garbled.log").read_text(), 1.8)
    lines = (CASES / "blocks_search.log").read_text().splitlines()
    with pytest.raises(MatchError):
        blocks.read_search("\n".join(line for line in lines if not line.startswith("strobe 7 ")), 1.8)
    with pytest.raises(MatchError):
        blocks.read_search("\n".join(lines[:-1]), 1.8)
    undecided = "\n".join(lines).replace("up = 1.79996 ", "up = 0.9 ", 1)
    assert "up = 0.9 " in undecided
    with pytest.raises(MatchError):
        blocks.read_search(undecided, 1.8)
    with pytest.raises(MatchError):
        blocks.read_search("", 1.8)


def test_time_constant_of_a_known_exponential():
    for initial, final in ((0.1, -0.2), (-0.2, 0.1)):
        print(f"exponential from {initial} to {final} V with tau 2 ns: reads 2 ns within 2%")
        time, trace = exponential(2e-9, initial, final)
        assert blocks.time_constant(time, trace, STEP_AT, END) == pytest.approx(2e-9, rel=0.02)


def test_time_constant_refuses_an_unsettled_or_flat_step():
    print("tau 8 ns has not settled by the end; a flat trace, a short record and NaN raise")
    time, trace = exponential(8e-9)
    with pytest.raises(MatchError):
        blocks.time_constant(time, trace, STEP_AT, END)
    with pytest.raises(MatchError):
        blocks.time_constant(time, np.zeros_like(time), STEP_AT, END)
    with pytest.raises(MatchError):
        blocks.time_constant(time[:2], trace[:2], STEP_AT, END)
    time, trace = exponential(2e-9)
    trace[2000] = math.nan
    with pytest.raises(MatchError):
        blocks.time_constant(time, trace, STEP_AT, END)
    with pytest.raises(MatchError):
        blocks.time_constant(time, trace, 0.5e-9, END)


def test_slew_rate_of_a_known_ramp():
    for step in (0.6, -0.6):
        print(f"step of {step} V slewing at 0.12 V/ns, then tau 2.5 ns: reads 1.2e8 V/s within 1%")
        time, trace = slewing(1.2e8, 2.5e-9, step)
        assert blocks.slew_rate(time, trace, STEP_AT, END) == pytest.approx(1.2e8, rel=0.01)


def test_slew_rate_is_not_fooled_by_feedthrough():
    print("a 30 mV kick against the step at its start: the slew rate stays 1.2e8 V/s within 1%")
    time, trace = slewing(1.2e8, 2.5e-9, -0.6)
    kick = (time > STEP_AT) & (time < STEP_AT + 0.2e-9)
    trace[kick] += 0.03
    assert blocks.slew_rate(time, trace, STEP_AT, END) == pytest.approx(1.2e8, rel=0.01)
    with pytest.raises(MatchError):
        blocks.slew_rate(time, np.full_like(time, 0.3), STEP_AT, END)


def test_transfer_figures_from_a_record():
    print("small step tau 2.6 ns, large step slewing at 124 V/us, error 1/1000 of the output: 60 dB")
    times = blocks.steps()
    time = np.arange(times["large_before"] - 2e-9, times["large_end"] + 0.1e-9, 10e-12)
    small = -0.02 * (1 - np.exp(-np.clip(time - times["small_at"], 0, None) / 2.6e-9))
    large = np.array([-(0.6 - rest_of_step(0.6, t - times["large_at"], 2.6e-9, 1.24e8))
                      if t > times["large_at"] else 0.0 for t in time])
    even = (time > times["small_at"] - 9e-9) & (time < times["small_end"] + 0.1e-9)
    output = np.where(even, small, large)
    found = blocks.transfer_figures(time, output, output / 1000)
    assert found["tau2"] == pytest.approx(2.6e-9, rel=0.02)
    assert found["slew2"] == pytest.approx(1.24e8, rel=0.01)
    assert found["gain2_db"] == pytest.approx(60.0, abs=0.01)
    with pytest.raises(MatchError):
        blocks.transfer_figures(time, output, -output / 1000)


def test_gain_and_state_kept():
    print("20 mV out for 20 uV in is 60 dB; at 60 dB and a load of 1.4 Ci the state keeps 0.998603")
    assert blocks.gain_db(-0.02, -20e-6) == pytest.approx(60.0)
    assert blocks.state_kept(60.0, 1.4) == pytest.approx(1 / (1 + 1.4 / 1001), rel=1e-9)
    assert blocks.state_kept(40.0, 1.4) < blocks.state_kept(60.0, 1.4) < 1
    with pytest.raises(MatchError):
        blocks.gain_db(0.02, -20e-6)
    with pytest.raises(MatchError):
        blocks.gain_db(0.02, 0.0)


def test_integrated_noise_of_an_rc():
    print("4kTR over a 1 kohm, 200 fF pole from 1 Hz to 10 THz: kT/C, 143.9 uV at 300 K, within 1%")
    kt = blocks.BOLTZMANN * 300.0
    frequency = np.logspace(0, 13, 13 * blocks.POINTS + 1)
    corner = 1 / (2 * math.pi * 1e3 * 200e-15)
    density = np.sqrt(4 * kt * 1e3 / (1 + (frequency / corner) ** 2))
    assert blocks.integrated_rms(frequency, density) == pytest.approx(math.sqrt(kt / 200e-15), rel=0.01)
    print("white 10 nV/sqrt(Hz) from 1 to 100 MHz, 20 points a decade: 99.50 uV within 0.2%")
    frequency = np.logspace(6, 8, 2 * blocks.POINTS + 1)
    assert blocks.integrated_rms(frequency, np.full(frequency.size, 10e-9)) == pytest.approx(
        10e-9 * math.sqrt(99e6), rel=0.002)


def test_integrated_noise_refuses_garbled_records():
    print("negative, NaN, falling and single-point records raise")
    frequency = np.logspace(6, 9, 31)
    density = np.full(31, 1e-9)
    for bad_frequency, bad_density in ((frequency, -density), (frequency[::-1], density), (frequency[:1], density[:1]),
                                       (frequency, np.where(frequency > 1e8, math.nan, density))):
        with pytest.raises(MatchError):
            blocks.integrated_rms(bad_frequency, bad_density)


def test_hand_kt_over_c():
    print("200 fF at 300 K is 143.9 uV a side, 203.6 uV differential; the first resonator's 56.7 uV at x1")
    assert blocks.sampled_rms(300.0 - blocks.KELVIN, [(1.0, 200e-15)]) == pytest.approx(
        math.sqrt(2) * 143.94e-6, rel=1e-3)
    assert blocks.sampled_rms(300.0 - blocks.KELVIN, [(0.2, 206e-15), (0.2, 206e-15)]) == pytest.approx(
        56.73e-6, rel=1e-3)
    with pytest.raises(MatchError):
        blocks.sampled_rms(-300.0, [(1.0, 200e-15)])


def test_sampling_part_takes_the_larger_and_refuses_a_far_figure():
    print("49 uV against kT/C 57 uV takes 57 uV, 70 uV takes 70 uV; 20 uV and 150 uV raise")
    assert blocks.sampling_part(49e-6, 57e-6) == 57e-6
    assert blocks.sampling_part(70e-6, 57e-6) == 70e-6
    for estimate in (20e-6, 150e-6, math.nan):
        with pytest.raises(MatchError):
            blocks.sampling_part(estimate, 57e-6)


def test_common_modes_of_the_noise_deck():
    print("outputs at 0.903 V pass; one at 1.2 V, a missing one or a garbled one raise")
    good = "common1 = 0.903273\ncommon2 = 0.903271\n"
    assert blocks.common_modes(good) == {1: 0.903273, 2: 0.903271}
    for text in ("common1 = 0.903273\ncommon2 = 1.2\n", "common1 = 0.903273\n", "common1 = 0.9x\ncommon2 = 0.9\n"):
        with pytest.raises(MatchError):
            blocks.common_modes(text)
