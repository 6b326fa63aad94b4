# Reading ngspice tables

import numpy as np


class WaveformError(ValueError):
    """A table or trace that cannot be read or measured."""


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, time first."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise WaveformError(f"{path} holds a line that is not numbers: {error}") from None
    if not header or rows.size == 0:
        raise WaveformError(f"{path} is empty")
    if rows.shape[1] != len(header):
        raise WaveformError(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds a value that is not finite")
    lowered = [name.lower() for name in header]
    table = {}
    for name in names:
        if name.lower() not in lowered:
            raise WaveformError(f"{path} has no column {name} (it has {' '.join(header)})")
        table[name] = rows[:, lowered.index(name.lower())]
    time = table[names[0]]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return table


def crossings(time, trace, level, rising=True):
    """Times at which trace crosses level, upward (rising) or downward, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float) - level
    if rising:
        index = np.nonzero((trace[:-1] < 0) & (trace[1:] >= 0))[0]
    else:
        index = np.nonzero((trace[:-1] > 0) & (trace[1:] <= 0))[0]
    share = trace[index] / (trace[index] - trace[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, trace, at):
    """trace at the times at, by linear interpolation; a time outside the trace is an error."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("a sampling time lies outside the trace")
    return np.interp(at, time, trace)


def largest_magnitude(values):
    """Largest |value|: the worst swing of a record."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite values to take the largest magnitude of")
    return float(np.max(np.abs(values)))
