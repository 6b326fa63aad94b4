# Common-mode start-up error

import os
import sys

import numpy as np

from rione import runlog
from rione.waveform import WaveformError, read_table

VCM = 0.9
COPIES = ("high", "low")
# A copy whose outputs did not start within this of its rail was not started from it. The first stored
# point comes 1 ps in, when the OTA has already pulled its outputs some 70 mV off the rail.
START_TOLERANCE = 0.15


def common_mode(outp, outn):
    """(outp + outn)/2 of one OTA's outputs."""
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    if outp.shape != outn.shape:
        raise WaveformError("outp and outn differ in length")
    return (outp + outn) / 2


def worst_error(time, copies, start, stop, reference=VCM):
    """Largest |common mode - reference| at every time point in [start, stop] of every copy, in volts."""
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


def check_start(trace, rail, name):
    """The copy's common mode at the first time point sits at its rail."""
    if abs(float(trace[0]) - rail) > START_TOLERANCE:
        raise WaveformError(f"{name} starts at {float(trace[0]):.3f} V, not at its rail {rail:.3f} V")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("common_mode: no run folder (SIGNOFF_DIR or an argument)")
    found = runlog.figures(os.path.join(folder, "run.log"))
    start = runlog.need(found, "window_start_us") * 1e-6
    stop = runlog.need(found, "window_end_us") * 1e-6
    outputs = [f"x{ota}{side}{copy}" for ota in (1, 2) for side in "pn" for copy in COPIES]
    table = read_table(os.path.join(folder, "startup.txt"), ["time", "supply"] + outputs)
    rails = {"high": float(table["supply"][-1]), "low": 0.0}
    for ota in (1, 2):
        copies = {}
        for copy in COPIES:
            trace = common_mode(table[f"x{ota}p{copy}"], table[f"x{ota}n{copy}"])
            check_start(trace, rails[copy], f"OTA{ota} copy {copy}")
            copies[copy] = trace
        for copy in COPIES:
            error = worst_error(table["time"], [copies[copy]], start, stop)
            print(f"cm{ota}_err_{copy}_mv = {1e3 * error:.2f}")
        error = worst_error(table["time"], list(copies.values()), start, stop)
        print(f"cm{ota}_err_mv = {1e3 * error:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        raise SystemExit(f"common_mode: {error}")
