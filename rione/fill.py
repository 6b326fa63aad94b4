# Model parameters from the match bench

import math
import resource
import time
from dataclasses import replace

import numpy as np

from rione import model, spectrum, trim
from rione.spectrum import RecordError

PERIOD = 31.25e-9
TONE = trim.TONE
LEVEL_DBFS = -6.0
RECORD = 8192
SNDR_LEVELS = (-20.0, -12.0, -9.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0)
# settling samples after the rising clk edge that starts a transfer
SETTLE_TIMES = tuple(np.round(np.arange(0.5e-9, 15.01e-9, 0.25e-9), 13))
SETTLE_LOW, SETTLE_HIGH = 0.002, 0.3
ESTIMATED = ("noise1 and noise2 are an estimate from .noise (ngspice has no periodic noise analysis)",
             "the second resonator's gains c and a2 and the local loop g are design values; its k2 comes "
             "from OTA2's DC gain in its transfer",
             "tau1, slew1 and the sampling skew come from the match deck at its own time step (1 ns at most; "
             "its edges read to about 1 ps, where the skew bench reads clkgen alone at 50 ps)",
             "k1 is the mean of the two paths' k + m: the decks do not resolve the paths' difference")


class FillError(RuntimeError):
    """Block figures that cannot fill the model."""


