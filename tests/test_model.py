# Behavioural model

import math
from dataclasses import replace

import numpy as np
import pytest

from rione import loop, model, spectrum

FS = spectrum.FS
IDEAL = model.IDEAL
HALF_SCALE = 0.5
TONE = 8.1875e6
SKEW_TONE = 8.2e6
PHASES = (0.0, 0.25, 0.5, 0.75)
LEVELS = (-12, -9, -6, -4, -3, -2, -1, 0)
OTHER_NOISE_SEED = 2


def image_mean(parameters, f, count=16384):
    """Image (dBc) of a -6 dBFS tone at f, its power averaged over four tone phases."""
    power = []
    for phase in PHASES:
        v, _, _ = model.run(parameters, model.Sine(HALF_SCALE, f, phase), count + model.WARM_UP)
        power.append(10 ** (model.image_dbc(v[model.WARM_UP:], f) / 10))
    return 10 * np.log10(np.mean(power))


def test_ideal_parameters_reproduce_the_ideal_loop():
    print("ideal parameters, -6 dBFS at 8.25 MHz, 400 samples: v, x1, x2 of loop.run bit for bit")
    ideal = loop.run(loop.sine(HALF_SCALE, 8.25e6, 400))
    built = model.run(IDEAL, model.Sine(HALF_SCALE, 8.25e6), 400)
    for name, expected, found in zip(("v", "x1", "x2"), ideal, built):
        assert np.array_equal(expected, found), name
    assert np.count_nonzero(built[0]) > 100


def test_gain_mismatch_image():
    # the loop's own noise at fs/2 - f, -85 to -95 dBc with no mismatch, moves a single record's image
    # by up to 1.1 dB at -66 dBc and 1.4 dB at -72 dBc; the mean over four tone phases of 16384 samples
    # stays within 0.6 dB
    print("odd input gain 0.1% high: image 20 log10(0.0005) = -66.0 dBc within 0.5 dB; 0.2%: 6.0 dB higher")
    low = image_mean(replace(IDEAL, ain=(model.A1, model.A1 * 1.001)), TONE)
    high = image_mean(replace(IDEAL, ain=(model.A1, model.A1 * 1.002)), TONE)
    print(f"0.1%: {low:.2f} dBc, 0.2%: {high:.2f} dBc")
    assert low == pytest.approx(20 * math.log10(0.0005), abs=0.5)
    assert high - low == pytest.approx(6.02, abs=1.0)


def test_image_sits_on_the_mirrored_side():
    print(f"tone at {TONE / 1e6} MHz, 0.2% mismatch: the largest in-band bin besides the tone "
          f"at fs/2 - f = {(FS / 2 - TONE) / 1e6} MHz, 15 dB over the median")
    mismatched = replace(IDEAL, ain=(model.A1, model.A1 * 1.002))
    v, _, _ = model.run(mismatched, model.Sine(HALF_SCALE, TONE), 8192 + model.WARM_UP)
    v = v[model.WARM_UP:]
    spectrum_power = np.abs(np.fft.rfft(v * np.hanning(v.size))) ** 2
    frequency = np.fft.rfftfreq(v.size, 1 / FS)
    others = (frequency >= 7.6e6) & (frequency <= 8.4e6) & (np.abs(frequency - TONE) > 4 * FS / v.size)
    largest = frequency[others][np.argmax(spectrum_power[others])]
    print(f"largest other bin at {largest / 1e6:.4f} MHz")
    assert largest == pytest.approx(FS / 2 - TONE, abs=FS / v.size)
    assert np.max(spectrum_power[others]) > 30 * np.median(spectrum_power[others])


def test_sampling_skew_image():
    expected = 20 * math.log10(math.pi * SKEW_TONE * 10e-12)
    print(f"odd path sampling 10 ps late or early, 8.2 MHz: 20 log10(pi f dt) = {expected:.1f} dBc "
          f"within 1 dB, both alike")
    late = image_mean(replace(IDEAL, skew=(0.0, 10e-12)), SKEW_TONE)
    early = image_mean(replace(IDEAL, skew=(0.0, -10e-12)), SKEW_TONE)
    print(f"+10 ps: {late:.2f} dBc, -10 ps: {early:.2f} dBc")
    assert late == pytest.approx(expected, abs=1.0)
    assert early == pytest.approx(expected, abs=1.0)
    assert late == pytest.approx(early, abs=1.0)


