# First resonator path match

import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rione import fill

PERIOD = 31.25e-9
CLOCK_DELAY = 2e-9
EDGE = 100e-12
RESET_EDGES = 9
FRAME_SEARCH = 6
VCM = 0.9
VREFP = 1.4
VREFN = 0.4
DAC_LEVEL = VREFP - VREFN
CODES = 32
DEFAULT_CODE = 16
# a seeded die's search: both ends, which set the span of the bit model, and the codes about the
# centre, where the trimmed code of a die within +-0.4% of mismatch lies
SEEDED_SEARCH = [0, 31] + list(range(11, 21))


def gray(index):
    """The reflected binary code of index: neighbours differ in one bit, so the parity alternates."""
    return index ^ (index >> 1)


# the sweeps over all codes: two decks side by side, each with its own reset, warm-up and memory
# segment, in Gray order, so that the code's parity, which orders each code's pair of visits,
# alternates from code to code and every fitted visit follows the same order of input signs or its
# mirror (docs/notes/match-sweep-sign-order.md); the second deck visits the complements of the
# first's codes at the same times, so that a slow drift after reset adds to each weight of one deck
# what it takes from the other's; codes 24-27 and 4-7 are in both, which ties the two decks'
# readings together and gives each deck both states of bit 4 (with one code in common, the weight of
# bit 4 rested on two single readings and moved the largest step by 0.003%)
SWEEP_PARTS = ([gray(index) for index in range(20)], [gray(index) ^ (CODES - 1) for index in range(20)])

# schedule of a visit, from the rising clk edge that starts its phase
INPUT_CHANGE = 5e-9
READ_BEFORE_EDGE = 0.2e-9

WARM_VISITS = 2
DRIFT_ORDER = 3
DRIFT_VISITS = 30
# DAC levels (even, odd) of a segment without input that sets b and separates the previous input
# from the previous packet; its state swings stay within 0.2 V, where the transfer is linear
MEMORY_SEGMENT = [(1, -1), (0, 0), (-1, 1), (0, 0)]
INPUT_LEVEL = 1.0  # V differential, the DAC level
SETTLE_STEP = 0.05  # V, the least output step a transfer read for settling takes
BITS = 5
# the known step: in the sweeps, the odd path's visits at the codes whose bits 0 and 1 differ sample
# the input this much larger, and the fit must read it as a step of that size; those codes are half of
# every deck's, balanced against each bit, the parity and a linear drift in Gray order
KNOWN_STEP = 0.001
FIT_LIMIT_UV = 200.0
REFINED_LIMIT_UV = 20.0  # a tenth of a step at the code visits


# CPU seconds of each ngspice run, by the thread that ran it
CPU = {}
PLATES = {}  # worst sampling plate error of each path over the decks of this run, V


class MatchError(RuntimeError):
    """A deck that failed, or a record that cannot give a figure."""


@dataclass
class Visit:
    """One transfer of one path: the input it sampled, its DAC level and the odd bank's code."""
    phase: int
    path: str
    sign: str
    code: int
    u: float
    v: int
    scale: float = 1.0


def phase_of(index):
    """Path and sign of the phase index after reset: E+, O+, E-, O- repeating."""
    path = "even" if index % 2 == 0 else "odd"
    sign = "+" if index % 4 in (0, 1) else "-"
    return path, sign


def parity(code):
    """0 for a code with an even number of ones, 1 for an odd number."""
    return bin(int(code)).count("1") % 2


