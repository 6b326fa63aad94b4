# Block decks of the behavioural model

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from rione.loop import A1, A2, C, THRESHOLD
from rione.match import PERIOD, VCM, MatchError, environment, prepare_folder, simulate
from rione.waveform import WaveformError, read_table

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TRIM_VDD = 1.8
TRIM_TEMP = 27.0

# comparator search: each bracket about its threshold, halved at every strobe of its comparator;
# the nominal comparators trip about 31 mV inside +-th, mostly through their strobe's kick on the
# shared threshold ladder (on a scratch deck with stiff references they tripped above th)
BRACKET = (-0.07, 0.03)  # V from +th for the + comparator, mirrored about 0 for the - comparator
HALVINGS = 8  # 100 mV / 2^8 = 0.39 mV
RESOLUTION = 0.5e-3
FIRST_STROBE = 2e-9 + PERIOD  # the clock's second rising edge in benches/comparator_trip.sp
READ_DELAY = 5e-9
DECIDED = 0.1  # a decision lies within this share of vdd from a rail

# second OTA steps, 8 ns into a phase of benches/ota2_transfer.sp; its 16 MHz phases are high
# from the end of their 100 ps rise
EVEN_START = 31.85e-9
ODD_START = 0.6e-9
PHASE_PERIOD = 2 * PERIOD
PHASE_WIDTH = 29.6e-9
STEP_DELAY = 8e-9
SMALL_PHASE = 4  # even phase: states still zero
LARGE_PHASE = 5  # odd phase after it
SMALL_STEP = 0.05  # V differential at the DAC: 20 mV at the output through Cdac2/Ci2
LARGE_STEP = 1.5  # 0.6 V at the output
SETTLED_SPAN = 1e-9
EDGE_GUARD = 0.1e-9
RECORD_STEP = 20e-12
MAX_STEP = 0.5e-9
FIT_BAND = (0.5, 0.01)  # rest of the step over which the exponential is fitted
SLEW_START = 0.1  # share of the step moved before slew windows start
SLEW_WINDOW = 0.5e-9
CS2, CDAC2, CI2 = 200e-15, 80e-15, 200e-15

# noise: the transfers' sweeps start above their bias paths' corner and leave out the OTAs' noise
# below 1 MHz, which lies out of the 8 MHz band; all sweeps end where the densities have fallen away
POINTS = 20
SAMPLING_START = 1.0
TRANSFER_START = 1e6
STOP = 1e13
COMMON_LIMIT = 0.1  # V from vcm at the OTAs' outputs
HAND_RATIO = 2.0  # a sampling figure further than this from kT/C is an error of the deck
CS_IN, CS_DAC = 206e-15, 206e-15  # 30 trim units each


# decks

def supply(conditions, trim_conditions):
    return TRIM_VDD if trim_conditions else conditions["vdd"]


def temperature(conditions, trim_conditions):
    return TRIM_TEMP if trim_conditions else conditions["temp"]


def conditions_text(conditions, trim_conditions, levels=()):
    """Models, cells, the upper levels a deck needs and, for trim conditions, 27 C and 1.8 V."""
    lines = ["* Models, cells and conditions", f".include {conditions['header']}",
             f".include {conditions['netlist']}"]
    lines += [f".include {conditions['root']}/cells/{level}.spice" for level in levels]
    if trim_conditions:
        lines += ["", "* trim conditions on the same die", ".temp 27", f".param vdd={TRIM_VDD}"]
    return "\n".join(lines) + "\n"


def run(name, deck, schedule, conditions, trim_conditions, levels=()):
    """One deck of benches/ in its own folder beside its conditions; the folder and the log's text."""
    name = name + ("_trim" if trim_conditions else "")
    folder = Path(conditions["folder"]) / name
    prepare_folder(folder)
    (folder / "conditions.sp").write_text(conditions_text(conditions, trim_conditions, levels))
    text = simulate(name, schedule, Path(conditions["folder"]), deck=Path(conditions["root"]) / "benches" / deck)
    return folder, text


def table(path, names):
    try:
        return read_table(path, names)
    except WaveformError as error:
        raise MatchError(str(error)) from None