def test_skew_moves_the_odd_sampling_instants():
    print("u(t) = t with the odd path 1 ns late: x1(2) = -0.2 u(0), x1(3) = -0.2 (T + 1 ns) = -6.45 mV")
    _, x1, _ = model.run(replace(IDEAL, skew=(0.0, 1e-9)), lambda time: time, 4)
    assert x1[2] == 0.0
    assert x1[3] == pytest.approx(-0.2 * (1 / FS + 1e-9), rel=1e-9)


def test_trim_bank():
    step = model.STEP
    print(f"default bank: ain_odd/ain_even - 1 = -15.5 step at code 0, +15.5 step at 31, +0.5 step at 16 "
          f"(step {step:.3%}); monotonic")
    parameters = model.Parameters()
    mismatch = [model.odd_gain(parameters, code) / parameters.ain[0] - 1 for code in range(model.CODES)]
    print(f"code 0: {mismatch[0]:+.5%}, code 16: {mismatch[16]:+.5%}, code 31: {mismatch[31]:+.5%}")
    assert mismatch[0] == pytest.approx(-15.5 * step, rel=1e-9)
    assert mismatch[31] == pytest.approx(15.5 * step, rel=1e-9)
    assert mismatch[model.UNTRIMMED] == pytest.approx(0.5 * step, rel=1e-9)
    assert np.diff(mismatch) == pytest.approx(np.full(31, step), rel=1e-9)
    assert model.odd_gain(IDEAL, 0) == model.odd_gain(IDEAL, 31) == model.A1
    for code in (-1, 32, 2.0):
        with pytest.raises(ValueError):
            model.odd_gain(parameters, code)


def test_settling_known_answers():
    print("linear: 0.5 V, tau 1 ns, 1 V/ns, 5 ns -> 0.5 exp(-5) = 3.369 mV; "
          "slew then linear: 1 V, 0.2 V/ns -> 4 ns slewing, 0.2 exp(-1) = 73.58 mV; "
          "still slewing at 3 ns: 0.4 V; infinite speed: 0")
    assert model.settling_error(0.5, 5e-9, 1e-9, 1e9) == pytest.approx(0.5 * math.exp(-5), rel=1e-9)
    assert model.settling_error(-0.5, 5e-9, 1e-9, math.inf) == pytest.approx(-0.5 * math.exp(-5), rel=1e-9)
    assert model.settling_error(1.0, 5e-9, 1e-9, 0.2e9) == pytest.approx(0.2 * math.exp(-1), rel=1e-9)
    assert model.settling_error(-1.0, 3e-9, 1e-9, 0.2e9) == pytest.approx(-0.4, rel=1e-9)
    assert model.settling_error(1.0, 5e-9, 0.0, 0.1e9) == pytest.approx(0.5, rel=1e-9)
    assert model.settling_error(1.0, 5e-9, 0.0, math.inf) == 0.0
    assert model.settling_error(0.0, 5e-9, 1e-9, 0.2e9) == 0.0
    assert abs(model.settling_error(1.0, 5e-9, 1e-15, 1e15)) < 1e-300


def test_settling_leaves_the_first_transfer_short():
    print("u = 0.5 held, tau1 1 ns in 5 ns: x1(2) = -0.1 (1 - exp(-5)) = -0.09933 V instead of -0.1 V")
    parameters = replace(IDEAL, tau1=1e-9, settle_time=5e-9)
    _, x1, _ = model.run(parameters, lambda time: np.full_like(time, 0.5), 3)
    assert x1[2] == pytest.approx(-0.1 * (1 - math.exp(-5)), rel=1e-9)