def plan(codes, per_code=2, known=False):
    """Visits of both paths: warm-up, the memory segment, then the input visits of each odd-path code.

    Every input visit samples u = +-INPUT_LEVEL and fires the DAC of the same sign, so that
    x(j) = -k x(j-1) - a u + b v stays within a few mV of zero: each code is read from the small
    remainder b v - a u = b v (1 - G), at the same state as every other code. One visit a code takes
    the sign of the code's parity, which is orthogonal to the offset and the five bits of the bank's
    least-squares model. Two visits a code (the sweeps over all codes) are a + and - pair ordered by
    the code's parity, so that the second visits, which the settled fit takes, keep that property.
    Four visits a code (the held codes) run a pair forward and back, the pair's order alternating from
    code to code, so that the remainders do not walk the state away.
    The memory segment gives each path its own DAC levels (and no input), which sets the state terms of
    the fit; the code visits are the same for both paths.
    known (two visits a code) sets the odd path's visits at the known codes (known_code) to sample the
    input 1 + KNOWN_STEP times larger: a known step through the same deck and fit.
    """
    if len(codes) == 0:
        raise MatchError("no trim code to measure")
    if per_code not in (1, 2, 4):
        raise MatchError(f"{per_code} visits a code: only 1, 2 or 4")
    if known and per_code != 2:
        raise MatchError("the known step is read on the settled visits: two visits a code")
    for code in codes:
        if not 0 <= int(code) < CODES or int(code) != code:
            raise MatchError(f"trim code {code} is not one of 0..{CODES - 1}")
    items = [(codes[0], 0.0, 0, 0, 1.0)] * WARM_VISITS
    items += [(codes[0], 0.0, even, odd, 1.0) for even, odd in MEMORY_SEGMENT]
    for index, code in enumerate(codes):
        if per_code == 1:
            signs = (1 - 2 * parity(code),)
        elif per_code == 2:
            signs = (1, -1) if parity(code) == 0 else (-1, 1)
        else:
            pair = (1, -1) if index % 2 == 0 else (-1, 1)
            signs = pair + pair[::-1]
        scale = 1.0 + KNOWN_STEP if known and known_code(code) else 1.0
        items += [(code, sign * INPUT_LEVEL, sign, sign, scale) for sign in signs]
    visits = []
    for index in range(2 * len(items)):
        path, sign = phase_of(index)
        code, u, even, odd, scale = items[index // 2]
        if path == "even":
            visits.append(Visit(index, path, sign, int(code), u, even))
        else:
            visits.append(Visit(index, path, sign, int(code), u, odd, scale))
    return visits


def known_code(code):
    """1 for a code whose bits 0 and 1 differ, where the sweeps read the known step."""
    return (int(code) ^ (int(code) >> 1)) & 1


def phase_start(index, first=RESET_EDGES):
    """Time of the rising clk edge that starts phase index; index 0 is E+ at clk edge first."""
    return CLOCK_DELAY + (first + index) * PERIOD


def pwl(points):
    """An ngspice pwl list from (time, value) pairs."""
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def step_points(changes, initial, edge=EDGE):
    """A staircase of (time, level) changes with real edges."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        points.append((time, level))
        points.append((time + edge, value))
        level = value
    return points


def clock_lines():
    """Clock, reset and the phase generator, as in benches/match.sp."""
    reset_fall = CLOCK_DELAY + (RESET_EDGES - 0.5) * PERIOD
    return ["", "* clock and reset",
            f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            "rclock clock_source clk 50",
            f"vreset reset_source 0 pwl(0 {{vdd}} {reset_fall:.6e} {{vdd}} {reset_fall + EDGE:.6e} 0)",
            "rreset reset_source rst 50",
            "xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd 0 clkgen",
            "cstrobe stb 0 30f"]


def frame_text(header, netlist, trim_conditions):
    """A short deck of the phase generator alone that shows which clk edge starts E+ after reset."""
    lines = ["* Phase generator frame", f".include {header}", f".include {netlist}"]
    if trim_conditions:
        lines += [".temp 27", ".param vdd=1.8"]
    lines += ["vsupply vdd 0 {vdd}"] + clock_lines()
    for name in ("e", "o", "ea", "oa", "ep", "em", "op", "om", "epa", "ema", "opa", "oma"):
        lines.append(f"cload_{name} {name} 0 60f")
    for index in range(FRAME_SEARCH):
        middle = phase_start(index) + PERIOD / 2
        for name in ("e", "ep"):
            lines.append(f".meas tran frame{name}_{index} find v({name}) at={middle:.6e}")
    lines += [".save v(e) v(ep)", f".tran 100p {phase_start(FRAME_SEARCH):.6e} 0 1n uic", ".end", ""]
    return "\n".join(lines)


def first_edge(values, vdd):
    """The clk edge that starts the first E+ phase after reset, from the frame deck's measures."""
    for index in range(FRAME_SEARCH):
        levels = [values.get(f"frame{name}_{index}") for name in ("e", "ep")]
        if None in levels:
            raise MatchError(f"frame deck gave no level for phase {index}")
        if min(levels) > 0.8 * vdd:
            return RESET_EDGES + index
    raise MatchError(f"no E+ phase within {FRAME_SEARCH} phases after reset")


def conditions_text(header, netlist, root, trim_conditions):
    """Models, cells and, for the search, the trim conditions on the same die."""
    lines = ["* Models, cells and conditions", f".include {header}", f".include {netlist}",
             f".include {root}/cells/res1.spice"]
    if trim_conditions:
        lines += ["", "* trim conditions on the same die", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def edge_phases(visits):
    """Phases whose sampling edges the deck reads: every phase after the memory segment."""
    start = 2 * (WARM_VISITS + len(MEMORY_SEGMENT))
    last = max(visit.phase for visit in visits)
    return list(range(start, last))


def settle_phases(visits):
    """The memory segment's phases, read for OTA1's settling: its first two and its fourth and fifth
    move the output by 0.2-0.4 V (one path's state to the other's), the others by about nothing."""
    start = 2 * WARM_VISITS
    return [visit.phase for visit in visits if visit.phase - start in (0, 1, 3, 4)]


def schedule_text(visits, first=RESET_EDGES, vdd=1.8, hold_input=False):
    """Sources, measures and the transient of one condition, for benches/match.sp.

    hold_input keeps the last visit's input through the last transfer, which no path samples, where
    it would otherwise return to zero: in Gray order each code's second visit transfers while the next
    code's first input, of the same sign, is applied, and the odd path's transfer takes about 20 uV a
    volt of the input that moves during it (docs/notes/match-sweep-sign-order.md)."""
    def start_of(index):
        return phase_start(index, first)

    last = max(visit.phase for visit in visits)
    stop = start_of(last + 1) + 2e-9
    reset_end = CLOCK_DELAY + (RESET_EDGES - 0.5) * PERIOD

    # input: the level for the path sampling in phase k is applied early in phase k
    sampled = {visit.phase - 1: visit.u * visit.scale for visit in visits}
    if hold_input:
        sampled[last] = sampled[last - 1]
    input_changes = [(start_of(k) + INPUT_CHANGE, sampled.get(k, 0.0)) for k in range(-1, last + 1)]
    positive = step_points([(t, VCM + u / 2) for t, u in input_changes], VCM)
    negative = step_points([(t, VCM - u / 2) for t, u in input_changes], VCM)

    # DAC level requests of each path, set in the middle of the phase before its visit, when its own
    # phase is low, and held to the middle of the phase after it
    requests = {}
    for path in ("even", "odd"):
        changes = [(start_of(visit.phase) - PERIOD / 2, visit.v) for visit in visits if visit.path == path]
        requests[f"up_{path}"] = step_points([(t, float(v > 0)) for t, v in changes], 0.0)
        requests[f"down_{path}"] = step_points([(t, float(v < 0)) for t, v in changes], 0.0)

    # odd bank code, changed with the input early in the odd path's sampling phase, while B is held by
    # its reset and the far plates by the input switch, so that the charge that the bank's gates
    # inject has that phase to settle in and is not switched onto the summing node mid-transfer
    code_changes = sorted((start_of(visit.phase - 1) + INPUT_CHANGE, visit.code)
                          for visit in visits if visit.path == "odd")
    first_code = visits[1].code if len(visits) > 1 else visits[0].code

    lines = ["* Schedule of one condition", "", "* reset",
             f".param reset_end={reset_end:.6e}",
             "", "* input",
             f"vinput_p inp_source 0 pwl({pwl(positive)})",
             f"vinput_n inn_source 0 pwl({pwl(negative)})",
             "", "* DAC level requests"]
    for name, points in requests.items():
        scaled = " ".join(f"{t:.6e} {{{value:g}*vdd}}" for t, value in points)
        lines.append(f"vrequest_{name} {name}_source 0 pwl({scaled})")
    lines += ["", "* odd bank code"]
    for bit in range(BITS):
        points = step_points([(t, (code >> bit) & 1) for t, code in code_changes], (first_code >> bit) & 1)
        scaled = " ".join(f"{t:.6e} {{{value:g}*vdd}}" for t, value in points)
        lines.append(f"vtrim{bit} trim{bit}_source 0 pwl({scaled})")
    lines += ["", "* state at the end of each transfer, input at each sampling instant, phases and DAC gates"]
    for visit in visits:
        k = visit.phase
        end = start_of(k + 1) - READ_BEFORE_EDGE
        middle = start_of(k) + PERIOD / 2
        for side in ("p", "n"):
            lines.append(f".meas tran state{side}_{k} find v(x1{side}) at={end:.6e}")
            lines.append(f".meas tran input{side}_{k} find v(in{side}) at={start_of(k + 1):.6e}")
        main = "e" if visit.path == "even" else "o"
        signed = main + ("p" if visit.sign == "+" else "m")
        lines.append(f".meas tran main_{k} find v({main}) at={middle:.6e}")
        lines.append(f".meas tran signed_{k} find v({signed}) at={middle:.6e}")
        lines.append(f".meas tran up_{k} find v(u{main}) at={middle:.6e}")
        lines.append(f".meas tran down_{k} find v(d{main}) at={middle:.6e}")
    # sampling instants: the falling edge of each phase's advanced copy (oa ends the even path's
    # sampling, ea the odd path's)
    lines += ["", "* sampling edges and OTA1's settling, for the model"]
    for k in edge_phases(visits):
        advanced = "oa" if k % 2 == 1 else "ea"
        lines.append(f".meas tran fall{advanced}_{k} when v({advanced})={vdd / 2:.4f} fall=1 td={start_of(k):.6e}")
    # summing-side plates of the sampling path as its sampling ends: at the clk edge that ends the phase,
    # 0.4-0.6 ns before the advanced phase falls and its switches freeze what the plate holds
    lines += ["", "* summing-side sampling plates as each sampling ends"]
    for k in edge_phases(visits):
        sampler = "even" if k % 2 == 1 else "odd"
        at = f"at={start_of(k + 1):.6e}"
        for side in ("p", "n"):
            lines.append(f".meas tran plate{side}_{k} find v(xresonator.sum_{sampler}_{side}) {at}")
        lines.append(f".meas tran platecm_{k} find v(vcm) {at}")
    for k in settle_phases(visits):
        for index, offset in enumerate(fill.SETTLE_TIMES):
            for side in ("p", "n"):
                lines.append(f".meas tran settle{side}_{k}_{index} find v(x1{side}) at={start_of(k) + offset:.6e}")
    lines += ["", f".tran 100p {stop:.6e} 0 1n uic", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^\s*(statep|staten|inputp|inputn|main|signed|up|down|fallea|falloa|settlep|settlen|"
                     r"platep|platen|platecm)"
                     r"_(\d+)(?:_(\d+))?\s*=\s*(\S+)")


def read_measures(log_text):
    """The deck's measures by kind and phase index (and sample index of the settling samples);
    differential state and input from their sides."""
    values = {}
    for line in log_text.splitlines():
        found = MEASURE.match(line)
        if not found:
            continue
        kind, phase, sample, text = found.groups()
        if (sample is None) != (not kind.startswith("settle")):
            raise MatchError(f"measure line is garbled: {line.strip()}")
        try:
            number = float(text)
        except ValueError:
            raise MatchError(f"measure line is not a number: {line.strip()}") from None
        key = (kind, int(phase)) if sample is None else (kind, int(phase), int(sample))
        values[key] = number
    for kind in ("state", "input"):
        for key in [key for key in values if key[0] == kind + "p"]:
            other = (kind + "n", key[1])
            if other not in values:
                raise MatchError(f"{kind} of phase {key[1]} has no n side")
            values[(kind, key[1])] = values[key] - values[other]
    return values


def check_phases(visits, values, vdd):
    """Each visit's phase and sign signals were high at its middle, and its DAC gates held its level."""
    for visit in visits:
        for kind in ("main", "signed"):
            level = values.get((kind, visit.phase))
            if level is None:
                raise MatchError(f"no {kind} phase level for phase {visit.phase}")
            if level < 0.8 * vdd:
                raise MatchError(f"phase {visit.phase} ({visit.path} {visit.sign}) is not driven by clkgen "
                                 f"as expected: {kind} level {level:.3f} V")
        gates = [values.get((kind, visit.phase)) for kind in ("up", "down")]
        if None in gates:
            continue
        wanted = (visit.v > 0, visit.v < 0)
        held = tuple(level > 0.5 * vdd for level in gates)
        if held != wanted:
            raise MatchError(f"phase {visit.phase} ({visit.path}) wants DAC level {visit.v}, but its gates "
                             f"read up {gates[0]:.3f} V, down {gates[1]:.3f} V")


def plate_errors(visits, values):
    """Worst |plate - vcm| of each path's summing-side sampling plates as its samplings end, in V."""
    worst = {}
    for k in edge_phases(visits):
        sampler = "even" if k % 2 == 1 else "odd"
        if ("platecm", k) not in values:
            raise MatchError(f"no vcm level at the end of phase {k}")
        for side in ("p", "n"):
            if (f"plate{side}", k) not in values:
                raise MatchError(f"no {side} plate level at the end of phase {k}")
            error = abs(values[(f"plate{side}", k)] - values[("platecm", k)])
            worst[sampler] = max(worst.get(sampler, 0.0), error)
    if set(worst) != {"even", "odd"}:
        raise MatchError("the deck reads the sampling plates of one path only")
    return worst


def deck_dynamics(visits, values):
    """OTA1's settling (tau and slew rate, median over the memory segment's steps) and the odd path's
    sampling skew, from one deck's measures."""
    falls = {}
    for k in edge_phases(visits):
        name = "falloa" if k % 2 == 1 else "fallea"
        if (name, k) not in values:
            raise MatchError(f"no sampling edge measured in phase {k}")
        falls.setdefault(name, []).append(values[(name, k)])
    taus, slews = [], []
    for k in settle_phases(visits):
        if ("state", k) not in values or ("state", k - 1) not in values:
            raise MatchError(f"no state at the end of phase {k} or the one before")
        if abs(values[("state", k)] - values[("state", k - 1)]) < SETTLE_STEP:
            continue
        samples = []
        for index in range(len(fill.SETTLE_TIMES)):
            pair = [values.get((f"settle{side}", k, index)) for side in ("p", "n")]
            if None in pair:
                raise MatchError(f"settling sample {index} of phase {k} is missing")
            samples.append(pair[0] - pair[1])
        try:
            tau, slew = fill.settling(fill.SETTLE_TIMES, samples, values[("state", k)])
        except fill.FillError as error:
            raise MatchError(f"settling of phase {k}: {error}") from None
        taus.append(tau)
        slews.append(slew)
    if len(taus) < 2:
        raise MatchError(f"{len(taus)} transfers of the memory segment step by {SETTLE_STEP * 1e3:g} mV or more: "
                         "two are needed to read settling")
    try:
        skew = fill.skew(falls.get("falloa", []), falls.get("fallea", []))
    except fill.FillError as error:
        raise MatchError(f"sampling skew: {error}") from None
    return {"tau1": float(np.median(taus)), "slew1": float(np.median(slews)), "skew": skew}


def bits_of(code):
    """The bank's five enable bits of a code, b0 first."""
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def set_gain(row, sampled, group, bits):
    """The input's columns of one visit: one gain a group, or the bank's offset and five bits."""
    if bits:
        row[("a0",)] = -sampled
        for bit, on in enumerate(bits_of(group)):
            row[("w", bit)] = -sampled * on
    else:
        row[("a", group)] = -sampled


def fit_path(states, others, inputs, levels, signs, groups, bits=False):
    """Least-squares fit of one path's transfers.

    x(j) = -k[sign] x(j-1) + m y(j) - a(group) u(j) + b v(j) + p u(j-1) + q v(j-1) + c[sign]
           + sum_n d[n] (j/J)^n, over visits j >= 1,
    where y(j) is the amplifier's output at the end of the phase before visit j (the other path's
    state), p and q carry the path's previous packet, and the polynomial (n = 1..DRIFT_ORDER, on
    records of DRIFT_VISITS or more) takes up a slow settling of the offset after reset.
    a(group) is one coefficient a group, or with bits a(code) = a0 + sum_i w[i] bit_i(code): the bank
    is a superposition of separate units behind one bridge.
    Returns k, c by sign, m, p, q, b, a by group (and a0, w with bits), the residuals and their rms.
    """
    states = np.asarray(states, dtype=float)
    others = np.asarray(others, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=float)
    count = len(states)
    if not (len(others) == len(inputs) == len(levels) == len(signs) == len(groups) == count):
        raise MatchError("visit lists differ in length")
    if count < 12 or not all(np.all(np.isfinite(x)) for x in (states, others, inputs)):
        raise MatchError("too few or non-finite visits to fit")
    names = sorted({group for group, u in zip(groups[1:], inputs[1:]) if u != 0})
    order = DRIFT_ORDER if count >= DRIFT_VISITS else 0
    drift = [("d", n) for n in range(1, order + 1)]
    gains = [("a0",)] + [("w", bit) for bit in range(BITS)] if bits else [("a", name) for name in names]
    columns = ["k+", "k-", "c+", "c-", "b", "m", "p", "q"] + drift + gains
    rows = []
    for j in range(1, count):
        row = dict.fromkeys(columns, 0.0)
        row["k" + signs[j]] = -states[j - 1]
        row["c" + signs[j]] = 1.0
        row["b"] = levels[j]
        row["m"] = others[j]
        row["p"] = inputs[j - 1]
        row["q"] = levels[j - 1]
        for n in range(1, order + 1):
            row[("d", n)] = (j / (count - 1)) ** n
        if inputs[j] != 0:
            set_gain(row, inputs[j], groups[j], bits)
        rows.append([row[column] for column in columns])
    matrix = np.array(rows)
    target = states[1:]
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise MatchError("the visits do not determine every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    value = dict(zip(columns, solution))
    result = {"k": {"+": value["k+"], "-": value["k-"]}, "c": {"+": value["c+"], "-": value["c-"]},
              "b": value["b"], "m": value["m"], "p": value["p"], "q": value["q"],
              "residual": np.concatenate([[0.0], residual]),
              "rms": float(np.sqrt(np.mean(residual ** 2)))}
    if bits:
        result["a0"] = value[("a0",)]
        result["w"] = [value[("w", bit)] for bit in range(BITS)]
        result["a"] = {name: result["a0"] + float(np.dot(result["w"], bits_of(name))) for name in names}
    else:
        result["a"] = {name: value[("a", name)] for name in names}
    if result["b"] <= 0:
        raise MatchError("DAC coefficient is not positive: the DAC or the fit is wrong")
    return result


def refine_path(stage, states, others, inputs, levels, signs, groups, bits=False, codes=None, scaled=None):
    """Second fit of one path on its code visits alone, with b from the first fit.

    The DAC-only visits set b but swing the state by 0.2 V or more, where the linear transfer leaves
    tens of uV of residual; the code visits keep the state within a few mV. Each code visit that
    follows another gives
    x(j) - b v(j) = -k[sign] x(j-1) + m y(j) - a(group) u(j) + r v(j-1) + c[sign],
    where r is the previous packet (u and v of a code visit carry the same level). k and m are those
    of the first fit: on the 17 settled visits of one deck of a split sweep at ff_cold, a free k and m
    took the bank's lowest weight to -0.05% in one deck and +0.24% in the other, and in Gray order
    every settled visit follows the same states, so that k would follow a.
    With codes (the odd bank's code at each visit), only the visits that follow a visit at the same
    code are fitted, each after the same order of input signs or its mirror when the codes run in
    Gray order: the odd path keeps a memory of that order (docs/notes/match-sweep-sign-order.md).
    scaled marks the visits of the known step, whose input u is taken at its planned level (the sampled
    input over its scale) and carries a(group) (1 + s): s is the step read, with a(group) of the first
    fit, which took the sampled input, in its column.
    Returns the first fit's dictionary with a (a0, w), c, r, s, the residuals and their rms replaced.
    """
    count = len(states)
    scaled = scaled or [False] * count
    rows = [j for j in range(1, count) if inputs[j] != 0 and inputs[j - 1] != 0
            and (codes is None or codes[j] == codes[j - 1])]
    coded = sorted({groups[j] for j in range(1, count) if inputs[j] != 0})
    names = sorted({groups[j] for j in rows})
    if not bits and names != coded:
        raise MatchError(f"codes {sorted(set(coded) - set(names))} have no code visit after another")
    gains = [("a0",)] + [("w", bit) for bit in range(BITS)] if bits else [("a", name) for name in names]
    if any(scaled[j] for j in rows):
        gains.append(("s",))
    # the phase signs that the fitted visits hold: after a visit at the same code, one sign only, and
    # the previous packet then has the opposite level to this visit's input, so that r would join a:
    # the first fit's p and q carry the previous packet there
    present = sorted({signs[j] for j in rows})
    offsets = ["c" + sign for sign in present] + (["r"] if codes is None else [])
    columns = offsets + gains
    if len(rows) < len(columns) + 1:
        raise MatchError(f"{len(rows)} code visits cannot refine {len(columns)} coefficients")
    matrix, target = [], []
    for j in rows:
        row = dict.fromkeys(columns, 0.0)
        known = stage["b"] * levels[j] - stage["k"][signs[j]] * states[j - 1] + stage["m"] * others[j]
        row["c" + signs[j]] = 1.0
        if "r" in columns:
            row["r"] = levels[j - 1]
        else:
            known += stage["p"] * inputs[j - 1] + stage["q"] * levels[j - 1]
        set_gain(row, inputs[j], groups[j], bits)
        if ("s",) in row and scaled[j]:
            row[("s",)] = -inputs[j] * first_gain(stage, groups[j], bits)
        matrix.append([row[column] for column in columns])
        target.append(states[j] - known)
    matrix, target = np.array(matrix), np.array(target)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise MatchError("the code visits do not determine every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    value = dict(zip(columns, solution))
    residual = np.zeros(count)
    residual[rows] = target - matrix @ solution
    result = dict(stage)
    result.update({"c": {sign: value.get("c" + sign, stage["c"][sign]) for sign in "+-"},
                   "r": value.get("r", 0.0), "s": value.get(("s",)), "residual": residual, "rows": rows,
                   "rms": float(np.sqrt(np.mean(residual[rows] ** 2))), "first_rms": stage["rms"]})
    if bits:
        result["a0"] = value[("a0",)]
        result["w"] = [value[("w", bit)] for bit in range(BITS)]
        result["a"] = {name: result["a0"] + float(np.dot(result["w"], bits_of(name))) for name in coded}
    else:
        result["a"] = {name: value[("a", name)] for name in names}
    return result


def first_gain(stage, group, bits):
    """a(group) of the first fit."""
    if bits:
        return stage["a0"] + float(np.dot(stage["w"], bits_of(group)))
    return stage["a"][group]


def path_gains(visits, values, bits=False, settled=False):
    """G = a/b of each path by odd-path code, and each path's fit.

    The even path's visits are grouped with the odd path's code of the same segment; with bits
    (all codes, or the search's) the even path has one G and the odd path the bank's bit model,
    and the raw G of each code is its model value plus the residual of its last fitted visit.
    settled fits only the visits that follow a visit at the same code (two or more visits a code).
    A deck with the known step gives the odd path's reading of it, in %, as known_pct.
    """
    fits, raw = {}, {}
    for path in ("even", "odd"):
        own = [visit for visit in visits if visit.path == path]
        states, others, inputs, planned = [], [], [], []
        for visit in own:
            state = values.get(("state", visit.phase))
            other = values.get(("state", visit.phase - 1), 0.0 if visit.phase == 0 else None)
            sampled = values.get(("input", visit.phase - 1))
            if state is None or other is None or (visit.u != 0 and sampled is None):
                raise MatchError(f"missing measure for phase {visit.phase}")
            states.append(state)
            others.append(other)
            inputs.append(sampled if visit.u != 0 else 0.0)
            planned.append(sampled / visit.scale if visit.u != 0 else 0.0)
        levels = [visit.v * DAC_LEVEL for visit in own]
        scaled = [visit.scale != 1.0 for visit in own]
        signs = [visit.sign for visit in own]
        groups = [visit.code for visit in own]
        if bits and path == "even":
            groups = ["all" if u != 0 else group for group, u in zip(groups, inputs)]
        stage = fit_path(states, others, inputs, levels, signs, groups, bits=bits and path == "odd")
        codes = [visit.code for visit in own] if settled else None
        fits[path] = refine_path(stage, states, others, planned, levels, signs, groups, bits=bits and path == "odd",
                                 codes=codes, scaled=scaled)
        if any(scaled):
            if fits[path]["s"] is None:
                raise MatchError(f"the {path} path's fitted visits hold no reading of the known step")
            fits[path]["known_pct"] = 100.0 * fits[path]["s"]
    codes = sorted(fits["odd"]["a"])
    if bits:
        gain_even = fits["even"]["a"]["all"] / fits["even"]["b"]
        even = {code: gain_even for code in codes}
        odd_fit = fits["odd"]
        odd_fit["raw"] = {code: odd_fit["a"][code] / odd_fit["b"] for code in codes}
        for j, visit in enumerate(visit for visit in visits if visit.path == "odd"):
            if j in odd_fit["rows"]:
                u = values[("input", visit.phase - 1)] / visit.scale
                odd_fit["raw"][visit.code] = (odd_fit["a"][visit.code] - odd_fit["residual"][j] / u) / odd_fit["b"]
    else:
        even = {code: a / fits["even"]["b"] for code, a in fits["even"]["a"].items()}
    odd = {code: fits["odd"]["a"][code] / fits["odd"]["b"] for code in codes}
    return even, odd, fits


def mismatches(even, odd):
    """G_odd/G_even - 1 in percent by code."""
    if set(even) != set(odd):
        raise MatchError("the paths were measured at different codes")
    return {code: mismatch_pct(odd[code], even[code]) for code in odd}


def mismatch_pct(gain_odd, gain_even):
    """G_odd/G_even - 1 in percent, signed."""
    if not (np.isfinite(gain_odd) and np.isfinite(gain_even)) or gain_even <= 0 or gain_odd <= 0:
        raise MatchError(f"gains {gain_odd}, {gain_even} are not positive numbers")
    return 100.0 * (gain_odd / gain_even - 1.0)


def bank_mismatches(even, odd_fit):
    """G_odd/G_even - 1 in percent at every code, from the odd path's bit model of the bank."""
    gains = set(even.values())
    if len(gains) != 1:
        raise MatchError("the bit model needs one even-path gain")
    gain_even = gains.pop()
    if "a0" not in odd_fit:
        raise MatchError("the odd path was not fitted with the bank's bit model")
    return {code: mismatch_pct((odd_fit["a0"] + float(np.dot(odd_fit["w"], bits_of(code)))) / odd_fit["b"],
                               gain_even) for code in range(CODES)}


def best_code(mismatches):
    """The code of least |mismatch|; of equal ones, the code nearest 16, then the lower code.

    The model's production trim (rione.trim.choose) breaks its ties by the same rule.
    """
    if not mismatches:
        raise MatchError("no code measured")
    least = min(abs(value) for value in mismatches.values())
    tied = [code for code in mismatches if abs(mismatches[code]) <= least]
    return min(tied, key=lambda code: (abs(code - DEFAULT_CODE), code))


def joint_bank(parts):
    """The bank's bit model over the codes of several decks, from each deck's raw mismatch by code.

    parts is a list of {code: G_odd/G_even - 1 in %}, one a deck, which share codes pairwise. Each deck
    reads the same circuit with its own fit of the even path and the DAC, so a deck may sit off the
    others by a constant; the least-squares fit is
    raw_p(code) = m0 + sum_i w[i] bit_i(code) + e[p],   with sum_p e[p] = 0,
    over every code of every deck. Returns the model at every code, the raw value of each code (the
    mean over its decks with e[p] taken out), the weights w in %, the offsets e and the largest
    |raw - model| of any reading.
    """
    if len(parts) < 2:
        raise MatchError("a joint bank model needs two or more decks")
    for index in range(1, len(parts)):
        if not set(parts[index - 1]) & set(parts[index]):
            raise MatchError(f"decks {index - 1} and {index} share no code, so their offsets are not determined")
    columns = 1 + BITS + len(parts) - 1
    matrix, target, where = [], [], []
    for index, part in enumerate(parts):
        for code in sorted(part):
            if not np.isfinite(part[code]):
                raise MatchError(f"deck {index} gives no number at code {code}")
            row = [1.0] + [float(bit) for bit in bits_of(code)] + [0.0] * (len(parts) - 1)
            # e[p] for p < last; the last deck's offset is minus their sum
            if index < len(parts) - 1:
                row[1 + BITS + index] = 1.0
            else:
                for other in range(len(parts) - 1):
                    row[1 + BITS + other] = -1.0
            matrix.append(row)
            target.append(part[code])
            where.append((index, code))
    matrix, target = np.array(matrix), np.array(target)
    if len(target) < columns + 1 or np.linalg.matrix_rank(matrix) < columns:
        raise MatchError("the decks' codes do not determine every weight of the bank")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    offsets = list(solution[1 + BITS:]) + [-float(np.sum(solution[1 + BITS:]))]
    weights = [float(w) for w in solution[1:1 + BITS]]
    model = {code: float(solution[0] + np.dot(weights, bits_of(code))) for code in range(CODES)}
    readings = {}
    for (index, code), value in zip(where, target):
        readings.setdefault(code, []).append(value - offsets[index])
    raw = {code: float(np.mean(values)) for code, values in readings.items()}
    residual = max(abs(value - model[code]) for code, values in readings.items() for value in values)
    return {"model": model, "raw": raw, "weights": weights, "offsets": offsets, "residual_max": residual}


def span_and_steps(mismatches):
    """Mismatch at codes 0 and 31 and the largest and smallest step between adjacent codes."""
    missing = [code for code in range(CODES) if code not in mismatches]
    if missing:
        raise MatchError(f"codes {missing} were not measured")
    steps = [mismatches[code + 1] - mismatches[code] for code in range(CODES - 1)]
    return mismatches[0], mismatches[CODES - 1], max(steps), min(steps)


def simulate(name, text, folder, deck=None):
    """Run one deck in its own folder; the log's text, or an error for any ngspice failure.

    text is the deck itself, or with deck the schedule that deck includes.
    """
    run = folder / name
    prepare_folder(run)
    if deck is None:
        deck = run / f"{name}.sp"
        deck.write_text(text)
    else:
        (run / "schedule.sp").write_text(text)
    log = run / f"{name}.log"
    print(f"match: running {name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    spent = CPU.setdefault(threading.get_ident(), [])
    spent.append(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise MatchError(f"ngspice failed on {deck} in {run} (exit {process.returncode}); see {log}")
    for pattern in ("Error", "Timestep too small", "failed", "stepping"):
        if re.search(rf"\b{pattern}", text):
            raise MatchError(f"{log} reports '{pattern}'")
    return text


FRAME = re.compile(r"^\s*(frame\w+_\d+)\s*=\s*(\S+)")


def frame_of(conditions, trim_conditions):
    """The clk edge that starts E+ after reset, from a short run of the phase generator."""
    frames = conditions.setdefault("frames", {})
    if trim_conditions in frames:
        return frames[trim_conditions]
    text = simulate("frame_trim" if trim_conditions else "frame",
                    frame_text(conditions["header"], conditions["netlist"], trim_conditions), conditions["folder"])
    values = {}
    for line in text.splitlines():
        found = FRAME.match(line)
        if found:
            values[found.group(1)] = float(found.group(2))
    frames[trim_conditions] = first_edge(values, 1.8 if trim_conditions else conditions["vdd"])
    return frames[trim_conditions]


def run_deck(name, visits, conditions, trim_conditions, bits=False, settled=False):
    """Write the schedule of one condition, run benches/match.sp on it and fit both paths."""
    first = frame_of(conditions, trim_conditions)
    run = conditions["folder"] / name
    prepare_folder(run)
    (run / "conditions.sp").write_text(conditions_text(conditions["header"], conditions["netlist"],
                                                       conditions["root"], trim_conditions))
    vdd = 1.8 if trim_conditions else conditions["vdd"]
    text = simulate(name, schedule_text(visits, first, vdd, hold_input=settled), conditions["folder"],
                    deck=Path(conditions["root"]) / "benches" / "match.sp")
    values = read_measures(text)
    check_phases(visits, values, vdd)
    plates = plate_errors(visits, values)
    for path in ("even", "odd"):
        figure(f"plate_{path}_uv_{name}", plates[path] * 1e6)
        PLATES[path] = max(PLATES.get(path, 0.0), plates[path])
    even, odd, fits = path_gains(visits, values, bits, settled)
    fits["dynamics"] = deck_dynamics(visits, values)
    fits["gain_even"] = float(np.mean(list(even.values())))
    for path in ("even", "odd"):
        if fits[path]["first_rms"] * 1e6 > FIT_LIMIT_UV:
            raise MatchError(f"{name}: {path} path fit leaves {fits[path]['first_rms'] * 1e6:.1f} uV rms")
        if fits[path]["rms"] * 1e6 > REFINED_LIMIT_UV:
            raise MatchError(f"{name}: {path} path code visits leave {fits[path]['rms'] * 1e6:.1f} uV rms")
    return even, odd, fits


def prepare_folder(folder):
    """A run folder whose ngspice takes one thread and prints ten digits."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")


def required(name):
    """An environment variable that signoff sets for every run."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MatchError(f"{name} is not set: run through signoff")
    return value


def environment():
    """Paths and conditions from signoff's environment."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise MatchError(f"{missing.args[0]} is not set: run through signoff") from None
    prepare_folder(folder)
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    return {"header": header, "netlist": netlist, "folder": folder, "root": str(Path.cwd()),
            "vdd": float(required("SIGNOFF_VDD")), "temp": float(required("SIGNOFF_TEMP")),
            "seeded": bool(seed), "frames": {}}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def at_trim_conditions(conditions):
    """The corner's own supply and temperature are the trim conditions (27 C, 1.8 V)."""
    return abs(conditions["vdd"] - 1.8) < 1e-9 and abs(conditions["temp"] - 27.0) < 1e-9


def drift_max(searched, corner):
    """Largest |mismatch at the corner - mismatch at 27 C and 1.8 V| over the codes measured in both."""
    common = sorted(set(searched) & set(corner))
    if not common:
        raise MatchError("no code was measured both at the trim conditions and at the corner")
    return max(abs(corner[code] - searched[code]) for code in common)


def sweep(name, conditions, trim_conditions):
    """All 32 codes, two visits a code, the second fitted (settled), in the decks of SWEEP_PARTS side by
    side, one ngspice thread each in its own folder; the bank's bit model over both decks. Each deck
    reads the known step at half its codes, and the sweep's reading is their mean, as its weights are
    read from both decks.
    Returns the joint model (joint_bank, with known_pct) and, for each deck, a suffix naming its codes
    and its fits."""
    frame_of(conditions, trim_conditions)  # once, before the decks that read it
    names = [f"{name}_{part[0]}_{part[-1]}" for part in SWEEP_PARTS]
    with ThreadPoolExecutor(len(SWEEP_PARTS)) as pool:
        jobs = [pool.submit(run_deck, deck, plan(part, per_code=2, known=True), conditions, trim_conditions,
                            bits=True, settled=True) for deck, part in zip(names, SWEEP_PARTS)]
    decks = [job.result() for job in jobs]
    bank = joint_bank([mismatches(even, fits["odd"]["raw"]) for even, _, fits in decks])
    bank["known_pct"] = float(np.mean([fits["odd"]["known_pct"] for _, _, fits in decks]))
    return bank, [(f"_codes{part[0]}_{part[-1]}", fits) for part, (_, _, fits) in zip(SWEEP_PARTS, decks)]


def block_figures(conditions, trim_conditions):
    """The model's short decks on this die (comparators, OTA2, the .noise estimate) and their CPU."""
    from rione import blocks

    runs = CPU.setdefault(threading.get_ident(), [])
    before = len(runs)
    figures = {}
    for measure in (blocks.comparator_offsets, blocks.ota2_transfer, blocks.noise_estimate):
        figures.update(measure(conditions, trim_conditions))
    try:
        fill.check_blocks(figures)
    except fill.FillError as error:
        raise MatchError(str(error)) from None
    return figures, sum(runs[before:])


def model_parameters(fits, mismatch, blocks):
    """The model's parameters of one condition from a deck's fits; a refused fit gives none."""
    dynamics = fits["dynamics"]
    try:
        return fill.parameters(fits["even"], fits["odd"], fits["gain_even"], mismatch, blocks,
                               (dynamics["tau1"], dynamics["slew1"]), dynamics["skew"])
    except fill.FillError as error:
        raise MatchError(f"model: {error}") from None


def held_codes(*codes):
    """The codes a corner deck holds, each once; two at least, since its fit compares codes."""
    held = list(dict.fromkeys(codes))
    if len(held) < 2:
        held.append(DEFAULT_CODE - 1 if held[0] == DEFAULT_CODE else DEFAULT_CODE)
    return held


def main():
    conditions = environment()
    same = at_trim_conditions(conditions)
    pool = ThreadPoolExecutor(3)

    # search at 27 C and 1.8 V on this die: the bank's bit model from both ends and the codes about
    # the centre, one visit a code, which chooses the code; at tt on the nominal circuit, where the
    # search is also the corner and gives the span and the steps, the sweep over every code
    # (elsewhere the corner's own sweep gives them, R19); the model's short decks at 27 C beside it
    def search():
        even, odd, fits = run_deck("search", plan(SEEDED_SEARCH, per_code=1), conditions, True, bits=True)
        return bank_mismatches(even, fits["odd"]), fits

    blocks_trim = pool.submit(block_figures, conditions, True)
    blocks_corner = None if same else pool.submit(block_figures, conditions, False)
    bank = None
    if not conditions["seeded"] and same:
        bank, decks = sweep("search", conditions, True)
        searched, search_fits = bank["model"], decks[0][1]
    elif not conditions["seeded"]:
        # on the nominal circuit away from tt, the corner's sweep needs no code from the search: the
        # search and the sweep's decks run side by side
        searching = pool.submit(search)
        bank, decks = sweep("corner_all", conditions, False)
        searched, search_fits = searching.result()
    else:
        searched, search_fits = search()
        decks = [("", search_fits)]
    chosen = best_code(searched)

    # the model at 27 C and 1.8 V on this die, and its production trim on all 32 codes
    blocks_at_trim, blocks_cpu = blocks_trim.result()
    start = time.process_time()
    trim_parameters = model_parameters(search_fits, searched, blocks_at_trim)
    try:
        model_code, image_table = fill.production_trim(trim_parameters)
    except fill.FillError as error:
        raise MatchError(str(error)) from None
    model_cpu = time.process_time() - start

    # the match code, the model's code and the default code at the corner's own supply and
    # temperature; on the nominal circuit all 32 codes there, which give the span and the steps
    if bank is not None:
        corner, corner_fits = bank["model"], decks[0][1]
    elif same:
        corner, corner_fits = searched, search_fits
    else:
        held = held_codes(chosen, model_code, DEFAULT_CODE)
        even, odd, corner_fits = run_deck("corner_held", plan(held, per_code=4), conditions, False)
        decks = [("", corner_fits)]
        corner = mismatches(even, odd)
    figure("mis_after_pct", abs(corner[chosen]))
    figure("mis_before_pct", abs(corner[DEFAULT_CODE]))
    figure("drift_max_pct", drift_max(searched, corner))
    if bank is not None:
        low, high, step_max, step_min = span_and_steps(corner)
        raw_low, raw_high, raw_max, raw_min = span_and_steps(bank["raw"])
        figure("span_lo_pct", low)
        figure("span_hi_pct", high)
        figure("step_max_pct", step_max)
        figure("step_min_pct", step_min)
        figure("step_mean_pct", (high - low) / (CODES - 1))
        figure("centre_code", (CODES - 1) * -low / (high - low))
        for bit, weight in enumerate(bank["weights"]):
            figure(f"weight_b{bit}_pct", weight)
        figure("known_step_pct", bank["known_pct"])
        figure("sweep_deck_offset_pct", bank["offsets"][-1] - bank["offsets"][0])
        figure("bank_fit_residual_max_pct", bank["residual_max"])
        figure("span_lo_raw_pct", raw_low)
        figure("span_hi_raw_pct", raw_high)
        figure("step_max_raw_pct", raw_max)
        figure("step_min_raw_pct", raw_min)
    else:
        for code in SEEDED_SEARCH:
            figure(f"search_code{code}_pct", searched[code])
    figure("trim_code", chosen)
    figure("model_code", model_code)

    # the model at the corner, at each code measured there
    if blocks_corner is None:
        blocks_at_corner = blocks_at_trim
    else:
        blocks_at_corner, corner_cpu = blocks_corner.result()
        blocks_cpu += corner_cpu
    pool.shutdown()
    start = time.process_time()
    by_code = {code: model_parameters(corner_fits, corner[code], blocks_at_corner)
               for code in sorted({chosen, model_code, DEFAULT_CODE})}
    try:
        results = fill.corner_figures(by_code, DEFAULT_CODE, model_code)
    except fill.FillError as error:
        raise MatchError(str(error)) from None
    model_cpu += time.process_time() - start
    figure("image_before_dbc", results["image_before_dbc"])
    figure("image_after_dbc", results["image_after_dbc"])
    figure("sndr_db", results["sndr_db"])
    figure("sndr_level_dbfs", results["sndr_level_dbfs"])
    write_model(conditions, trim_parameters, by_code, image_table, chosen, model_code, results)

    # the model's parameters at the corner (model code) and each deck's fit
    used = by_code[model_code]
    figure("model_gain_even", used.ain[0] / used.adac[0])
    figure("model_k1", used.k1[0])
    for path in ("even", "odd"):
        fitted = corner_fits[path]
        figure(f"kept_{path}", 0.5 * (fitted["k"]["+"] + fitted["k"]["-"]) + fitted["m"])
    figure("model_tau1_ns", used.tau1 * 1e9)
    figure("model_slew1_v_per_ns", used.slew1 * 1e-9)
    figure("model_skew_ps", used.skew[1] * 1e12)
    figure("model_skew_trim_ps", trim_parameters.skew[1] * 1e12)
    figure("model_off_high_mv", used.off_high * 1e3)
    figure("model_off_low_mv", used.off_low * 1e3)
    figure("model_tau2_ns", used.tau2 * 1e9)
    figure("model_slew2_v_per_ns", used.slew2 * 1e-9)
    figure("model_noise1_uv", used.noise1 * 1e6)
    figure("model_noise2_uv", used.noise2 * 1e6)
    for suffix, fits in decks:
        for path in ("even", "odd"):
            figure(f"xcoef_{path}_plus{suffix}", fits[path]["k"]["+"])
            figure(f"xcoef_{path}_minus{suffix}", fits[path]["k"]["-"])
            figure(f"carry_{path}{suffix}", fits[path]["m"])
            figure(f"fit_rms_{path}_uv{suffix}", fits[path]["first_rms"] * 1e6)
            figure(f"code_rms_{path}_uv{suffix}", fits[path]["rms"] * 1e6)
        if "known_pct" in fits["odd"]:
            figure(f"known_step_pct{suffix}", fits["odd"]["known_pct"])
    for path in ("even", "odd"):
        figure(f"plate_{path}_uv", PLATES[path] * 1e6)
    figure("model_cpu_s", model_cpu + blocks_cpu)
    figure("ngspice_cpu_s", sum(sum(runs) for runs in CPU.values()))


def write_model(conditions, trim_parameters, by_code, image_table, chosen, model_code, results):
    """model.json in the run folder: the model of this die, for the datasheet and make sweep."""
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", "").strip(),
              "vdd": conditions["vdd"], "temp": conditions["temp"],
              "parameters_trim": trim_parameters.to_dict(),
              "parameters_corner": {str(code): params.to_dict() for code, params in by_code.items()},
              "image_by_code_dbc": {str(code): float(value) for code, value in image_table.items()},
              "model_code": model_code, "trim_code": chosen,
              "estimated": list(fill.ESTIMATED)}
    record.update(results)
    (conditions["folder"] / "model.json").write_text(json.dumps(record, indent=1) + "\n")


def entry():
    """The bench's exit status: 1, with the reason, for a deck or a fit that gives no figure."""
    try:
        main()
    except MatchError as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # run the package's copy of this module, which rione.blocks imports, so that both share one
    # record of the decks' CPU and one MatchError
    from rione.match import entry as package_entry

    sys.exit(package_entry())
