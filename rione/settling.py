# Settling time of a transfer phase

import os
import sys

import numpy as np

from rione import runlog
from rione.waveform import WaveformError, read_table

TOLERANCE = 0.002
FINAL_SPAN = 0.5e-9


def settling_time(time, trace, phase_start, phase_end, tolerance=TOLERANCE):
    """Time from phase_start until trace stays within tolerance of the step it makes by phase_end."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.size != trace.size or time.size < 3:
        raise WaveformError("time and trace differ in length or are too short")
    if not time[0] <= phase_start < phase_end <= time[-1]:
        raise WaveformError("the record does not cover the phase")
    if not 0 < tolerance < 1:
        raise WaveformError(f"tolerance {tolerance} is not a fraction")

    # the step, from the phase start to the phase end
    start = float(np.interp(phase_start, time, trace))
    tail = (time >= phase_end - FINAL_SPAN) & (time <= phase_end)
    final = float(np.mean(trace[tail]))
    band = tolerance * abs(final - start)
    if band == 0:
        raise WaveformError("the trace makes no step in the phase")
    if np.ptp(trace[tail]) > band:
        raise WaveformError("the trace still moves at the phase end")

    # the last sample outside the band
    inside = (time >= phase_start) & (time <= phase_end)
    outside = np.nonzero(inside & (np.abs(trace - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= phase_end - FINAL_SPAN:
        raise WaveformError("the trace has not settled by the phase end")

    # interpolate the exit from the band
    level = final + band * np.sign(trace[last] - final)
    share = (trace[last] - level) / (trace[last] - trace[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - phase_start)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("settling: no run folder (SIGNOFF_DIR or an argument)")
    found = runlog.figures(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "settle.txt"), ["time", "x"])
    phase_start = runlog.need(found, "phase_start_ns") * 1e-9
    phase_end = runlog.need(found, "phase_end_ns") * 1e-9
    seconds = settling_time(table["time"], table["x"], phase_start, phase_end)
    print(f"ts_ns = {seconds * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        raise SystemExit(f"settling: {error}")
