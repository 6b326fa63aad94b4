# Behavioural model

import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from rione import spectrum
from rione.loop import A1, A2, C, G, THRESHOLD

FS = spectrum.FS
STEP = 0.00099
BITS = 5
CODES = 2 ** BITS
UNTRIMMED = 16
WARM_UP = 512
NOISE_SEED = 1


@dataclass(frozen=True)
class Parameters:
    """Block figures of the loop; the defaults are the ideal loop with the nominal trim bank.

    Pairs are (even path, odd path). Voltages are differential; the input is in full scale, which is
    1 V differential peak, and a DAC level is 1 V.
    """

    ain: tuple = (A1, A1)  # first resonator input gain, V/V; the odd one before the bank's factor
    adac: tuple = (A1, A1)  # first resonator DAC gain, V per DAC level
    weights: tuple = tuple(STEP * 2 ** i for i in range(BITS))  # bank bits b0..b4, fractions of ain odd
    offset: float = -15.5 * STEP  # built-in bank offset, fraction of ain odd
    c: float = C  # x1 into the second resonator, V/V
    a2: float = A2  # second resonator DAC gain, V per DAC level
    g: float = G  # x2 back into the first resonator, V/V
    k1: tuple = (1.0, 1.0)  # first resonator state kept per transfer (finite OTA gain), V/V
    k2: tuple = (1.0, 1.0)  # second resonator state kept per transfer, V/V
    th: float = THRESHOLD  # comparator threshold, V
    off_high: float = 0.0  # offset of the +th comparator, V
    off_low: float = 0.0  # offset of the -th comparator, V
    settle_time: float = 29e-9  # settling time of a transfer: the phase less its gaps, s
    tau1: float = 0.0  # linear time constant of OTA1 in transfer, s
    tau2: float = 0.0  # linear time constant of OTA2 in transfer, s
    slew1: float = math.inf  # slew rate of OTA1, V/s
    slew2: float = math.inf  # slew rate of OTA2, V/s
    skew: tuple = (0.0, 0.0)  # sampling instant after n T, s
    # kT/C and OTA noise a transfer adds, V rms: an estimate from .noise, not a transient noise run
    noise1: float = 0.0  # first resonator, V rms
    noise2: float = 0.0  # second resonator, V rms

    def to_dict(self):
        """Plain numbers and lists, for JSON."""
        return {name: list(value) if isinstance(value, tuple) else value
                for name, value in asdict(self).items()}

    @classmethod
    def from_dict(cls, values):
        """The inverse of to_dict; an unknown or missing field is an error."""
        names = {item.name for item in fields(cls)}
        if set(values) != names:
            raise ValueError(f"parameters differ in fields: {sorted(set(values) ^ names)}")
        return cls(**{name: tuple(value) if isinstance(value, list) else value for name, value in values.items()})


# ideal loop: bank out, so both paths have the same input gain at every code
IDEAL = Parameters(weights=(0.0,) * BITS, offset=0.0)


@dataclass(frozen=True)
class Sine:
    """Input sine: amplitude in full scale, frequency in Hz, phase in rad at t = 0."""

    amplitude: float
    frequency: float
    phase: float = 0.0

    def __call__(self, time):
        return self.at(np.asarray(time) * FS)

    def at(self, position):
        """Samples at position, in sample periods; the same arithmetic as loop.sine."""
        return self.amplitude * np.sin(2 * np.pi * self.frequency * position / FS + self.phase)