# comparator trip points

def decision(level, vdd):
    """A comparator output level as a decision; a level away from both rails is none."""
    if not math.isfinite(level):
        raise MatchError(f"decision level {level} is not a number")
    if level > (1 - DECIDED) * vdd:
        return True
    if level < DECIDED * vdd:
        return False
    raise MatchError(f"decision level {level:.3f} V is undecided at vdd {vdd} V")


STROBE = re.compile(r"^strobe\s+(\S+)\s+x\s*=\s*(\S+)\s+up\s*=\s*(\S+)\s+down\s*=\s*(\S+)\s*$")


def read_search(text, vdd, count=2 * HALVINGS):
    """x2 at each strobe and the decisions on dp (above +th) and dn (below -th), from the log."""
    x, up, down = [], [], []
    for line in text.splitlines():
        if not line.startswith("strobe"):
            continue
        found = STROBE.match(line)
        if not found:
            raise MatchError(f"search line is garbled: {line.strip()}")
        try:
            index, value, high, low = (float(group) for group in found.groups())
        except ValueError:
            raise MatchError(f"search line is not numbers: {line.strip()}") from None
        if index != len(x):
            raise MatchError(f"search line {line.strip()} comes out of order")
        x.append(value)
        up.append(decision(high, vdd))
        down.append(decision(low, vdd))
    if len(x) != count:
        raise MatchError(f"the search printed {len(x)} strobes, not {count}")
    return np.array(x), np.array(up), np.array(down)


def trip_point(x, above, resolution=RESOLUTION):
    """The input where a comparator's decisions change: midway between the highest input it read
    below its trip and the lowest it read above, which must lie within resolution of each other."""
    x = np.asarray(x, dtype=float)
    above = np.asarray(above, dtype=bool)
    if x.size != above.size or x.size == 0 or not np.all(np.isfinite(x)):
        raise MatchError("decision record is empty, uneven or not finite")
    if above.all() or not above.any():
        raise MatchError("the comparator never changed its decision within the search")
    highest_below = x[~above].max()
    lowest_above = x[above].min()
    if highest_below >= lowest_above:
        raise MatchError(f"decisions overlap: below at {highest_below * 1e3:.3f} mV, "
                         f"above at {lowest_above * 1e3:.3f} mV")
    if lowest_above - highest_below > resolution:
        raise MatchError(f"trip known only within {(lowest_above - highest_below) * 1e3:.3f} mV")
    return 0.5 * (highest_below + lowest_above)


def offsets(x, up, down, threshold=THRESHOLD):
    """Offsets as the model's decide() takes them: v = +1 above th + off_high, -1 below -th + off_low."""
    high = trip_point(x, up)
    low = trip_point(x, ~np.asarray(down, dtype=bool))
    return {"off_high": float(high - threshold), "off_low": float(low + threshold)}


