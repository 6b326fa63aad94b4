# Bench log reading

import math
import re

from rione.waveform import WaveformError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# An operating point reached through any of these is not one to measure about
FALLBACKS = ("gmin stepping", "source stepping", "transient op", "singular matrix", "timestep too small")


def figures(path):
    """Every 'name = number' line of a log, the last value of each name."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def fallbacks(path):
    """Operating-point fallbacks and solver failures that a log mentions."""
    with open(path) as stream:
        text = stream.read().lower()
    return [word for word in FALLBACKS if word in text]


def need(found, name):
    if name not in found:
        raise WaveformError(f"the bench printed no {name}")
    return found[name]
