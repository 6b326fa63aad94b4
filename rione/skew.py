# Even and odd sampling skew

import dataclasses
import resource
import sys

import numpy as np

from rione import match, model
from rione.match import PERIOD, MatchError
from rione.waveform import WaveformError, crossings, read_table

# record: a frame after reset settles the phase generator, then four frames, so that each sign of
# the frame ends four odd sampling phases; one fall more of each phase than the pairs take, since
# the record may start with either
RESET_EDGES = 4
WARM_PHASES = 4
PAIRS = 8
FALLS = PAIRS + 1
SPACING_TOLERANCE = PERIOD / 8
# the edges take the solver's own shorter steps: 20 ps here moved the skew by 0.04 ps and took
# twice the CPU
MAX_STEP = 50e-12

# image of the skew alone, its power averaged over four tone phases as in tests/test_model.py
TONE = 8.1875e6
HALF_SCALE = 0.5
SAMPLES = 8192
PHASES = (0.0, 0.25, 0.5, 0.75)

# loads on each phase, as in benches/clkgen.sp
LOADS = {"e": "60f", "o": "60f", "ea": "60f", "oa": "60f", "ep": "60f", "em": "60f", "op": "60f",
         "om": "60f", "eb": "40f", "ob": "40f", "epb": "40f", "emb": "40f", "opb": "40f", "omb": "40f", "eab": "40f", "oab": "40f",
         "epa": "40f", "ema": "40f", "opa": "40f", "oma": "40f", "stb": "30f", "r": "40f"}
TABLE = "skew.txt"


def record_start():
    """Middle of the last phase of the warm-up after reset."""
    return match.phase_start(WARM_PHASES, RESET_EDGES) - PERIOD / 2


def deck_text(header, netlist):
    """The phase generator after reset, driven and loaded as in benches/clkgen.sp."""
    reset_fall = match.CLOCK_DELAY + (RESET_EDGES - 0.5) * PERIOD
    stop = match.phase_start(WARM_PHASES + 2 * FALLS + 1, RESET_EDGES)
    lines = ["* Sampling skew of the phase generator", f".include {header}", f".include {netlist}",
             "", "* supply", "vsupply vdd 0 {vdd}",
             "", "* clock and reset through 50 ohm",
             f"vclock clock_source 0 pulse(0 {{vdd}} {match.CLOCK_DELAY:.4e} {match.EDGE:.1e} {match.EDGE:.1e} "
             f"{PERIOD / 2 - match.EDGE:.6e} {PERIOD:.6e})",
             "rclock clock_source clk 50",
             f"vreset reset_source 0 pwl(0 {{vdd}} {reset_fall:.6e} {{vdd}} {reset_fall + match.EDGE:.6e} 0)",
             "rreset reset_source rst 50",
             "", "* device under test",
             "xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd 0 clkgen",
             "", "* switch and gate loads"]
    lines += [f"cload_{name} {name} 0 {value}" for name, value in LOADS.items()]
    lines += ["", ".control", "save v(oa) v(ea)",
              f"tran 2p {stop:.6e} {record_start():.6e} {MAX_STEP:.1e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE} v(oa) v(ea)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_falls(path, vdd):
    """Falls of oa (even) and ea (odd) through half the supply, from the deck's table."""
    table = read_table(path, ["time", "v(oa)", "v(ea)"])
    return {path_name: crossings(table["time"], table[column], vdd / 2, rising=False)
            for path_name, column in (("even", "v(oa)"), ("odd", "v(ea)"))}


def sampling_skew(even_falls, odd_falls, pairs=PAIRS, period=PERIOD):
    """Mean of dt = t(ea fall) - t(oa fall before it) - T over the first pairs of the record, in s.

    The even path's sampling ends on the falls of oa, the odd path's on those of ea: the falls
    alternate one phase apart. A leading ea fall has no oa fall before it in the record and is left
    out; any other fall out of turn or out of time raises. pairs must be even, so that both signs of
    the frame weigh alike.
    """
    if pairs < 2 or pairs % 2:
        raise MatchError(f"{pairs} pairs: an even number of two or more takes both signs of the frame")
    events = sorted([(float(time), "even") for time in even_falls] + [(float(time), "odd") for time in odd_falls])
    if not all(np.isfinite(time) for time, _ in events):
        raise MatchError("a sampling instant is not finite")
    if events and events[0][1] == "odd":
        events = events[1:]

    # alternating falls, one phase apart
    for (before, first), (after, second) in zip(events, events[1:]):
        if first == second:
            raise MatchError(f"two {first} falls in a row at {before:.4e} and {after:.4e} s: an edge is missing")
        if abs(after - before - period) > SPACING_TOLERANCE:
            raise MatchError(f"falls at {before:.4e} and {after:.4e} s are not one phase apart")
    if len(events) < 2 * pairs:
        raise MatchError(f"{len(events) // 2} sampling pairs in the record, {pairs} needed")

    # signed skew of each pair
    even = np.array([time for time, _ in events[0:2 * pairs:2]])
    odd = np.array([time for time, _ in events[1:2 * pairs:2]])
    return float(np.mean(odd - even - period))


def image_of_skew(skew):
    """Image (dBc) of a -6 dBFS tone at TONE in the ideal loop with the odd path sampled skew late.

    The image power is averaged over four tone phases, which beats the loop's own noise at the
    image frequency (-85 to -95 dBc with no skew).
    """
    if not np.isfinite(skew):
        raise MatchError(f"skew {skew} is not finite")
    parameters = dataclasses.replace(model.IDEAL, skew=(0.0, skew))
    power = []
    for phase in PHASES:
        v, _, _ = model.run(parameters, model.Sine(HALF_SCALE, TONE, phase), SAMPLES + model.WARM_UP)
        power.append(10 ** (model.image_dbc(v[model.WARM_UP:], TONE) / 10))
    return float(10 * np.log10(np.mean(power)))


def main():
    conditions = match.environment()

    # the phase generator at the corner
    match.simulate("skew", deck_text(conditions["header"], conditions["netlist"]), conditions["folder"])
    falls = read_falls(conditions["folder"] / "skew" / TABLE, conditions["vdd"])
    skew = sampling_skew(falls["even"], falls["odd"])

    # the ideal loop with that skew alone
    image = image_of_skew(skew)

    # figures; the CPU is ngspice's and the model's
    match.figure("skew_ps", skew * 1e12)
    match.figure("image_skew_dbc", image)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    match.figure("skew_cpu_s", children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (MatchError, WaveformError) as error:
        print(f"skew: {error}", file=sys.stderr)
        sys.exit(1)
