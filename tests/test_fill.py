# Model parameters from the match bench

import math

import numpy as np
import pytest

from rione import fill, model

PERIOD = 31.25e-9
TAU = 0.9e-9


def fit(k=(0.999, 0.998), b=0.2, refused=False, m=0.0):
    return {"k": {"+": k[0], "-": k[1]}, "b": b, "refused": refused, "m": m}


BLOCKS = {"off_high": 0.004, "off_low": -0.003, "tau2": 1.5e-9, "slew2": 3e8, "noise1": 20e-6, "noise2": 30e-6,
          "k2": 0.9985}


def test_settling_reads_a_known_exponential():
    print(f"x(t) = 0.2 - 0.3 exp(-(t - 1 ns)/{TAU * 1e9} ns) sampled at the bench's times: tau within 1%")
    times = np.array(fill.SETTLE_TIMES)
    values = 0.2 - 0.3 * np.exp(-np.maximum(times - 1e-9, 0) / TAU)
    tau, slew = fill.settling(times, values, 0.2)
    print(f"tau {tau * 1e9:.4f} ns, largest slope {slew * 1e-9:.3f} V/ns")
    assert tau == pytest.approx(TAU, rel=0.01)
    assert 0.1e9 < slew < 0.3 / TAU
    down, _ = fill.settling(times, -values, -0.2)
    assert down == pytest.approx(tau, rel=1e-9)


def test_settling_reads_a_slew_then_exponential():
    print("1 V step slewing at 0.2 V/ns, then tau 1 ns: largest slope 0.2 V/ns within 2%, tau 1 ns within 2%")
    times = np.array(fill.SETTLE_TIMES)
    values = np.array([1.0 - model.settling_error(1.0, t, 1e-9, 0.2e9) for t in times])
    tau, slew = fill.settling(times, values, 1.0)
    assert tau == pytest.approx(1e-9, rel=0.02)
    assert slew == pytest.approx(0.2e9, rel=0.02)


def test_settling_refuses_what_it_cannot_read():
    print("no step, too few samples, a non-finite sample, a growing error, times out of order: errors")
    times = np.array(fill.SETTLE_TIMES)
    with pytest.raises(fill.FillError):
        fill.settling(times, np.full(times.size, 0.1), 0.1)
    with pytest.raises(fill.FillError):
        fill.settling(times[:3], [0.0, 0.1, 0.2], 0.2)
    broken = 0.2 - 0.3 * np.exp(-times / TAU)
    broken[5] = np.nan
    with pytest.raises(fill.FillError):
        fill.settling(times, broken, 0.2)
    with pytest.raises(fill.FillError):
        fill.settling(times, 0.2 - 1e-3 * np.exp(times / 3e-9), 0.2)
    with pytest.raises(fill.FillError):
        fill.settling(times[::-1], 0.2 - 0.3 * np.exp(-times / TAU), 0.2)


def test_skew_pairs_each_odd_instant_with_the_even_one_before():
    print("odd instants 31.25 ns + 12 ps after the even ones: +12 ps; 12 ps early: -12 ps; "
          "either list in any order")
    even = np.arange(6) * 2 * PERIOD + 1e-6
    late = even + PERIOD + 12e-12
    early = even + PERIOD - 12e-12
    assert fill.skew(even, late) == pytest.approx(12e-12, abs=1e-15)
    assert fill.skew(even[::-1], late[::-1]) == pytest.approx(12e-12, abs=1e-15)
    assert fill.skew(even, early) == pytest.approx(-12e-12, abs=1e-15)


def test_skew_refuses_missing_edges():
    print("no even edges, one pair only, a NaN edge: errors")
    even = np.arange(6) * 2 * PERIOD
    with pytest.raises(fill.FillError):
        fill.skew([], even + PERIOD)
    with pytest.raises(fill.FillError):
        fill.skew(even[:1], even[:1] + PERIOD)
    with pytest.raises(fill.FillError):
        fill.skew(even, np.append(even[1:] + PERIOD, np.nan))