def odd_gain(parameters, code):
    """ain_odd(code) = ain_odd0 (1 + offset + sum_i weight[i] bit_i(code))."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ValueError(f"trim code {code} is not an integer from 0 to {CODES - 1}")
    fraction = sum(weight for i, weight in enumerate(parameters.weights) if (code >> i) & 1)
    return parameters.ain[1] * (1 + parameters.offset + fraction)


def settling_error(step, time, tau, slew_rate):
    """Part of a step still to go after time, for a single pole tau that slews at slew_rate.

    The output moves at rest/tau, so it slews while the rest exceeds SR tau:
        |step| <= SR tau:   error = step exp(-t/tau)
        |step| >  SR tau:   slewing for ts = (|step| - SR tau)/SR, then
                            error = sign(step) SR tau exp(-(t - ts)/tau)   if t > ts
                            error = sign(step) (|step| - SR t)             if t <= ts
    tau = 0 and an infinite slew rate leave no error.
    """
    size = abs(step)
    linear = slew_rate * tau if tau > 0 else 0.0
    if size <= linear:
        rest, left = size, time
    else:
        slewing = (size - linear) / slew_rate
        if slewing >= time:
            return math.copysign(size - slew_rate * time, step)
        rest, left = linear, time - slewing
    decay = math.exp(-left / tau) if tau > 0 else 0.0
    return math.copysign(rest * decay, step)


def decide(x2, parameters):
    """Three-level decision of the two comparators, each with its own offset."""
    if x2 > parameters.th + parameters.off_high:
        return 1.0
    if x2 < -parameters.th + parameters.off_low:
        return -1.0
    return 0.0


def run(parameters, u, count, code=UNTRIMMED, seed=NOISE_SEED):
    """Bitstream v and states x1, x2 for input u: a Sine or a callable of time in s, in full scale.

    Path p = n mod 2 samples u at n T + skew[p]. At sample n:
        x1(n+2) = -k1[p] x1(n) - [ain[p](code) u_p(n) - adac[p] v(n) - g x2(n)]
        x2(n+2) = -k2[p] x2(n) - [c x1(n) - a2 v(n)]
    Each transfer adds its Gaussian noise (rms estimated from .noise) and ends short of its target by
    the settling error of the step from x(n), the state crossing plus the packet.
    """
    p = parameters
    n = np.arange(count)
    skew = np.array(p.skew)[n % 2]
    if isinstance(u, Sine):
        samples = u.at(n + skew * FS)
    else:
        samples = u(n / FS + skew)
    samples = np.asarray(samples, dtype=float).tolist()

    # input to DAC ratio of each path
    ain = (p.ain[0], odd_gain(p, code))
    ratio = (ain[0] / p.adac[0], ain[1] / p.adac[1])

    # noise of each transfer
    rng = np.random.default_rng(seed)
    noise1 = (p.noise1 * rng.standard_normal(count)).tolist()
    noise2 = (p.noise2 * rng.standard_normal(count)).tolist()

    x1 = [0.0] * (count + 2)
    x2 = [0.0] * (count + 2)
    v = [0.0] * count
    for n in range(count):
        path = n % 2
        v[n] = decide(x2[n], p)

        # first resonator; adac (ain/adac u - v) rounds as the ideal loop's a1 (u - v)
        packet = p.adac[path] * (ratio[path] * samples[n] - v[n]) - p.g * x2[n]
        target = -p.k1[path] * x1[n] - packet + noise1[n]
        x1[n + 2] = target - settling_error(target - x1[n], p.settle_time, p.tau1, p.slew1)

        # second resonator
        target = -p.k2[path] * x2[n] - (p.c * x1[n] - p.a2 * v[n]) + noise2[n]
        x2[n + 2] = target - settling_error(target - x2[n], p.settle_time, p.tau2, p.slew2)

    return np.array(v), np.array(x1[:count]), np.array(x2[:count])


def image_dbc(v, tone_hz):
    """Image about fs/4 relative to the tone at tone_hz, dB, on a Hann-windowed record."""
    tone, image = spectrum.tone_and_image(v, tone_hz, window=np.hanning(len(v)))
    return 20 * np.log10(image / tone)


def sndr_peak(parameters, code, levels_dbfs, tone_hz=8.1875e6, count=8192, seed=NOISE_SEED):
    """Peak over input level of the in-band SNDR (dB) and the level (dBFS) where it peaks."""
    best = (-math.inf, None)
    for level in levels_dbfs:
        tone = Sine(10 ** (level / 20), tone_hz)
        v, _, _ = run(parameters, tone, count + WARM_UP, code, seed)
        sndr = spectrum.sndr_db(v[WARM_UP:], tone_hz)
        if sndr > best[0]:
            best = (float(sndr), level)
    return best
