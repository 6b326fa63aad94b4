# Demodulation and noise-shaping measures

import numpy as np
import pytest

from rione import loop, spectrum

FS = spectrum.FS


def test_tone_full_scale_and_half():
    n = np.arange(128)
    full = np.sin(2 * np.pi * 8.25e6 * n / FS)
    assert spectrum.tone_dbfs(full, 8.25e6) == pytest.approx(0.0, abs=0.01)
    assert spectrum.tone_dbfs(0.5 * full, 8.25e6) == pytest.approx(-6.02, abs=0.01)


def test_tone_elsewhere_reads_low():
    n = np.arange(128)
    other = np.sin(2 * np.pi * 7.75e6 * n / FS)
    assert spectrum.tone_dbfs(other, 8.25e6) < -40


def test_quadrature_separates_tone_from_image():
    n = np.arange(256)
    above = np.cos(2 * np.pi * 8.25e6 * n / FS)
    below = 0.1 * np.cos(2 * np.pi * 7.75e6 * n / FS)
    tone, image = spectrum.tone_and_image(above + below, 8.25e6)
    assert tone == pytest.approx(1.0, rel=1e-3)
    assert image == pytest.approx(0.1, rel=1e-3)
    tone, image = spectrum.tone_and_image(0.1 * above + 10 * below, 8.25e6)
    assert tone == pytest.approx(0.1, rel=1e-3)
    assert image == pytest.approx(1.0, rel=1e-3)


def test_ideal_loop_record():
    u = loop.sine(0.5, 8.25e6, 1160)
    v, x1, x2 = loop.run(u)
    record = v[-128:]
    assert spectrum.tone_dbfs(record, 8.25e6) == pytest.approx(-6.0, abs=0.3)
    assert spectrum.notch_db(record, 8.25e6) > 15
    assert 0.3 < np.max(np.abs(x1)) < 0.45


def test_white_record_has_no_notch():
    rng = np.random.default_rng(20261220)
    record = rng.choice([-1.0, 0.0, 1.0], size=128)
    assert abs(spectrum.notch_db(record, 8.25e6)) < 4


def test_ideal_loop_sndr():
    u = loop.sine(0.5, 8.1875e6, 8192 + 500)
    v, _, _ = loop.run(u)
    assert spectrum.sndr_db(v[-8192:], 8.1875e6) == pytest.approx(56, abs=2)


@pytest.mark.parametrize("bad", [[], [0.0] * 8, [0.0, np.nan] * 64, [[0.0, 1.0]] * 64])
def test_garbled_record_fails(bad):
    with pytest.raises(spectrum.RecordError):
        spectrum.tone_dbfs(np.array(bad, dtype=float), 8.25e6)


def test_levels_only():
    with pytest.raises(spectrum.RecordError):
        spectrum.check_levels(np.full(128, 0.5))