def search_text(vdd):
    """Limits of the search and of its transient, for benches/comparator_trip.sp."""
    strobes = 2 * HALVINGS
    values = {"plus_low": THRESHOLD + BRACKET[0], "plus_high": THRESHOLD + BRACKET[1],
              "minus_low": -THRESHOLD - BRACKET[1], "minus_high": -THRESHOLD - BRACKET[0],
              "trials": HALVINGS, "first_edge": FIRST_STROBE, "period": PERIOD, "read_delay": READ_DELAY,
              "vdd_level": vdd, "time_step": 1e-9,
              "stop_time": FIRST_STROBE + (strobes + 1) * PERIOD}
    lines = ["* Limits of the trip search"]
    lines += [f".csparam {name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def comparator_offsets(conditions, trim_conditions):
    """Input-referred trip offsets of the quantizer's + and - comparators on this die, V."""
    vdd = supply(conditions, trim_conditions)
    _, text = run("comparator_trip", "comparator_trip.sp", search_text(vdd), conditions, trim_conditions,
                  levels=("quant",))
    x, up, down = read_search(text, vdd)
    return offsets(x, up, down)


# second OTA in transfer

def level(time, trace, start, stop):
    """Mean of a trace over [start, stop]."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MatchError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(np.asarray(trace, dtype=float)[inside]))


def step_levels(time, trace, start, end):
    """Level just before a step at start and the settled level at end."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.size != trace.size or time.size < 3 or not np.all(np.isfinite(trace)):
        raise MatchError("time and trace differ in length, are too short or not finite")
    if not (time[0] <= start - SETTLED_SPAN and start < end <= time[-1]):
        raise MatchError("the record does not cover the step and its end")
    initial = level(time, trace, start - SETTLED_SPAN, start - EDGE_GUARD)
    final = level(time, trace, end - SETTLED_SPAN, end)
    if final == initial:
        raise MatchError("the trace makes no step")
    return initial, final


def time_constant(time, trace, start, end, band=FIT_BAND):
    """Time constant of a step from start: the slope of ln(rest) while the rest of the step falls
    from band[0] to band[1], rest = (final - trace)/(final - initial)."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    initial, final = step_levels(time, trace, start, end)
    rest = (final - trace) / (final - initial)
    tail = (time >= end - SETTLED_SPAN) & (time <= end)
    if np.ptp(rest[tail]) > band[1] / 2:
        raise MatchError("the step has not settled by its end")
    after = np.nonzero((time >= start) & (rest <= band[0]))[0]
    if after.size == 0:
        raise MatchError(f"the step never comes within {band[0]:.0%} of its end")
    first = after[0]
    done = np.nonzero((np.arange(time.size) > first) & (rest < band[1]))[0]
    if done.size == 0:
        raise MatchError(f"the step never comes within {band[1]:.0%} of its end")
    window = slice(first, done[0])
    if done[0] - first < 5:
        raise MatchError("too few samples in the fit band")
    if np.any(rest[window] <= 0):
        raise MatchError("the step overshoots inside the fit band")
    slope, _ = np.polyfit(time[window], np.log(rest[window]), 1)
    if not slope < 0:
        raise MatchError("the rest of the step does not decay")
    return float(-1 / slope)


def slew_rate(time, trace, start, end, window=SLEW_WINDOW):
    """Fastest mean slope over window in the direction of a step, from where it has moved SLEW_START
    of the way: the slew rate while it slews, the linear start otherwise, V/s."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    initial, final = step_levels(time, trace, start, end)
    moved = (trace - initial) / (final - initial)
    begun = np.nonzero((time >= start) & (moved >= SLEW_START))[0]
    if begun.size == 0:
        raise MatchError("the step never moves")
    starts = time[begun[0]:]
    starts = starts[starts + window <= end]
    if starts.size == 0:
        raise MatchError("the step ends before a slope window")
    slopes = (np.interp(starts + window, time, trace) - np.interp(starts, time, trace)) / window
    rate = float(np.max(slopes * np.sign(final - initial)))
    if not rate > 0:
        raise MatchError("the step does not move towards its end")
    return rate


def gain_db(output_step, input_step):
    """DC gain from the output's step and the error it leaves at the OTA's input."""
    if not (math.isfinite(output_step) and math.isfinite(input_step)) or input_step == 0 or output_step == 0:
        raise MatchError(f"no gain from an output step {output_step} and input step {input_step}")
    if math.copysign(1, output_step) != math.copysign(1, input_step):
        raise MatchError("the input error moves against the output step")
    return 20 * math.log10(output_step / input_step)


def state_kept(gain, load_ratio=(CS2 + CDAC2) / CI2):
    """State a resonator keeps per transfer with an OTA of finite gain (dB): the charge on Ci
    shares its error with the other capacitors of the summing node, k = 1/(1 + load_ratio/(A + 1)),
    load_ratio from the drawn capacitors; the OTA's input and the wiring are left out."""
    amplification = 10 ** (gain / 20)
    return 1 / (1 + load_ratio / (amplification + 1))


def phase_start(path, index):
    return (EVEN_START if path == "even" else ODD_START) + index * PHASE_PERIOD


def steps():
    """Times of the small step, the large step and the ends of their phases and the one before."""
    small_at = phase_start("even", SMALL_PHASE) + STEP_DELAY
    large_at = phase_start("odd", LARGE_PHASE) + STEP_DELAY
    return {"small_at": small_at, "small_end": phase_start("even", SMALL_PHASE) + PHASE_WIDTH - EDGE_GUARD,
            "large_at": large_at, "large_end": phase_start("odd", LARGE_PHASE) + PHASE_WIDTH - EDGE_GUARD,
            "large_before": phase_start("odd", LARGE_PHASE - 1) + PHASE_WIDTH - EDGE_GUARD}


def step_text():
    """Steps and transient for benches/ota2_transfer.sp."""
    times = steps()
    start = times["large_before"] - 2 * SETTLED_SPAN
    return "\n".join(["* Steps and transient",
                      f".param small={SMALL_STEP} small_at={times['small_at']:.6e}",
                      f".param large={LARGE_STEP} large_at={times['large_at']:.6e}",
                      f".tran {RECORD_STEP:.3e} {times['large_end'] + EDGE_GUARD:.6e} {start:.6e} "
                      f"{MAX_STEP:.3e} uic", ""])


def transfer_figures(time, output, error):
    """tau2 and slew2 from the steps of benches/ota2_transfer.sp, and the DC gain from the odd path's
    phase ends before and after its large step: its 0.6 V leave about 0.6 mV at the OTA's input,
    where a seeded die's offset drifts by some uV (the small step's 20 uV drowned in it)."""
    times = steps()
    tau = time_constant(time, output, times["small_at"], times["small_end"])
    slew = slew_rate(time, output, times["large_at"], times["large_end"])
    moved = [level(time, trace, times["large_end"] - SETTLED_SPAN, times["large_end"])
             - level(time, trace, times["large_before"] - SETTLED_SPAN, times["large_before"])
             for trace in (output, error)]
    gain = gain_db(*moved)
    return {"tau2": tau, "slew2": slew, "gain2_db": gain, "k2": state_kept(gain)}


def ota2_transfer(conditions, trim_conditions):
    """The second OTA's linear time constant (s), slew rate (V/s) and DC gain (dB) in transfer."""
    folder, _ = run("ota2_transfer", "ota2_transfer.sp", step_text(), conditions, trim_conditions)
    record = table(folder / "transfer.txt", ["time", "output", "input"])
    return transfer_figures(record["time"], record["output"], record["input"])


# noise

def integrated_rms(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequencies, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 2:
        raise MatchError("noise record is too short or uneven")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(frequency))):
        raise MatchError("noise record holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MatchError("noise frequencies do not rise from above zero")
    if np.any(density < 0):
        raise MatchError("noise density is negative")
    power = density ** 2 * frequency
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(np.log(frequency)))))


