# First resonator path match

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIOD = 31.25e-9
CLOCK_DELAY = 2e-9
EDGE = 100e-12
RESET_EDGES = 8
FRAME_SEARCH = 6
VCM = 0.9
VREFP = 1.4
VREFN = 0.4
DAC_LEVEL = VREFP - VREFN
CODES = 32
DEFAULT_CODE = 16

# schedule of a visit, from the rising clk edge that starts its phase
INPUT_CHANGE = 5e-9
DAC_SET = 1.5e-9
DAC_CLEAR = 5e-9
READ_BEFORE_EDGE = 0.2e-9

WARM_VISITS = 2
DRIFT_ORDER = 3
DRIFT_VISITS = 30
# DAC levels (even, odd) of a segment in which the two paths' states (within 0.2 V) differ, so that
# the fit can tell a path's own previous state from the previous phase's output
MEMORY_SEGMENT = [(1, 0), (0, 0), (0, -1), (1, 0), (-1, 0), (-1, 0), (0, 1), (1, -1), (0, 0), (-1, 1)]
INPUT_LEVEL = 1.0  # V differential, the DAC level
BITS = 5
FIT_LIMIT_UV = 200.0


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


def phase_of(index):
    """Path and sign of the phase index after reset: E+, O+, E-, O- repeating."""
    path = "even" if index % 2 == 0 else "odd"
    sign = "+" if index % 4 in (0, 1) else "-"
    return path, sign


def parity(code):
    """0 for a code with an even number of ones, 1 for an odd number."""
    return bin(int(code)).count("1") % 2