def settling(times, values, final):
    """Time constant and largest slope of one transfer from samples of its output.

    e(t) = x(t) - final decays as exp(-t/tau) once the output leaves its slewing; tau is the
    least-squares slope of ln|e| over the samples with SETTLE_LOW < |e|/|e0| < SETTLE_HIGH, where e0
    is the error at the first sample. The slew rate is the largest |dx/dt| between adjacent samples,
    a lower bound at the deck's time step.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4 or times.size != values.size or not np.all(np.isfinite(values)) \
            or not np.isfinite(final):
        raise FillError("settling needs four or more finite samples of the transfer")
    if np.any(np.diff(times) <= 0):
        raise FillError("settling samples are not in time order")
    error = values - final
    first = abs(error[0])
    if first < 1e-3:
        raise FillError(f"the transfer steps by {first * 1e3:.3f} mV: too small to read settling")
    ratio = np.abs(error) / first
    used = (ratio > SETTLE_LOW) & (ratio < SETTLE_HIGH)
    if np.count_nonzero(used) < 3:
        raise FillError("fewer than three samples in the exponential part of the transfer")
    slope, _ = np.polyfit(times[used], np.log(np.abs(error[used])), 1)
    if slope >= 0:
        raise FillError("the transfer's error does not decay")
    slew = float(np.max(np.abs(np.diff(values) / np.diff(times))))
    return -1.0 / slope, slew


def skew(even_falls, odd_falls, period=PERIOD):
    """Odd path's sampling instant less the even path's, one period apart, mean over the pairs.

    even_falls are the falling edges of oa (the even path's sampling instants), odd_falls those of ea
    (the odd path's); each odd instant is paired with the even instant before it, less than a period
    and a half earlier.
    """
    even = np.sort(np.asarray(even_falls, dtype=float))
    odd = np.sort(np.asarray(odd_falls, dtype=float))
    if even.size == 0 or odd.size == 0 or not (np.all(np.isfinite(even)) and np.all(np.isfinite(odd))):
        raise FillError("no sampling edges to pair")
    pairs = []
    for instant in odd:
        before = even[even < instant]
        if before.size and instant - before[-1] < 1.5 * period:
            pairs.append(instant - before[-1] - period)
    if len(pairs) < 2:
        raise FillError(f"{len(pairs)} even/odd sampling pairs: two or more needed")
    return float(np.mean(pairs))


def gains(fit):
    """k + m (k the mean of the + and - visits, m the carry of the other path's state) and b of one
    path's fit; an error for a fit that was refused.

    The memory segment drives the paths to opposite states, so the other path's state y(j) is close to
    -x(j-1) wherever the state is large, and the deck determines k + m, not k and m apart.
    """
    if fit is None or fit.get("refused"):
        raise FillError("the match fit refused this die: the model has no parameters for it")
    k = 0.5 * (fit["k"]["+"] + fit["k"]["-"]) + fit.get("m", 0.0)
    b = fit["b"]
    if not (np.isfinite(k) and np.isfinite(b)) or b <= 0 or not 0 < k < 1.5:
        raise FillError(f"fit gives k = {k}, b = {b}: not a resonator's")
    return k, b


def parameters(even_fit, odd_fit, gain_even, mismatch, blocks, settle, skew_s):
    """Parameters of one condition: the paths' gains from the fits, the odd gain by code from mismatch.

    mismatch is G_odd/G_even - 1 in % at every code (a dict of 32, the bank's bit model) or at one
    code (a float, measured there). G = ain/adac of each path, so ain_even = G_even b_even and
    ain_odd(code) = G_even (1 + mismatch(code)/100) b_odd. With a dict the odd gain is written as the
    model's bank, ain_odd0 (1 + offset + sum weight_i bit_i), with offset and weights fitted exactly
    to the bit model; with a float, offset and weights are zero.
    """
    k_even, b_even = gains(even_fit)
    k_odd, b_odd = gains(odd_fit)
    if not (np.isfinite(gain_even) and gain_even > 0):
        raise FillError(f"even path gain {gain_even} is not a positive number")
    tau1, slew1 = settle
    # one k for both paths: the decks read each path's k + m to a few tenths of a percent only, and a
    # difference of 0.2% between the paths would put the model's image near -52 dBc by itself
    kept = 0.5 * (k_even + k_odd)
    base = dict(ain=(gain_even * b_even, gain_even * b_odd), adac=(b_even, b_odd), k1=(kept, kept),
                tau1=tau1, slew1=slew1, skew=(0.0, skew_s),
                off_high=blocks["off_high"], off_low=blocks["off_low"], tau2=blocks["tau2"],
                slew2=blocks["slew2"], noise1=blocks["noise1"], noise2=blocks["noise2"],
                k2=(blocks["k2"], blocks["k2"]))
    if isinstance(mismatch, dict):
        if sorted(mismatch) != list(range(model.CODES)):
            raise FillError("the bank's bit model must give all 32 codes")
        bits = np.array([[(code >> bit) & 1 for bit in range(model.BITS)] for code in range(model.CODES)])
        matrix = np.column_stack([np.ones(model.CODES), bits])
        target = np.array([mismatch[code] for code in range(model.CODES)]) / 100
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        if np.max(np.abs(matrix @ solution - target)) > 1e-9:
            raise FillError("the mismatch by code is not a bit model of the bank")
        return model.Parameters(**base, offset=float(solution[0]),
                                weights=tuple(float(w) for w in solution[1:]))
    if not np.isfinite(mismatch):
        raise FillError("no mismatch at the code")
    base["ain"] = (base["ain"][0], base["ain"][1] * (1 + mismatch / 100))
    return model.Parameters(**base, offset=0.0, weights=(0.0,) * model.BITS)


def tone(level_dbfs=LEVEL_DBFS, f=TONE):
    return model.Sine(10 ** (level_dbfs / 20), f)


def record(params, code, level_dbfs=LEVEL_DBFS, count=RECORD):
    """The model's bitstream after its warm-up."""
    v, _, _ = model.run(params, tone(level_dbfs), count + model.WARM_UP, code)
    return v[model.WARM_UP:]


def production_trim(params):
    """The production procedure on the model's 27 C bitstreams at all 32 codes: its code and table."""
    captures = {code: record(params, code) for code in range(model.CODES)}
    try:
        return trim.trim(captures, TONE)
    except RecordError as error:
        raise FillError(f"production trim on the model: {error}") from error


def sndr_by_level(params, code, levels=SNDR_LEVELS):
    """SNDR (dB) at each input level, 8192-sample Hann record, tone at 8.1875 MHz."""
    return [(level, float(spectrum.sndr_db(record(params, code, level), TONE))) for level in levels]


def corner_figures(by_code, before_code, after_code):
    """Image before trim, image after trim and peak SNDR after trim, from the corner's parameters by code."""
    for code in (before_code, after_code):
        if code not in by_code:
            raise FillError(f"code {code} was not measured at the corner")
    before = trim.image_dbc(record(by_code[before_code], before_code), TONE)
    after = trim.image_dbc(record(by_code[after_code], after_code), TONE)
    curve = sndr_by_level(by_code[after_code], after_code)
    level, peak = max(curve, key=lambda pair: (pair[1], -pair[0]))
    return {"image_before_dbc": float(before), "image_after_dbc": float(after), "sndr_db": peak,
            "sndr_level_dbfs": level, "sndr_by_level": [list(pair) for pair in curve]}


class Clock:
    """CPU seconds of this process and its children since it was made."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        own = time.process_time()
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own + children.ru_utime + children.ru_stime

    def seconds(self):
        return self.now() - self.start


def finite(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise FillError(f"{name} = {value} is not a finite number")
    return value


def check_blocks(blocks):
    """The short decks' figures the model takes, each a finite number, offsets within the threshold."""
    wanted = ("off_high", "off_low", "tau2", "slew2", "noise1", "noise2", "k2")
    missing = [name for name in wanted if name not in blocks]
    if missing:
        raise FillError(f"block figures missing: {missing}")
    for name in wanted:
        finite(blocks[name], name)
    if abs(blocks["off_high"]) >= model.THRESHOLD or abs(blocks["off_low"]) >= model.THRESHOLD:
        raise FillError("a comparator offset as large as the threshold")
    if blocks["tau2"] < 0 or blocks["slew2"] <= 0 or blocks["noise1"] < 0 or blocks["noise2"] < 0:
        raise FillError("a negative time constant, slew rate or noise")
    if not 0.9 < blocks["k2"] <= 1.0:
        raise FillError(f"OTA2 keeps {blocks['k2']} of its state: not a finite-gain figure")
    return blocks


def with_code_gain(params, code):
    """A copy whose odd gain is the bank's value at code, offset and weights zero."""
    gain = model.odd_gain(params, code)
    return replace(params, ain=(params.ain[0], gain), offset=0.0, weights=(0.0,) * model.BITS)