def sampled_rms(celsius, terms):
    """kT/C of differential sampling referred to a state: sqrt(2 kT sum(ratio^2 / C)) over the
    (ratio, capacitance a side) of each sampling capacitor."""
    kelvin = celsius + KELVIN
    if kelvin <= 0 or not terms or any(capacitance <= 0 for _, capacitance in terms):
        raise MatchError("kT/C needs a temperature above 0 K and positive capacitances")
    return math.sqrt(2 * BOLTZMANN * kelvin * sum(ratio ** 2 / capacitance for ratio, capacitance in terms))


def root_sum_square(*values):
    return math.sqrt(sum(value ** 2 for value in values))


def sampling_part(estimate, hand, ratio=HAND_RATIO):
    """The larger of a sampling network's .noise figure and its kT/C, which must agree within ratio."""
    if not (math.isfinite(estimate) and hand > 0 and 1 / ratio <= estimate / hand <= ratio):
        raise MatchError(f"sampling noise {estimate * 1e6:.3g} uV is far from kT/C's {hand * 1e6:.3g} uV")
    return max(estimate, hand)


COMMON = re.compile(r"^common([12])\s*=\s*(\S+)\s*$")


def common_modes(text):
    """The OTAs' output common mode at the operating point, which must sit near vcm."""
    found = {}
    for line in text.splitlines():
        match = COMMON.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MatchError(f"common mode is not a number: {line.strip()}") from None
    for ota in (1, 2):
        if ota not in found:
            raise MatchError(f"the noise deck printed no common mode of OTA{ota}")
        if not abs(found[ota] - VCM) <= COMMON_LIMIT:
            raise MatchError(f"OTA{ota} sits at {found[ota]:.3f} V, not near vcm: no operating point to "
                             "estimate noise about")
    return found


