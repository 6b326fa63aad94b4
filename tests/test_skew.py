# Even and odd sampling skew

import math
from pathlib import Path

import numpy as np
import pytest

from rione import skew
from rione.match import PERIOD, MatchError
from rione.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
START = 300e-9


def falls(even_late=(0.0, 0.0), odd_late=(5e-12, 9e-12), pairs=skew.PAIRS):
    """oa falls every second phase from START, each ea fall one phase later; the lateness of each
    alternates between the two signs of the frame."""
    even = [START + 2 * k * PERIOD + even_late[k % 2] for k in range(pairs + 1)]
    odd = [START + (2 * k + 1) * PERIOD + odd_late[k % 2] for k in range(pairs + 1)]
    return even, odd


def test_known_signed_skew():
    print("ea falls 5 ps late after one sign of the frame and 9 ps after the other: skew +7 ps, the mean")
    even, odd = falls()
    assert skew.sampling_skew(even, odd) == pytest.approx(7e-12, abs=1e-15)


def test_late_even_edge_gives_the_opposite_sign():
    print("oa falls 5 and 9 ps late instead: skew -7 ps; the two lists swapped: -7 ps")
    even, odd = falls(even_late=(5e-12, 9e-12), odd_late=(0.0, 0.0))
    assert skew.sampling_skew(even, odd) == pytest.approx(-7e-12, abs=1e-15)
    even, odd = falls()
    assert skew.sampling_skew(odd, even) == pytest.approx(-7e-12, abs=1e-15)


def test_leading_odd_fall_and_order_of_the_lists():
    print("an ea fall before the first oa fall is left out; the order within each list does not matter")
    even, odd = falls()
    leading = [START - PERIOD + 40e-12] + odd
    assert skew.sampling_skew(even, leading) == pytest.approx(7e-12, abs=1e-15)
    assert skew.sampling_skew(even[::-1], odd[::-1]) == pytest.approx(7e-12, abs=1e-15)


def test_missing_or_misplaced_edge_raises():
    print("a missing oa or ea fall, a fall 5 ns off, too few pairs, an odd count or nan: each raises")
    even, odd = falls()
    with pytest.raises(MatchError, match="missing"):
        skew.sampling_skew(even[:3] + even[4:], odd)
    with pytest.raises(MatchError, match="missing"):
        skew.sampling_skew(even, odd[:2] + odd[3:])
    with pytest.raises(MatchError, match="one phase apart"):
        skew.sampling_skew(even, odd[:2] + [odd[2] + 5e-9] + odd[3:])
    with pytest.raises(MatchError, match="needed"):
        skew.sampling_skew(even[:4], odd[:4])
    with pytest.raises(MatchError, match="even number"):
        skew.sampling_skew(even, odd, pairs=3)
    with pytest.raises(MatchError, match="finite"):
        skew.sampling_skew(even[:-1] + [math.nan], odd)
    with pytest.raises(MatchError):
        skew.sampling_skew([], [])


def test_falls_from_a_table():
    print("table: oa falls at 5.0 and 67.5 ns, ea at 36.254 and 98.760 ns through 0.9 V: skew +7 ps")
    found = skew.read_falls(CASES / "skew_falls.txt", 1.8)
    assert found["even"] == pytest.approx([5e-9, 5e-9 + 2 * PERIOD], abs=1e-16)
    assert found["odd"] == pytest.approx([5e-9 + PERIOD + 4e-12, 5e-9 + 3 * PERIOD + 10e-12], abs=1e-16)
    assert skew.sampling_skew(found["even"], found["odd"], pairs=2) == pytest.approx(7e-12, abs=1e-16)


def test_garbled_or_missing_table_raises():
    print("a line that is not numbers, or no table at all: WaveformError")
    with pytest.raises(WaveformError):
        skew.read_falls(CASES / "skew_falls_garbled.txt", 1.8)
    with pytest.raises(WaveformError):
        skew.read_falls(CASES / "no_such_table.txt", 1.8)


def test_image_of_skew():
    expected = 20 * math.log10(math.pi * skew.TONE * 10e-12)
    print(f"10 ps late or early at {skew.TONE / 1e6} MHz: 20 log10(pi f dt) = {expected:.1f} dBc within 1 dB; "
          f"20 ps: 6 dB higher; nan raises")
    late = skew.image_of_skew(10e-12)
    early = skew.image_of_skew(-10e-12)
    double = skew.image_of_skew(20e-12)
    print(f"+10 ps: {late:.2f} dBc, -10 ps: {early:.2f} dBc, +20 ps: {double:.2f} dBc")
    assert late == pytest.approx(expected, abs=1.0)
    assert early == pytest.approx(expected, abs=1.0)
    assert double - late == pytest.approx(20 * np.log10(2), abs=1.0)
    with pytest.raises(MatchError):
        skew.image_of_skew(math.nan)
