# Production trim

import numpy as np
import pytest

from rione import loop, trim
from rione.spectrum import FS

OFFSET = 187.5e3
LENGTH = 1024
WARM_UP = 300
BEST = 21
STEP = 0.002  # odd-path gain change a code
CAPTURE_PHASE_SEED = 81875


def capture(mismatch=0.0, f=trim.TONE, phase=0.0, threshold=loop.THRESHOLD, length=LENGTH, amplitude=0.5):
    """The ideal loop's bitstream for a tone at f whose odd samples see a gain of 1 + mismatch."""
    n = np.arange(WARM_UP + length)
    u = loop.sine(amplitude, f, n.size, phase=phase) * np.where(n % 2 == 1, 1 + mismatch, 1.0)
    v, _, _ = loop.run(u, threshold=threshold)
    return v[WARM_UP:]


def tones(upper, lower, count=LENGTH):
    """Cosines of amplitude upper at fs/4 + OFFSET and lower at fs/4 - OFFSET, not quantized."""
    n = np.arange(count)
    return (upper * np.cos(2 * np.pi * (FS / 4 + OFFSET) * n / FS + 0.3)
            + lower * np.cos(2 * np.pi * (FS / 4 - OFFSET) * n / FS + 1.1))


@pytest.fixture(scope="module")
def sweep():
    """32 captures, the odd gain 1 + STEP (code - BEST), each with its own tone phase."""
    generator = np.random.default_rng(CAPTURE_PHASE_SEED)
    phases = generator.uniform(0, 2 * np.pi, trim.CODES)
    return {code: capture(STEP * (code - BEST), phase=phases[code]) for code in range(trim.CODES)}


def test_known_image_reads_back():
    print("tone 0.5 at fs/4 + 187.5 kHz, image 0.005 at fs/4 - 187.5 kHz: -40.00 dBc; image 0.01: -33.98 dBc")
    assert trim.image_dbc(tones(0.5, 0.005)) == pytest.approx(-40.0, abs=0.1)
    assert trim.image_dbc(tones(0.5, 0.005), window=None) == pytest.approx(-40.0, abs=0.1)
    assert trim.image_dbc(tones(0.5, 0.01)) == pytest.approx(-33.98, abs=0.1)


def test_swapped_side_reads_above_the_tone():
    print("0.005 at fs/4 + 187.5 kHz and 0.5 at fs/4 - 187.5 kHz: +40 dBc; the first record read at fs/4 - 187.5 kHz: +40 dBc")
    assert trim.image_dbc(tones(0.005, 0.5)) == pytest.approx(40.0, abs=0.1)
    assert trim.image_dbc(tones(0.5, 0.005), f=FS / 4 - OFFSET) == pytest.approx(40.0, abs=0.1)


def test_capture_with_the_tone_on_the_image_side_fails():
    print("a capture of a tone at fs/4 - 187.5 kHz trimmed for fs/4 + 187.5 kHz: CaptureError")
    mirrored = capture(f=FS / 4 - OFFSET)
    assert trim.image_dbc(mirrored) > 30
    with pytest.raises(trim.CaptureError, match="no tone"):
        trim.check_capture(mirrored)


def test_sweep_picks_the_best_code(sweep):
    print(f"odd gain 1 + {STEP} (code - {BEST}): code {BEST}; code 16 at -46.0 dBc, code 0 at -33.6 dBc")
    code, table = trim.trim(sweep)
    assert code == BEST
    assert sorted(table) == list(range(trim.CODES))
    assert table[16] == pytest.approx(20 * np.log10(STEP * 5 / 2), abs=1.0)
    assert table[0] == pytest.approx(20 * np.log10(STEP * 21 / 2), abs=1.0)
    assert table[BEST] < table[BEST - 1] - 6 and table[BEST] < table[BEST + 1] - 6
    assert trim.trim(dict(reversed(sweep.items())))[0] == BEST
    assert trim.trim([sweep[code] for code in range(trim.CODES)])[0] == BEST