def plan(codes, per_code=2):
    """Visits of both paths: warm-up, the memory segment, then the input visits of each odd-path code.

    Every input visit samples u = +-INPUT_LEVEL and fires the DAC of the same sign, so that
    x(j) = -k x(j-1) - a u + b v stays within a few mV of zero: each code is read from the small
    remainder b v - a u = b v (1 - G), at the same state as every other code. Two visits a code
    leave the offset out of each code's G; their order alternates from code to code, so that the
    remainders do not walk the state away. One visit a code takes the sign of the code's parity, which
    is orthogonal to the offset and the five bits of the bank's least-squares model.
    The memory segment gives each path its own DAC levels (and no input), which sets the state terms of
    the fit; the code visits are the same for both paths.
    """
    if len(codes) == 0:
        raise MatchError("no trim code to measure")
    if per_code not in (1, 2):
        raise MatchError(f"{per_code} visits a code: only 1 or 2")
    for code in codes:
        if not 0 <= int(code) < CODES or int(code) != code:
            raise MatchError(f"trim code {code} is not one of 0..{CODES - 1}")
    items = [(codes[0], 0.0, 0, 0)] * WARM_VISITS
    items += [(codes[0], 0.0, even, odd) for even, odd in MEMORY_SEGMENT]
    for index, code in enumerate(codes):
        signs = ((1, -1) if index % 2 == 0 else (-1, 1)) if per_code == 2 else (1 - 2 * parity(code),)
        items += [(code, sign * INPUT_LEVEL, sign, sign) for sign in signs]
    visits = []
    for index in range(2 * len(items)):
        path, sign = phase_of(index)
        code, u, even, odd = items[index // 2]
        visits.append(Visit(index, path, sign, int(code), u, even if path == "even" else odd))
    return visits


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


def clock_lines(settings):
    """Clock, reset and the phase generator, as in every deck of this bench."""
    reset_fall = CLOCK_DELAY + (RESET_EDGES - 0.5) * PERIOD
    return ["", "* clock and reset",
            f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            "rclock clock_source clk 50",
            f"vreset reset_source 0 pwl(0 {{vdd}} {reset_fall:.6e} {{vdd}} {reset_fall + EDGE:.6e} 0)",
            "rreset reset_source rst 50",
            "xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa epa ema opa oma stb r vdd 0 clkgen",
            "cstrobe stb 0 30f"]


def frame_text(header, netlist, trim_conditions):
    """A short deck of the phase generator alone that shows which clk edge starts E+ after reset."""
    lines = ["* Phase generator frame", f".include {header}", f".include {netlist}"]
    if trim_conditions:
        lines += [".temp 27", ".param vdd=1.8"]
    lines += ["vsupply vdd 0 {vdd}"] + clock_lines(None)
    for name in ("e", "o", "ea", "oa", "ep", "em", "op", "om", "epa", "ema", "opa", "oma"):
        lines.append(f"cload_{name} {name} 0 60f")
    for index in range(FRAME_SEARCH):
        middle = phase_start(index) + PERIOD / 2
        for name in ("e", "ep"):
            lines.append(f".meas tran frame{name}_{index} find v({name}) at={middle:.6e}")
    lines += [".save v(e) v(ep)", f".tran 100p {phase_start(FRAME_SEARCH):.6e} 0 1n", ".end", ""]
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


def deck_text(visits, header, netlist, root, trim_conditions, first=RESET_EDGES):
    """A charge-transfer deck of the first resonator, both paths in one transient."""
    def start_of(index):
        return phase_start(index, first)

    last = max(visit.phase for visit in visits)
    stop = start_of(last + 1) + 2e-9

    # input: the level for the path sampling in phase k is applied early in phase k
    sampled = {visit.phase - 1: visit.u for visit in visits}
    input_changes = [(start_of(k) + INPUT_CHANGE, sampled.get(k, 0.0)) for k in range(-1, last + 1)]
    positive = step_points([(t, VCM + u / 2) for t, u in input_changes], VCM)
    negative = step_points([(t, VCM - u / 2) for t, u in input_changes], VCM)

    # DAC gates of each path, set inside its own transfer phase
    gates = {}
    for path in ("even", "odd"):
        up, down, rest = [], [], []
        for visit in visits:
            if visit.path != path:
                continue
            start, end = start_of(visit.phase), start_of(visit.phase + 1)
            if visit.v != 0:
                rest += [(start + DAC_SET - 0.2e-9, 0.0), (end + DAC_CLEAR + 0.2e-9, 1.0)]
                target = up if visit.v > 0 else down
                target += [(start + DAC_SET, 1.0), (end + DAC_CLEAR, 0.0)]
        gates[path] = (step_points(up, 0.0), step_points(down, 0.0), step_points(rest, 1.0))

    # odd bank code, changed inside the odd path's transfer phase before the visit that samples it
    code_changes = []
    for visit in visits:
        if visit.path == "odd":
            code_changes.append((start_of(visit.phase - 2) + INPUT_CHANGE, visit.code))
    code_changes.sort()
    first_code = visits[1].code if len(visits) > 1 else visits[0].code

    lines = ["* First resonator path match", f".include {header}", f".include {netlist}",
             f".include {root}/cells/res1.spice"]
    if trim_conditions:
        lines += ["", "* trim conditions on the same die", ".temp 27", ".param vdd=1.8"]
    lines += ["", "* supplies and references through their source impedance",
              "vsupply vdd 0 {vdd}",
              f"vcommon vcm_source 0 {VCM}", "rcommon vcm_source vcm 10",
              f"vreference_p vrefp_source 0 {VREFP}", "rreference_p vrefp_source vrefp 10",
              f"vreference_n vrefn_source 0 {VREFN}", "rreference_n vrefn_source vrefn 10",
              "ibias ibias 0 10u"]
    lines += clock_lines(None)
    lines += ["", "* input through half the differential source each",
              f"vinput_p inp_source 0 pwl({pwl(positive)})", "rinput_p inp_source inp 100",
              f"vinput_n inn_source 0 pwl({pwl(negative)})", "rinput_n inn_source inn 100",
              "", "* second resonator output held at vcm",
              "rstate_p vcm x2p 1k", "rstate_n vcm x2n 1k",
              "", "* DAC gates"]
    for path, (up, down, rest) in gates.items():
        suffix = "e" if path == "even" else "o"
        for name, points, inverted in ((f"u{suffix}", up, f"u{suffix}b"), (f"d{suffix}", down, f"d{suffix}b"),
                                       (f"z{suffix}", rest, None)):
            scaled = " ".join(f"{t:.6e} {{{value:g}*vdd}}" for t, value in points)
            lines += [f"vgate_{name} {name}_source 0 pwl({scaled})", f"rgate_{name} {name}_source {name} 100"]
            if inverted:
                scaled = " ".join(f"{t:.6e} {{{1 - value:g}*vdd}}" for t, value in points)
                lines += [f"vgate_{inverted} {inverted}_source 0 pwl({scaled})",
                          f"rgate_{inverted} {inverted}_source {inverted} 100"]
    lines += ["", "* odd bank code pins"]
    for bit in range(5):
        points = step_points([(t, (code >> bit) & 1) for t, code in code_changes], (first_code >> bit) & 1)
        scaled = " ".join(f"{t:.6e} {{{value:g}*vdd}}" for t, value in points)
        lines += [f"vtrim{bit} trim{bit}_source 0 pwl({scaled})", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += ["", "* first resonator, loaded by the second resonator's sampling capacitors",
              "xresonator inp inn x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb",
              "+ ea oa epa ema opa oma r ue ueb de deb ze uo uob do dob zo trim0 trim1 trim2 trim3 trim4 vdd 0 res1",
              "xload_p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "xload_n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "", "* state at the end of each transfer, input at each sampling instant, phase map"]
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
    lines += ["", "* a step is 1e-3 of G: Newton tolerances tight; truncation error held near the default",
              "* (trtol x reltol = 5e-4), and steps may grow to 1 ns between edges",
              ".options reltol=1e-5 vntol=1e-7 trtol=50",
              ".save v(x1p) v(x1n) v(inp) v(inn) v(e) v(o) v(ep) v(em) v(op) v(om)",
              f".tran 100p {stop:.6e} 0 1n", ".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^\s*(statep|staten|inputp|inputn|main|signed)_(\d+)\s*=\s*(\S+)")


def read_measures(log_text):
    """The deck's measures by kind and phase index; differential state and input from their sides."""
    values = {}
    for line in log_text.splitlines():
        found = MEASURE.match(line)
        if found:
            try:
                number = float(found.group(3))
            except ValueError:
                raise MatchError(f"measure line is not a number: {line.strip()}") from None
            values[(found.group(1), int(found.group(2)))] = number
    for kind in ("state", "input"):
        for key in [key for key in values if key[0] == kind + "p"]:
            other = (kind + "n", key[1])
            if other not in values:
                raise MatchError(f"{kind} of phase {key[1]} has no n side")
            values[(kind, key[1])] = values[key] - values[other]
    return values


def check_phases(visits, values, vdd):
    """Each visit's phase and sign signals were high at its middle."""
    for visit in visits:
        for kind in ("main", "signed"):
            level = values.get((kind, visit.phase))
            if level is None:
                raise MatchError(f"no {kind} phase level for phase {visit.phase}")
            if level < 0.8 * vdd:
                raise MatchError(f"phase {visit.phase} ({visit.path} {visit.sign}) is not driven by clkgen "
                                 f"as expected: {kind} level {level:.3f} V")


def bits_of(code):
    """The bank's five enable bits of a code, b0 first."""
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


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
            if bits:
                row[("a0",)] = -inputs[j]
                for bit, on in enumerate(bits_of(groups[j])):
                    row[("w", bit)] = -inputs[j] * on
            else:
                row[("a", groups[j])] = -inputs[j]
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


def path_gains(visits, values, bits=False):
    """G = a/b of each path by odd-path code, and each path's fit.

    The even path's visits are grouped with the odd path's code of the same segment; with bits
    (one visit a code, all codes) the even path has one G and the odd path the bank's bit model,
    and the raw G of each code is its model value plus its own visit's residual.
    """
    fits, raw = {}, {}
    for path in ("even", "odd"):
        own = [visit for visit in visits if visit.path == path]
        states, others, inputs = [], [], []
        for visit in own:
            state = values.get(("state", visit.phase))
            other = values.get(("state", visit.phase - 1), 0.0 if visit.phase == 0 else None)
            sampled = values.get(("input", visit.phase - 1))
            if state is None or other is None or (visit.u != 0 and sampled is None):
                raise MatchError(f"missing measure for phase {visit.phase}")
            states.append(state)
            others.append(other)
            inputs.append(sampled if visit.u != 0 else 0.0)
        levels = [visit.v * DAC_LEVEL for visit in own]
        signs = [visit.sign for visit in own]
        groups = [visit.code for visit in own]
        if bits and path == "even":
            groups = ["all" if u != 0 else group for group, u in zip(groups, inputs)]
        fit = fit_path(states, others, inputs, levels, signs, groups, bits=bits and path == "odd")
        fits[path] = fit
    codes = sorted(fits["odd"]["a"])
    if bits:
        gain_even = fits["even"]["a"]["all"] / fits["even"]["b"]
        even = {code: gain_even for code in codes}
        odd_fit = fits["odd"]
        odd_fit["raw"] = {}
        for j, visit in enumerate(visit for visit in visits if visit.path == "odd"):
            if j > 0 and visit.u != 0:
                u = values[("input", visit.phase - 1)]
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


def interpolated_code(low_pct, high_pct):
    """The code where a straight line through codes 0 and 31 crosses zero, clipped to 0..31."""
    if not high_pct > low_pct:
        raise MatchError(f"trim runs backwards or flat: {low_pct:.4f}% at code 0, {high_pct:.4f}% at 31")
    crossing = -low_pct * (CODES - 1) / (high_pct - low_pct)
    return int(min(CODES - 1, max(0, round(crossing))))


def best_code(mismatches):
    """The code of least |mismatch|; a tie goes to the lower code."""
    if not mismatches:
        raise MatchError("no code measured")
    return min(sorted(mismatches), key=lambda code: abs(mismatches[code]))


def span_and_steps(mismatches):
    """Mismatch at codes 0 and 31 and the largest and smallest step between adjacent codes."""
    missing = [code for code in range(CODES) if code not in mismatches]
    if missing:
        raise MatchError(f"codes {missing} were not measured")
    steps = [mismatches[code + 1] - mismatches[code] for code in range(CODES - 1)]
    return mismatches[0], mismatches[CODES - 1], max(steps), min(steps)


def simulate(name, text, folder, homotopy_ok=False):
    """Run one deck; the log's text, or an error for any ngspice failure.

    homotopy_ok accepts an operating point that gmin or source stepping reached after the dynamic gmin
    stepping gave up: only the frame deck asks for it, and the phases it finds are checked again in
    every deck that uses them.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"match: running {name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MatchError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    checked = text
    if homotopy_ok and re.search(r"gmin stepping completed|source stepping completed", text):
        checked = re.sub(r"Warning: Dynamic gmin stepping failed", "", text)
    for pattern in ("Error", "Timestep too small", "failed"):
        if re.search(rf"\b{pattern}", checked):
            raise MatchError(f"{log} reports '{pattern}'")
    return text


FRAME = re.compile(r"^\s*(frame\w+_\d+)\s*=\s*(\S+)")


def frame_of(conditions, trim_conditions):
    """The clk edge that starts E+ after reset, from a short run of the phase generator."""
    text = simulate("frame", frame_text(conditions["header"], conditions["netlist"], trim_conditions),
                    conditions["folder"], homotopy_ok=True)
    values = {}
    for line in text.splitlines():
        found = FRAME.match(line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return first_edge(values, 1.8 if trim_conditions else conditions["vdd"])


def run_deck(name, visits, conditions, trim_conditions, bits=False):
    """Write, run and read one deck; any ngspice failure is an error."""
    first = frame_of(conditions, trim_conditions)
    text = simulate(name, deck_text(visits, conditions["header"], conditions["netlist"], conditions["root"],
                                    trim_conditions, first), conditions["folder"])
    values = read_measures(text)
    vdd = 1.8 if trim_conditions else conditions["vdd"]
    check_phases(visits, values, vdd)
    even, odd, fits = path_gains(visits, values, bits)
    for path in ("even", "odd"):
        if fits[path]["rms"] * 1e6 > FIT_LIMIT_UV:
            raise MatchError(f"{name}: {path} path fit leaves {fits[path]['rms'] * 1e6:.1f} uV rms")
    return even, odd, fits


def prepare_folder(folder):
    """A run folder whose ngspice takes one thread and prints ten digits."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")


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
            "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")), "seeded": bool(seed)}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    conditions = environment()

    # search at 27 C and 1.8 V on this die
    if conditions["seeded"]:
        even, odd, _ = run_deck("search_ends", plan([0, CODES - 1]), conditions, True)
        searched = mismatches(even, odd)
        guess = interpolated_code(searched[0], searched[CODES - 1])
        near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < CODES]
        even, odd, _ = run_deck("search_near", plan(near), conditions, True)
        searched.update(mismatches(even, odd))
    else:
        even, odd, fits = run_deck("search_all", plan(list(range(CODES)), per_code=1), conditions, True, bits=True)
        searched = mismatches(even, odd)
        raw = mismatches(even, fits["odd"]["raw"])
        low, high, step_max, step_min = span_and_steps(searched)
        raw_low, raw_high, raw_max, raw_min = span_and_steps(raw)
        gain_even = even[0]
        weights = [100.0 * w / fits["odd"]["b"] / gain_even for w in fits["odd"]["w"]]
        residual = max(abs(raw[code] - searched[code]) for code in searched)
    chosen = best_code(searched)

    # held code and default code at the corner's own supply and temperature
    held = [chosen, DEFAULT_CODE] if chosen != DEFAULT_CODE else [chosen]
    even, odd, fits = run_deck("corner_held", plan(held), conditions, False)
    corner = mismatches(even, odd)
    figure("mis_after_pct", abs(corner[chosen]))
    figure("mis_before_pct", abs(corner[DEFAULT_CODE]))
    if not conditions["seeded"]:
        figure("span_lo_pct", low)
        figure("span_hi_pct", high)
        figure("step_max_pct", step_max)
        figure("step_min_pct", step_min)
        for bit, weight in enumerate(weights):
            figure(f"weight_b{bit}_pct", weight)
        figure("bank_fit_residual_max_pct", residual)
        figure("span_lo_raw_pct", raw_low)
        figure("span_hi_raw_pct", raw_high)
        figure("step_max_raw_pct", raw_max)
        figure("step_min_raw_pct", raw_min)
    else:
        for code in sorted(searched):
            figure(f"search_code{code}_pct", searched[code])
    figure("trim_code", chosen)
    for path in ("even", "odd"):
        figure(f"xcoef_{path}_plus", fits[path]["k"]["+"])
        figure(f"xcoef_{path}_minus", fits[path]["k"]["-"])
        figure(f"carry_{path}", fits[path]["m"])
        figure(f"fit_rms_{path}_uv", fits[path]["rms"] * 1e6)
    figure("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    try:
        main()
    except MatchError as error:
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
