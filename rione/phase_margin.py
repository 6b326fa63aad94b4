# Phase margin from a small-step transient

import math
import os
import sys

import numpy as np

from rione import runlog
from rione.waveform import WaveformError, read_table

CM_LIMIT_MV = 25.0
SETTLED_SPAN = 1e-9
FIT_START = 0.1
FIT_END = 0.002
FIT_INTERVAL = 10e-12  # the fit's sample spacing, whatever the record's


def average(time, trace, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(trace[inside]))


def second_order_poles(time, error):
    """Closed-loop poles of a second-order linear-prediction fit to a decaying error."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if error.size < 8:
        raise WaveformError("too few samples to fit")
    steps = np.diff(time)
    interval = float(np.mean(steps))
    if np.max(np.abs(steps - interval)) > 1e-3 * interval:
        raise WaveformError("the fit needs evenly spaced samples")

    # fit e[n] = a1 e[n-1] + a2 e[n-2]
    history = np.column_stack([error[1:-1], error[:-2]])
    (a1, a2), *_ = np.linalg.lstsq(history, error[2:], rcond=None)
    roots = np.roots([1.0, -a1, -a2]).astype(complex)
    if np.any(np.abs(roots) >= 1) or np.any(roots == 0):
        raise WaveformError("the response does not decay")
    poles = np.log(roots) / interval
    natural = math.sqrt(abs((poles[0] * poles[1]).real))
    damping = -float((poles[0] + poles[1]).real) / (2 * natural)
    return damping, natural


def phase_margin_deg(damping):
    """Phase margin of the two-pole loop whose closed-loop damping ratio is damping."""
    if damping <= 0:
        raise WaveformError(f"damping ratio {damping:.3g} is not positive")
    root = math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)
    return math.degrees(math.atan2(2 * damping, root))


def crossover_hz(damping, natural):
    """Unity-gain frequency of that loop."""
    return natural * math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2) / (2 * math.pi)


def measure(time, output, error_input, step_start, phase_end):
    """Phase margin, DC gain and loop crossover of one OTA from its step response."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    error_input = np.asarray(error_input, dtype=float)
    if not time[0] < step_start - SETTLED_SPAN or not phase_end <= time[-1] or not step_start < phase_end:
        raise WaveformError("the record does not cover the step and the phase end")

    # levels before the step and at the phase end
    initial = average(time, output, step_start - SETTLED_SPAN, step_start - 0.05e-9)
    final = average(time, output, phase_end - SETTLED_SPAN, phase_end)
    step = final - initial
    if abs(step) < 1e-3:
        raise WaveformError(f"the output stepped by only {step * 1e3:.3g} mV")
    last_span = output[(time >= phase_end - SETTLED_SPAN) & (time <= phase_end)]
    if np.ptp(last_span) > 0.01 * abs(step):
        raise WaveformError("the output has not settled by the phase end")
    moved = error_input[(time >= phase_end - SETTLED_SPAN) & (time <= phase_end)].mean() - average(
        time, error_input, step_start - SETTLED_SPAN, step_start - 0.05e-9)
    if moved == 0 or np.sign(moved) != np.sign(step):
        raise WaveformError("the input error does not follow the output step")
    gain_db = 20 * math.log10(step / moved)

    # fit from the 10% point until the error falls below 0.2% of the step
    after = time >= step_start
    fraction = (output - initial) / step
    started = np.nonzero(after & (fraction >= FIT_START))[0]
    if started.size == 0:
        raise WaveformError("the output never reaches 10% of its step")
    first = started[0]
    remaining = np.abs(1 - fraction)
    ended = np.nonzero((np.arange(time.size) > first) & (remaining < FIT_END))[0]
    last = ended[0] if ended.size else time.size - 1
    # samples every FIT_INTERVAL: a finer record (a deck that starts on a short step) is read on the same
    # grid, since a prediction fit over finely interpolated samples sees almost no curvature
    fit_time = time[first] + FIT_INTERVAL * np.arange(int((time[last] - time[first]) / FIT_INTERVAL + 1e-6) + 1)
    damping, natural = second_order_poles(fit_time, np.interp(fit_time, time, output) - final)
    return {
        "pm_deg": phase_margin_deg(damping),
        "gain_db": gain_db,
        "crossover_hz": crossover_hz(damping, natural),
        "damping": damping,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("phase_margin: no run folder (SIGNOFF_DIR or an argument)")
    log = os.path.join(folder, "run.log")
    found = runlog.figures(log)
    fallbacks = runlog.fallbacks(log)
    table = read_table(os.path.join(folder, "stab.txt"), ["time", "x1", "d1", "x2", "d2"])
    step_start = runlog.need(found, "step_start_ns") * 1e-9
    phase_end = runlog.need(found, "phase_end_ns") * 1e-9

    # check the operating state, then fit each OTA
    for ota in (1, 2):
        cm_offset = runlog.need(found, f"cm{ota}_offset_mv")
        saturation = runlog.need(found, f"sat{ota}_mv")
        beta = runlog.need(found, f"beta{ota}")
        problems = []
        if fallbacks:
            problems.append("the log shows " + ", ".join(fallbacks))
        if cm_offset > CM_LIMIT_MV:
            problems.append(f"output common mode {cm_offset:.1f} mV from vcm")
        if saturation <= 0:
            problems.append(f"a signal-path device is {-saturation:.0f} mV out of saturation")
        if problems:
            print(f"OTA{ota}: no phase margin printed, because " + "; ".join(problems))
            continue
        result = measure(table["time"], table[f"x{ota}"], table[f"d{ota}"], step_start, phase_end)
        print(f"pm{ota}_deg = {result['pm_deg']:.2f}")
        print(f"gain{ota}_db = {result['gain_db']:.2f}")
        print(f"ugf{ota}_mhz = {result['crossover_hz'] / beta / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        raise SystemExit(f"phase_margin: {error}")
