# Bitstream demodulation

import numpy as np

FS = 32e6
F0 = FS / 4


class RecordError(ValueError):
    """A record that cannot be measured: too short, not finite, or not a bitstream."""


def check_record(v, least=16):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < least:
        raise RecordError(f"record of {v.size} samples, at least {least} needed")
    if not np.all(np.isfinite(v)):
        raise RecordError("record holds a value that is not finite")
    return v


def check_levels(v):
    """Rejects anything but the three quantizer levels -1, 0, +1."""
    v = check_record(v)
    if not np.all(np.isin(v, (-1.0, 0.0, 1.0))):
        raise RecordError("record holds a level other than -1, 0 and +1")
    return v


def tone(v, f, fs=FS):
    """Complex amplitude of the tone at f: 2 mean(v(n) exp(-j 2 pi f n / fs))."""
    v = check_record(v)
    n = np.arange(v.size)
    return 2 * np.mean(v * np.exp(-2j * np.pi * f * n / fs))


def tone_dbfs(v, f, fs=FS):
    """Tone at f in dB of full scale (a full-scale sine has amplitude 1 in v)."""
    return 20 * np.log10(abs(tone(v, f, fs)))


def quadrature(v):
    """Baseband of v about fs/4 from the sequences 1, 0, -1, 0 and 0, 1, 0, -1.

    A tone at fs/4 + df lands at +df and its image about fs/4 (at fs/4 - df) at -df.
    """
    v = check_record(v)
    n = np.arange(v.size)
    cosine = np.array([1, 0, -1, 0])[n % 4]
    sine = np.array([0, 1, 0, -1])[n % 4]
    return v * cosine - 1j * v * sine


def tone_and_image(v, f, fs=FS, window=None):
    """Amplitudes of the tone at f and of its image about fs/4, from the quadrature baseband."""
    base = quadrature(v)
    n = np.arange(base.size)
    weight = np.ones(base.size) if window is None else np.asarray(window, dtype=float)
    offset = 2 * np.pi * (f - fs / 4) * n / fs
    scale = 2 / np.sum(weight)
    upper = scale * abs(np.sum(weight * base * np.exp(-1j * offset)))
    lower = scale * abs(np.sum(weight * base * np.exp(+1j * offset)))
    return upper, lower


def remove_tone(v, f, fs=FS):
    """v less its dc and the tone at f, fitted by least squares."""
    v = check_record(v)
    n = np.arange(v.size)
    phase = 2 * np.pi * f * n / fs
    basis = np.column_stack([np.ones(v.size), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return v - basis @ coefficients


def notch_db(v, f, fs=FS, near=1e6, far=(3e6, 6e6), guard=0.3e6):
    """Noise shaping: mean bin power 3-6 MHz from fs/4 over mean bin power within 1 MHz of fs/4.

    The tone and dc are removed first; bins within guard of the tone are left out.
    """
    residue = remove_tone(v, f, fs)
    spectrum = np.abs(np.fft.rfft(residue * np.hanning(residue.size))) ** 2
    frequency = np.fft.rfftfreq(residue.size, 1 / fs)
    centre = fs / 4
    distance = np.abs(frequency - centre)
    clear = np.abs(frequency - f) > guard
    inside = clear & (distance <= near)
    outside = clear & (distance >= far[0]) & (distance <= far[1])
    if not inside.any() or not outside.any():
        raise RecordError("record too short to resolve the notch")
    low = np.mean(spectrum[inside])
    if low <= 0:
        raise RecordError("no noise near fs/4: the record is not a modulator's")
    return 10 * np.log10(np.mean(spectrum[outside]) / low)


def sndr_db(v, f, band=(7.6e6, 8.4e6), fs=FS):
    """SNDR in band on a Hann-windowed record: tone bins against every other in-band bin."""
    v = check_record(v, least=256)
    window = np.hanning(v.size)
    spectrum = np.abs(np.fft.rfft((v - np.mean(v)) * window)) ** 2
    frequency = np.fft.rfftfreq(v.size, 1 / fs)
    width = fs / v.size
    in_band = (frequency >= band[0]) & (frequency <= band[1])
    signal = in_band & (np.abs(frequency - f) <= 1.5 * width)
    noise = in_band & ~signal
    return 10 * np.log10(np.sum(spectrum[signal]) / np.sum(spectrum[noise]))