def noise_text():
    """Sweep and the loop's ratios for benches/noise.sp."""
    return "\n".join(["* Sweep and the loop's ratios", f".param a1={A1} c={C} a2={A2}",
                      f".csparam points = {POINTS}", f".csparam sampling_start = {SAMPLING_START:.3e}",
                      f".csparam transfer_start = {TRANSFER_START:.3e}", f".csparam stop = {STOP:.3e}", ""])


def noise_estimate(conditions, trim_conditions):
    """Noise each transfer adds to x1 and x2, V rms differential: an estimate from .noise.

    Each resonator adds its sampling (input and DAC capacitors) and its OTA's transfer. The kit's
    MOS channel noise at zero drain voltage falls short of 4kT/R (one lvt switch with 200 fF reads
    133 uV against kT/C's 144 uV), so a sampling part takes the larger of its .noise figure and kT/C
    of the drawn capacitances, both returned beside it; a figure more than twice or less than half
    kT/C is an error.
    """
    folder, text = run("noise", "noise.sp", noise_text(), conditions, trim_conditions)
    common_modes(text)
    rms = {}
    for name in ("sample1", "sample2", "transfer1", "transfer2"):
        record = table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
        rms[name] = integrated_rms(record["frequency"], record["onoise_spectrum"])
    celsius = temperature(conditions, trim_conditions)
    hand1 = sampled_rms(celsius, [(A1, CS_IN), (A1, CS_DAC)])
    hand2 = sampled_rms(celsius, [(C, CS2), (A2, CDAC2)])
    return {"noise1": root_sum_square(sampling_part(rms["sample1"], hand1), rms["transfer1"]),
            "noise2": root_sum_square(sampling_part(rms["sample2"], hand2), rms["transfer2"]),
            "noise1_sampling": rms["sample1"], "noise1_sampling_hand": hand1, "noise1_transfer": rms["transfer1"],
            "noise2_sampling": rms["sample2"], "noise2_sampling_hand": hand2, "noise2_transfer": rms["transfer2"]}


# command

UNITS = {"off_high": ("off_high_mv", 1e3), "off_low": ("off_low_mv", 1e3), "tau2": ("tau2_ns", 1e9),
         "slew2": ("slew2_v_per_us", 1e-6), "gain2_db": ("gain2_db", 1),
         "k2": ("k2", 1), "noise1": ("noise1_uv", 1e6), "noise2": ("noise2_uv", 1e6),
         "noise1_sampling": ("noise1_sampling_uv", 1e6), "noise1_sampling_hand": ("noise1_sampling_hand_uv", 1e6),
         "noise1_transfer": ("noise1_transfer_uv", 1e6), "noise2_sampling": ("noise2_sampling_uv", 1e6),
         "noise2_sampling_hand": ("noise2_sampling_hand_uv", 1e6), "noise2_transfer": ("noise2_transfer_uv", 1e6)}


def main(arguments):
    if arguments not in ([], ["--trim"]):
        raise MatchError(f"arguments {' '.join(arguments)}: only --trim")
    conditions = environment()
    for trim_conditions in [False] + ([True] if arguments else []):
        suffix = "_trim" if trim_conditions else ""
        for deck, measure in (("trip", comparator_offsets), ("ota2", ota2_transfer), ("noise", noise_estimate)):
            before = children_cpu()
            for name, value in measure(conditions, trim_conditions).items():
                label, scale = UNITS[name]
                print(f"{label}{suffix} = {value * scale:.6g}", flush=True)
            print(f"{deck}_cpu_s{suffix} = {children_cpu() - before:.2f}", flush=True)
    print(f"blocks_cpu_s = {children_cpu():.1f}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MatchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