def test_comparator_offsets():
    print("x2 = 105 mV: +1; with +10 mV on the upper comparator: 0; x2 = 95 mV with -10 mV: +1; "
          "x2 = -105 mV with -10 mV on the lower: 0")
    assert model.decide(0.105, IDEAL) == 1.0
    assert model.decide(0.105, replace(IDEAL, off_high=0.01)) == 0.0
    assert model.decide(0.095, replace(IDEAL, off_high=-0.01)) == 1.0
    assert model.decide(-0.105, IDEAL) == -1.0
    assert model.decide(-0.105, replace(IDEAL, off_low=-0.01)) == 0.0
    assert model.decide(-0.095, replace(IDEAL, off_low=0.01)) == -1.0
    tone = model.Sine(HALF_SCALE, 8.25e6)
    shifted, _, _ = model.run(replace(IDEAL, off_high=0.02), tone, 400)
    assert not np.array_equal(shifted, model.run(IDEAL, tone, 400)[0])


def test_noise_is_seeded():
    print("1 mV rms on both resonators: same seed, same record; another seed, another; "
          "0 V rms: the noiseless record")
    tone = model.Sine(HALF_SCALE, 8.25e6)
    noisy = replace(IDEAL, noise1=1e-3, noise2=1e-3)
    first = model.run(noisy, tone, 400, seed=model.NOISE_SEED)
    again = model.run(noisy, tone, 400, seed=model.NOISE_SEED)
    other = model.run(noisy, tone, 400, seed=OTHER_NOISE_SEED)
    quiet = model.run(IDEAL, tone, 400, seed=OTHER_NOISE_SEED)
    ideal = loop.run(loop.sine(HALF_SCALE, 8.25e6, 400))
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    assert not np.array_equal(first[0], other[0])
    assert all(np.array_equal(a, b) for a, b in zip(quiet, ideal))


def test_ideal_peak_sndr_and_finite_gain():
    print("ideal loop, 8192 samples at 8.1875 MHz: 56 +- 2 dB at -6 dBFS as for loop.run; peak 58 +- 2 dB "
          "between -4 and -1 dBFS; k = 1 - 0.002: lower by less than 1 dB; k = 0.9: 4 to 12 dB lower")
    at_half, _ = model.sndr_peak(IDEAL, model.UNTRIMMED, [-6])
    peak, level = model.sndr_peak(IDEAL, model.UNTRIMMED, LEVELS)
    print(f"ideal: {at_half:.2f} dB at -6 dBFS, peak {peak:.2f} dB at {level} dBFS")
    assert at_half == pytest.approx(56, abs=2)
    assert peak == pytest.approx(58, abs=2)
    assert -4 <= level <= -1

    leaky = replace(IDEAL, k1=(0.998, 0.998), k2=(0.998, 0.998))
    finite, _ = model.sndr_peak(leaky, model.UNTRIMMED, LEVELS)
    heavy = replace(IDEAL, k1=(0.9, 0.9), k2=(0.9, 0.9))
    poor, _ = model.sndr_peak(heavy, model.UNTRIMMED, LEVELS)
    print(f"k = 0.998: {finite:.2f} dB, k = 0.9: {poor:.2f} dB")
    assert peak - 1 < finite < peak
    assert 4 < peak - poor < 12


def test_comparator_offset_and_slow_slew_lower_the_sndr():
    print("peak SNDR over level: 40 mV offsets on both comparators lower it; OTA1 slewing at 10 V/us "
          "with tau 5 ns lowers it; each against the ideal loop's")
    ideal, _ = model.sndr_peak(IDEAL, model.UNTRIMMED, LEVELS)
    offset, _ = model.sndr_peak(replace(IDEAL, off_high=0.04, off_low=0.04), model.UNTRIMMED, LEVELS)
    slow, _ = model.sndr_peak(replace(IDEAL, tau1=5e-9, slew1=10e6), model.UNTRIMMED, LEVELS)
    print(f"ideal {ideal:.2f} dB, offsets {offset:.2f} dB, slow slew {slow:.2f} dB")
    assert offset < ideal - 0.5
    assert slow < ideal - 0.5
