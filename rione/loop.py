# Ideal loop of the modulator

import numpy as np

A1, C, A2, G, THRESHOLD = 0.2, 1.0, 0.4, 0.008, 0.10


def quantize(x2, threshold=THRESHOLD):
    """Three-level quantizer: +1 above +threshold, -1 below -threshold, else 0."""
    return np.where(x2 > threshold, 1.0, np.where(x2 < -threshold, -1.0, 0.0))


def run(u, a1=A1, c=C, a2=A2, g=G, threshold=THRESHOLD):
    """Bitstream v and states x1, x2 of the two-delay resonator loop for input u (in full scale).

        x1(n+2) = -x1(n) - [a1 (u(n) - v(n)) - g x2(n)]
        x2(n+2) = -x2(n) - [c x1(n) - a2 v(n)]
    """
    u = np.asarray(u, dtype=float)
    x1 = np.zeros(u.size + 2)
    x2 = np.zeros(u.size + 2)
    v = np.zeros(u.size)
    for n in range(u.size):
        v[n] = quantize(x2[n], threshold)
        x1[n + 2] = -x1[n] - (a1 * (u[n] - v[n]) - g * x2[n])
        x2[n + 2] = -x2[n] - (c * x1[n] - a2 * v[n])
    return v, x1[:u.size], x2[:u.size]


def sine(amplitude, frequency, count, fs=32e6, phase=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * frequency * n / fs + phase)