def test_codes_given(sweep):
    print(f"codes 18 to 24 only: code {BEST}; codes 0 to 10 only: code 10")
    assert trim.trim({code: sweep[code] for code in range(18, 25)})[0] == BEST
    assert trim.trim({code: sweep[code] for code in range(11)})[0] == 10


def test_two_level_capture():
    print("a two-level capture (-1 and +1 only) of a 0.5% odd gain error: accepted, -52.0 dBc")
    v = capture(0.005, threshold=0.0)
    assert set(np.unique(v)) == {-1.0, 1.0}
    code, table = trim.trim({5: v})
    assert code == 5
    assert table[5] == pytest.approx(20 * np.log10(0.005 / 2), abs=1.0)


def test_ties_in_either_order():
    print("14 and 18 tied: 14; 15 and 18 tied: 15; 16 within 0.1 dB of 12: 16; 16 0.2 dB above 12: 12")
    for table, chosen in [({14: -70.0, 18: -70.0, 3: -50.0}, 14),
                          ({18: -70.0, 15: -69.95, 30: -40.0}, 15),
                          ({12: -70.0, 16: -69.95}, 16),
                          ({12: -70.0, 16: -69.8}, 12)]:
        assert trim.choose(table) == chosen
        assert trim.choose(dict(reversed(table.items()))) == chosen


def test_tied_captures_in_either_order():
    print("one capture under codes 12 and 20: 12 in both orders; under 15 and 18: 15 in both orders")
    v = capture(0.003)
    assert trim.trim({12: v, 20: v})[0] == 12
    assert trim.trim({20: v, 12: v})[0] == 12
    assert trim.trim({18: v, 15: v})[0] == 15
    assert trim.trim({15: v, 18: v})[0] == 15


def bad_captures():
    """Name and capture of each kind of bad capture, to replace code 9's."""
    good = capture()
    garbled = good.copy()
    garbled[100] = np.nan
    n = np.arange(WARM_UP + LENGTH)
    two_tones = loop.run(loop.sine(0.05, trim.TONE, n.size) + loop.sine(0.4, 7.9e6, n.size))[0][WARM_UP:]
    return [("too short", capture(length=trim.LEAST - 1)),
            ("half levels", 0.5 * good),
            ("level 2", 2 * good),
            ("nan", garbled),
            ("not one-dimensional", good.reshape(2, -1)),
            ("no input", capture(amplitude=0.0)),
            ("tone at 7.8 MHz", capture(f=7.8e6)),
            ("tone at 8.3125 MHz", capture(f=8.3125e6)),
            ("a stronger tone at 7.9 MHz", two_tones)]


@pytest.mark.parametrize("name, bad", bad_captures())
def test_bad_capture_fails(sweep, name, bad):
    print(f"{name} at code 9: CaptureError, no code")
    captures = dict(sweep)
    captures[9] = bad
    with pytest.raises(trim.CaptureError, match="code 9"):
        trim.trim(captures)
    with pytest.raises(ValueError):
        trim.check_capture(bad)


def test_bad_sets_fail(sweep):
    print("no capture, unequal lengths, code 32, tone 8.0 MHz or 8.5 MHz: CaptureError, no code")
    for empty in ({}, []):
        with pytest.raises(trim.CaptureError, match="no capture"):
            trim.trim(empty)
    with pytest.raises(trim.CaptureError, match="unequal length"):
        trim.trim({3: sweep[3], 4: capture(length=LENGTH + 8)})
    with pytest.raises(trim.CaptureError, match="not one of"):
        trim.trim({3: sweep[3], 32: sweep[4]})
    for f in (8.0e6, 8.5e6):
        with pytest.raises(trim.CaptureError, match="kHz from fs/4"):
            trim.trim(sweep, f)


def test_main_reads_a_file(sweep, capsys, tmp_path):
    print(f"captures of 32 codes written to a scratch .npy file: trim_code {BEST}")
    path = tmp_path / "trim_captures.npy"
    np.save(path, np.array([sweep[code] for code in range(trim.CODES)], dtype=np.int8))
    assert trim.main([str(path)]) == BEST
    assert f"trim_code {BEST}" in capsys.readouterr().out
