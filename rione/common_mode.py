# Common-mode start-up error

import os
import sys

import numpy as np

from rione import runlog
from rione.waveform import WaveformError, read_table

VCM = 0.9
COPIES = ("high", "low")


def worst_error(time, copies, start, stop, reference=VCM):
    """Largest |common mode - reference| over [start, stop] and over every copy, in volts."""
    time = np.asarray(time, dtype=float)
    if not copies:
        raise WaveformError("no copies to judge")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("the record does not cover the window")
    inside = (time >= start) & (time <= stop)
    worst = 0.0
    for trace in copies:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise WaveformError("a copy differs in length from time")
        worst = max(worst, float(np.max(np.abs(trace[inside] - reference))))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("common_mode: no run folder (SIGNOFF_DIR or an argument)")
    found = runlog.figures(os.path.join(folder, "run.log"))
    start = runlog.need(found, "window_start_us") * 1e-6
    stop = runlog.need(found, "window_end_us") * 1e-6
    names = [f"cm{ota}{copy}" for ota in (1, 2) for copy in COPIES]
    table = read_table(os.path.join(folder, "startup.txt"), ["time"] + names)
    for ota in (1, 2):
        copies = [table[f"cm{ota}{copy}"] for copy in COPIES]
        print(f"cm{ota}_err_mv = {1e3 * worst_error(table['time'], copies, start, stop):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        raise SystemExit(f"common_mode: {error}")