def test_parameters_from_the_bit_model_give_the_mismatch_at_every_code():
    print("G_even 1.0, b 0.2 and 0.201, mismatch (code - 15.3) x 0.1%: "
          "ain_odd/adac_odd over ain_even/adac_even - 1 is that at every code")
    mismatch = {code: (code - 15.3) * 0.1 for code in range(32)}
    params = fill.parameters(fit(b=0.2), fit(b=0.201), 1.0, mismatch, BLOCKS, (TAU, 0.5e9), 5e-12)
    for code in (0, 15, 16, 31):
        ratio = model.odd_gain(params, code) / params.adac[1] / (params.ain[0] / params.adac[0]) - 1
        assert 100 * ratio == pytest.approx(mismatch[code], abs=1e-9)
    assert params.adac == (0.2, 0.201)
    assert params.k1 == (pytest.approx(0.9985), pytest.approx(0.9985))
    carried = fill.parameters(fit(k=(1.006, 1.006), m=-0.005), fit(k=(1.004, 1.0), m=-0.003), 1.0, mismatch,
                              BLOCKS, (TAU, 0.5e9), 0.0)
    print("k + m of each path, 1.001 and 0.999: the model keeps 1.000 on both")
    assert carried.k1 == (pytest.approx(1.0), pytest.approx(1.0))
    assert params.skew == (0.0, 5e-12)
    assert params.off_high == 0.004 and params.off_low == -0.003 and params.noise2 == 30e-6
    assert params.k2 == (0.9985, 0.9985)
    held = fill.parameters(fit(), fit(), 1.0, mismatch[12], BLOCKS, (TAU, 0.5e9), 0.0)
    assert held.weights == (0.0,) * 5 and held.offset == 0.0
    assert 100 * (held.ain[1] / held.ain[0] - 1) == pytest.approx(mismatch[12], abs=1e-9)


def test_a_refused_fit_gives_no_parameters():
    print("a refused fit, a bank model with a code missing, a negative gain, a missing block figure: errors")
    mismatch = {code: 0.0 for code in range(32)}
    with pytest.raises(fill.FillError):
        fill.parameters(fit(refused=True), fit(), 1.0, mismatch, BLOCKS, (TAU, 1e9), 0.0)
    with pytest.raises(fill.FillError):
        fill.parameters(fit(), None, 1.0, mismatch, BLOCKS, (TAU, 1e9), 0.0)
    with pytest.raises(fill.FillError):
        fill.parameters(fit(), fit(), 1.0, {code: 0.0 for code in range(31)}, BLOCKS, (TAU, 1e9), 0.0)
    with pytest.raises(fill.FillError):
        fill.parameters(fit(), fit(), -1.0, mismatch, BLOCKS, (TAU, 1e9), 0.0)
    with pytest.raises(fill.FillError):
        fill.check_blocks({name: value for name, value in BLOCKS.items() if name != "noise1"})
    with pytest.raises(fill.FillError):
        fill.check_blocks(dict(BLOCKS, off_high=math.nan))
    with pytest.raises(fill.FillError):
        fill.check_blocks(dict(BLOCKS, k2=1.2))


def test_production_trim_on_the_model_finds_the_matched_code():
    print("bank of 0.1% steps centred at code 15.3 on an otherwise ideal loop: the procedure picks 15")
    mismatch = {code: (code - 15.3) * 0.1 for code in range(32)}
    quiet = dict(BLOCKS, off_high=0.0, off_low=0.0, noise1=0.0, noise2=0.0, tau2=0.0, slew2=math.inf, k2=1.0)
    params = fill.parameters(fit(k=(1.0, 1.0)), fit(k=(1.0, 1.0)), 1.0, mismatch, quiet, (0.0, math.inf), 0.0)
    code, table = fill.production_trim(params)
    print(f"code {code}: {table[code]:.1f} dBc; code 0: {table[0]:.1f} dBc")
    assert code == 15
    assert table[0] > table[15] + 20


def test_corner_figures_before_and_after_trim():
    print("0.5% mismatch at code 16 and 0.02% at code 15: image before about -52 dBc, after below -65; "
          "peak SNDR near the ideal 58 dB")
    quiet = dict(BLOCKS, off_high=0.0, off_low=0.0, noise1=0.0, noise2=0.0, tau2=0.0, slew2=math.inf, k2=1.0)
    by_code = {code: fill.parameters(fit(k=(1.0, 1.0)), fit(k=(1.0, 1.0)), 1.0, value, quiet, (0.0, math.inf), 0.0)
               for code, value in ((16, 0.5), (15, 0.02))}
    results = fill.corner_figures(by_code, 16, 15)
    print(results)
    assert results["image_before_dbc"] == pytest.approx(20 * math.log10(0.0025), abs=1.5)
    assert results["image_after_dbc"] < -65
    assert 55 < results["sndr_db"] < 61
    with pytest.raises(fill.FillError):
        fill.corner_figures(by_code, 16, 14)
