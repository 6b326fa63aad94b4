# Datasheet

import contextlib
import csv
import io
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from rione import model, spectrum
from rione.modpost import TONE_HZ
from rione.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
TITLE = "Rione-trim datasheet"
TYPICAL = "tt"
NO_VALUE = "no value"
NOT_STATED = "-"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"schematic": "schematic", "configured": "extracted layout", "layout": "extracted layout",
                 "model": "model"}
MODEL_BENCHES = {"model": "model", "agree": "model against the transistors"}
LOGS = ("command.log", "post.log", "run.log")
WHERE = re.compile(r"^(\w[\w.+-]*)(?: sample (\d+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
BITS = 5
CODES = 32
WEIGHTS = [f"weight_b{bit}_pct" for bit in range(BITS)]
FIGURE_SIZE = (6, 3.2)
DPI = 100

# the model's rows and curves
MODEL_FIGURES = ("match.image_after_dbc", "match.image_before_dbc", "match.sndr_db")
MODEL_FILE = "model.json"
MODEL_TONE_HZ = 8.1875e6
MODEL_RECORD = 8192
MODEL_LEVEL_DBFS = -6.0
MODEL_PRINTED = {"image_after_dbc": "image_after", "image_before_dbc": "image_before", "sndr_db": "sndr",
                 "sndr_level_dbfs": "sndr_level", "model_code": "model_code", "trim_code": "trim_code"}
PRINTED_TOLERANCE = 0.01
# What each bench's deck holds, where the locked row's words say more than the deck simulates.
SETTLE_SCOPE = ("on the settle bench's one-path stand-in (benches/settle.sp: the extracted OTA with bench "
                "transmission gates and fixed capacitors, driven by ideal pulse phases); the resonator's own "
                "switches, clock generator and loads are not in this figure, and settle more slowly")
SWING_SCOPE = ("one record's figure, which follows the loop's path: the same deck at a 0.2 ns step read 0.419 V "
               "(res1) and 0.445 V (res2) at tt, extracted, in `signoff run signoff/rione.toml` of the "
               "clean-clone CI run of commit 489a2f7, an earlier state of the circuit (benches/mod.sp)")
FIGURE_SCOPE = {"settle.ts_ns": SETTLE_SCOPE, "mod.swing1_v": SWING_SCOPE, "mod.swing2_v": SWING_SCOPE}
NOISE_WORDS = "the model's noise is an estimate from .noise (ngspice has no periodic noise analysis)"
BENCH_ERROR = re.compile(r"^match: (?!running\b)(.+)$", re.M)
VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "all that failed is on the pending list, signoff/pending",
    "PARTIAL": "some checks were left out",
    "FAIL": "a check failed that is not on the pending list",
}

PINS = {
    "vdd": ("supply", "Supply, 1.71 to 1.89 V, 1.8 V typical."),
    "vss": ("ground", "Ground."),
    "inp": ("analog input", "Positive input. The signal is inp - inn about vcm, full scale 1.0 V differential "
            "peak (vrefp - vrefn), sampled by bootstrapped switches; the benches drive it through 100 ohm a side."),
    "inn": ("analog input", "Negative input; see inp."),
    "vrefp": ("reference", "Upper DAC reference, 1.4 V, from a buffer outside the macro."),
    "vrefn": ("reference", "Lower DAC reference, 0.4 V, from a buffer outside the macro."),
    "vcm": ("reference", "Common-mode level, 0.9 V, from a buffer outside the macro: the OTAs' output common "
            "mode and the DAC's zero level."),
    "ibias": ("bias", "Bias of both OTAs, the gates and drains of two PMOS diodes to vdd. Draw 20 uA out of "
              "this pin; each OTA takes half."),
    "clk": ("digital input", "Clock, 32 MHz, rail to rail. The quantizer decides at each rising edge, and "
            "every phase of the loop is derived from it."),
    "rst": ("digital input", "Reset, active high. Hold it high after power-up with clk running (the benches "
            "hold it for 1 us), then release it; during reset the phases keep running, the integrating "
            "capacitors are shorted and the output registers cleared."),
    "trim0": ("digital input", "Trim code bit 0, the least significant: one unit of the odd path's trim bank."),
    "trim1": ("digital input", "Trim code bit 1: two units."),
    "trim2": ("digital input", "Trim code bit 2: four units."),
    "trim3": ("digital input", "Trim code bit 3: eight units."),
    "trim4": ("digital input", "Trim code bit 4, the most significant: sixteen units."),
    "dp": ("digital output", "Output up. v = dp - dn is +1, 0 or -1, valid at each falling clk edge; it "
           "carries the decision of the last rising edge. The benches load each output with 20 fF."),
    "dn": ("digital output", "Output down; see dp."),
}

OPENING = """\
Rione-trim is a hard macro for the receiver of a wearable patch radio. It is a fourth-order bandpass
switched-capacitor sigma-delta modulator on SKY130 that digitizes an 8 MHz IF at 32 MS/s over an
800 kHz band (7.6 to 8.4 MHz) into a three-level bitstream. Every delay of a second-order loop is
replaced by -z^-2, so the noise-transfer zeros sit at fs/4, and each two-delay resonator shares one
OTA between the even and odd samples at 16 MHz each. A three-level quantizer (two StrongARM
comparators at +-0.1 V) closes the loop through an inherently linear three-level DAC. A 5-bit bridged
MIM bank on the first resonator's odd input capacitor trims the even/odd gain mismatch that would
otherwise leave an image of the tone mirrored about fs/4; you set its code on the pins trim0..trim4.
"""

DIAGRAM = """\
            trim0..4 (static)
                  |
 inp,inn -->[bootsw x4]-->+--------------------+        +--------------------+
  (200 ohm diff)          |  res1: OTA1, Ci1   |  x1    |  res2: OTA2, Ci2   |  x2
                          |  crossed, Cs_in +  |------->|  crossed, Cs2      |-----+
                          |  trim bank, Cs_dac |        |  ping-pong, Cdac2  |     |
                          |  Cg (g*x2) <-------|--------|--------------------|<----+
                          +--------------------+        +--------------------+     |
                                  ^   DAC gates (ue de ze / uo do zo)  ^           v
                                  +-----------------+------------------+   +--------------+
                                                    |                      | quant: 2 x   |
 clk (32 MHz) -->[clkgen: E+ O+ E- O-, advanced]----+--------------------->| StrongARM,   |--> dp, dn
 rst ----------->[ edges, strobe, reset     ]      phases to every switch  | path regs,   |   (v = dp - dn)
                                                                           | DAC decode   |
 vrefp, vrefn, vcm, ibias: from outside                                    +--------------+
"""

CONDITIONS = [
    ("Supply, vdd", "1.71 to 1.89 V, 1.8 V typical"),
    ("Temperature", "-20 to 85 C"),
    ("Clock, clk", "32 MHz (fs), rail to rail; the band is 7.6 to 8.4 MHz about fs/4 = 8 MHz"),
    ("References, vrefp and vrefn", "1.4 V and 0.4 V from outside, through 10 ohm (buffer and wiring)"),
    ("Common mode, vcm", "0.9 V from outside, through 10 ohm"),
    ("Bias, ibias", "20 uA drawn out of the pin"),
    ("Input, inp - inn", "full scale 1.0 V differential peak (0 dBFS), from 200 ohm differential"),
    ("Output, dp - dn", "three levels at 32 MS/s, valid at each falling clk edge"),
    ("Trim, trim0..trim4", "static, 0 or vdd; code = trim0 + 2 trim1 + 4 trim2 + 8 trim3 + 16 trim4"),
]

TRIM_NOTE = """\
The even and odd samples pass through two paths of the first resonator, whose gains differ by the
mismatch of their capacitors. A gain mismatch between the paths leaves an image of every input tone
mirrored about fs/4. The odd path's input capacitor carries a bank of 31 units that the pins
trim0..trim4 switch in; the even path holds 15.5 units, so the paths match at code 15.5 by unit
counts, and each code moves G_odd/G_even by about 0.1%. You choose the code once, in production, and
hold it.

1. Hold the supply at 1.8 V and the die at 27 C, reset the macro with clk running, and apply a tone
   at 8.1875 MHz, 187.5 kHz above fs/4, at about -6 dBFS. The tone must lie 125 to 400 kHz from fs/4
   and stand at least 20 dB above every other bin within 400 kHz of fs/4 in the capture, its own
   three bins either side left out; a capture whose tone sits on the image side, at fs/4 - (f - fs/4),
   is refused.
2. At each of the 32 codes, set trim0..trim4, let the loop settle, and capture v = dp - dn at the
   falling clk edges: at least 1024 samples, every one -1, 0 or +1, and the same length at every code.
3. Demodulate each capture at fs/4 with the sequences 1, 0, -1, 0 and 0, 1, 0, -1: the baseband is
   v(n) c(n) - j v(n) s(n), in which the tone lands at +187.5 kHz and its image at -187.5 kHz. With a
   Hann window, the image in dBc is 20 log10(image / tone).
4. Pick the code of lowest image. Codes within 0.1 dB of the lowest image are tied; of those, the
   code nearest the untrimmed default 16 wins, then the lower code. The order in which you captured
   the codes does not matter.
5. Hold the code: store it and drive trim0..trim4 from it, statically, from every power-up on. The
   code is not chosen again over supply or temperature.

rione/trim.py implements steps 3 and 4 (`python -m rione.trim captures.npy` or a text file, one
capture a row, code 0 first, and optionally the tone in Hz). It prints the image at every code and
`trim_code N`. It refuses to choose, and exits with `trim:` and the reason, if any capture is shorter
than 1024 samples, holds another level than -1, 0 and +1, has no tone 20 dB clear of the rest of the
band, or differs in length from the others, if a code lies outside 0..31, or if the tone is not 125
to 400 kHz from fs/4; it never returns a code from such captures. Check the tone, the clock and the
capture, and capture again.
"""


class DatasheetError(ValueError):
    """A run folder, a table or a report that the datasheet cannot be written from."""


@dataclass
class Value:
    corner: str
    sample: int
    value: float
    netlist: str


@dataclass
class Report:
    name: str
    version: str
    verdict: str
    items: dict
    stretch: dict


@dataclass
class Line:
    """One line of the figures table: a row, or for a row with samples its seeds or its nominal circuit."""

    row: dict
    label: str
    stated: list
    values: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    limit: str = ""
    runs: str = ""
    source: str = ""
    verdict: str = ""
    reason: str = ""
    pending: str = ""


def bench_of(row):
    return row.get("figure", "").split(".")[0]


def quantity_of(row):
    return row.get("figure", "").partition(".")[2]


def fmt(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(part) for part in row) + " |" for row in rows]
    return "\n".join(lines)


def read_report(run):
    """The verdict, the spec items by row and the reasons of the stretch rows from report.json."""
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    try:
        name, verdict, spec = report["name"], report["verdict"], report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (KeyError, TypeError):
        raise DatasheetError(f"{path} has no name, verdict or checks.spec.items") from None
    if not isinstance(name, str) or not re.fullmatch(r"[\w.+-]+", name) or not isinstance(verdict, str):
        raise DatasheetError(f"{path}: name or verdict is not a word")
    if not isinstance(items, list) or not isinstance(notes, list):
        raise DatasheetError(f"{path}: checks.spec.items and notes are not lists")
    found = {}
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
            raise DatasheetError(f"{path}: a spec item has no name or status: {item!r}")
        found[item["name"]] = item
    stretch = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), [^:]*: (.*)$", str(note), re.S)
        if match:
            stretch[match.group(1)] = match.group(2)
    return Report(name, str(report.get("version", "")), verdict, found, stretch)


def read_limits(name):
    """Corners and rows of the locked limits file of the configuration."""
    path = ROOT / "signoff" / f"{name}.limits.toml"
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None
    corners, rows = limits.get("corner", []), limits.get("spec", [])
    rows += project_rows(name)
    names = [corner.get("name") for corner in corners]
    if TYPICAL not in names:
        raise DatasheetError(f"{path} has no corner {TYPICAL}")
    for row in rows:
        if not row.get("name") or not bench_of(row) or not quantity_of(row):
            raise DatasheetError(f"{path}: a [[spec]] row has no name or no figure BENCH.NAME: {row!r}")
    return corners, rows


def project_rows(name):
    """The configuration's own rows beside the locked ones, each marked as the project's."""
    path = ROOT / "signoff" / f"{name}.toml"
    try:
        with open(path, "rb") as stream:
            configuration = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None
    return [dict(row, project=True) for row in configuration.get("spec", [])]


def stated_corners(row, corners):
    """The corners at which a row holds: its own list, else typical for a row with samples, else all."""
    if row.get("corners"):
        return list(row["corners"])
    return [TYPICAL] if row.get("samples") else [corner["name"] for corner in corners]


def read_values(run, rows, corners):
    """Every value of spec/values.csv by row; any line that cannot be read is an error."""
    path = run / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not text") from None
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    by_name = {row["name"]: row for row in rows}
    found = {}
    for fields in reader:
        line = f"{path}, line {reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{line}: {len(fields)} fields, {len(COLUMNS)} expected")
        name, where, number, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{line}: row {name!r} is not in signoff's limits")
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"{line}: cannot read where {where!r}")
        corner, sample = match.group(1), match.group(2)
        if corner not in stated_corners(row, corners):
            raise DatasheetError(f"{line}: row {name} is not stated at corner {corner!r}")
        if sample and not row.get("samples"):
            raise DatasheetError(f"{line}: row {name} has no samples, yet {where!r} is one")
        try:
            value = float(number)
        except ValueError:
            raise DatasheetError(f"{line}: value {number!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{line}: value {number!r} is not finite")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{line}: unit {unit!r}, the limits say {row.get('unit', '')!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{line}: netlist {netlist!r} is not one of {', '.join(NETLIST_WORDS)}")
        found.setdefault(name, []).append(Value(corner, int(sample) if sample else None, value, netlist))
    return found


def log_figures(path, names):
    """The last printed value of each of names ('name = number') in a log; a non-number is an error."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def margin(row, value):
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars) if bars else -value


def worst(row, values):
    """The value of least margin to the row's limits; with no limit, the greatest."""
    return min(values, key=lambda value: (margin(row, value), value))


def limit_text(row):
    if "min" in row and "max" in row:
        words = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        words = f"at least {row['min']:g}"
    elif "max" in row:
        words = f"at most {row['max']:g}"
    else:
        words = "no limit (printed)"
    if row.get("samples") and ("min" in row or "max" in row):
        words += f", each of {row['samples']} seeds"
    return words


def cells_of(run, bench):
    """Cells of a bench's runs, as its netlist names them: (extracted, schematic)."""
    for netlist in sorted((run / "spec" / bench).glob("*/cells.spice")):
        names = SUBCKT.findall(netlist.read_text(errors="replace"))
        extracted = sorted(name for name in names if (run / "netlists" / f"{name}.spice").is_file())
        schematic = sorted(name for name in names if (run / "netlists" / f"{name}.schematic.spice").is_file())
        if extracted or schematic:
            return extracted, schematic
    return [], []


def source_of(run, bench, words=()):
    """Whether a bench's figures come from the model, the schematic or the extracted layout."""
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    extracted, schematic = cells_of(run, bench)
    if extracted and schematic:
        return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"
    if extracted:
        return f"extracted layout ({', '.join(extracted)})"
    if schematic:
        return "schematic"
    said = sorted({NETLIST_WORDS[word] for word in words})
    return " and ".join(said) if said else "not run"


def pending_reasons(name):
    """Reasons of the project's pending list (signoff/pending) for the rows of configuration name.

    The list is written from a run after it ends, so the copy in that run's report.json holds the
    reasons of the run before; the project's file holds this run's.
    """
    path = ROOT / "signoff" / "pending"
    reasons = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            parts = line.split(None, 1)
            if len(parts) == 2 and parts[0].startswith(f"{name}:spec:"):
                reasons[parts[0][len(f"{name}:spec:"):]] = parts[1].strip()
    return reasons


def judged(row, report, has_values):
    """Verdict, the run's reason for a missing value and the pending reason of a row."""
    item = report.items.get(row["name"], {})
    reason = item.get("text", "") if not has_values or item.get("status") == "error" else ""
    pending = item.get("pending", "")
    if pending:
        pending = pending_reasons(report.name).get(row["name"], pending)
    if row.get("stretch"):
        return ("printed (stretch)" if has_values else NO_VALUE), report.stretch.get(row["name"], reason), pending
    if not has_values:
        verdict = NO_VALUE
    elif not item:
        verdict = "not judged in report.json"
    else:
        words = {"pass": "met", "fail": "missed", "error": "not judged: a run failed"}
        verdict = words.get(item["status"], item["status"])
    return verdict + ", pending" * bool(pending), reason, pending


def nominal_of(run, row, corner):
    """A row's figure as the nominal circuit's run at a corner printed it, or None and the reason."""
    folder = run / "spec" / bench_of(row) / corner
    if not folder.is_dir():
        return None, "no nominal run"
    found = {}
    for name in LOGS:
        if (folder / name).is_file():
            found |= log_figures(folder / name, [quantity_of(row)])
    if quantity_of(row) not in found:
        return None, f"the nominal run printed no {quantity_of(row)}"
    return found[quantity_of(row)], ""


def seeds_of(run, row, corner):
    """A row's worst figure over the seeds at a corner as their runs printed it, or None and the reason.

    signoff gives a sampled row no value at all when one of its runs fails, at any corner; the
    figures that the other corners' runs printed still stand, marked as printed.
    """
    numbers = range(1, row["samples"] + 1)
    found, missing = [], []
    for number in numbers:
        folder = run / "spec" / bench_of(row) / f"{corner}_sample_{number}"
        figures = {}
        for name in LOGS:
            if (folder / name).is_file():
                figures |= log_figures(folder / name, [quantity_of(row)])
        if quantity_of(row) in figures:
            found.append(figures[quantity_of(row)])
        else:
            missing.append(number)
    if missing:
        return None, f"{len(missing)} of {len(numbers)} seeds printed no {quantity_of(row)}"
    return worst(row, found), ""


def netlist_words(rows, values):
    """The words of values.csv's netlist column by bench."""
    words = {}
    for row in rows:
        words.setdefault(bench_of(row), set()).update(entry.netlist for entry in values.get(row["name"], []))
    return words


def build_lines(run, rows, corners, values, report):
    """The lines of the figures table, in the order of the limits file."""
    words = netlist_words(rows, values)
    lines = []
    for row in rows:
        name, bench = row["name"], bench_of(row)
        entries = values.get(name, [])
        stated = stated_corners(row, corners)
        source = "model" if row.get("figure") in MODEL_FIGURES else source_of(run, bench, words[bench])
        verdict, reason, pending = judged(row, report, bool(entries))
        ran = (run / "spec" / bench).is_dir() or bool(words[bench])
        if not row.get("samples"):
            line = Line(row, name, stated, limit=limit_text(row), runs=f"spec/{bench}/CORNER" if ran else
                        f"not run (no spec/{bench})", source=source, verdict=verdict, reason=reason, pending=pending)
            for corner in stated:
                found = [entry.value for entry in entries if entry.corner == corner]
                if found:
                    line.values[corner] = worst(row, found)
            lines.append(line)
            continue

        # worst of the seeds
        seeds = [entry for entry in entries if entry.sample is not None]
        numbers = sorted({entry.sample for entry in seeds}) or list(range(1, row["samples"] + 1))
        runs = f"spec/{bench}/CORNER_sample_{numbers[0]}..{numbers[-1]}" if ran else f"not run (no spec/{bench})"
        line = Line(row, f"{name}, worst of {row['samples']} seeds", stated, limit=limit_text(row), runs=runs,
                    source=source, verdict=verdict, reason=reason, pending=pending)
        for corner in stated:
            found = [entry.value for entry in seeds if entry.corner == corner]
            if found:
                line.values[corner] = worst(row, found)
                line.notes[corner] = f"worst of {len(found)}"
            elif not entries and ran and bench not in MODEL_BENCHES:
                value, why = seeds_of(run, row, corner)
                if value is None:
                    line.reasons[corner] = why
                else:
                    line.values[corner] = value
                    line.notes[corner] = f"worst of {row['samples']} as printed, not judged"
        lines.append(line)

        # nominal circuit, as printed
        if bench in MODEL_BENCHES or not ran:
            continue
        limited = "min" in row or "max" in row
        nominal = Line(row, f"{name}, nominal circuit", stated,
                       limit=f"{limit_text(row).split(',')[0]}, judged on the seeds" if limited else limit_text(row),
                       runs=f"spec/{bench}/CORNER", source=source, verdict="printed, not judged")
        for corner in stated:
            given = [entry.value for entry in entries if entry.sample is None and entry.corner == corner]
            value, why = (worst(row, given), "") if given else nominal_of(run, row, corner)
            if value is None:
                nominal.reasons[corner] = why
            else:
                nominal.values[corner] = value
        grouped = {}
        for corner, why in nominal.reasons.items():
            grouped.setdefault(why, []).append(corner)
        nominal.reason = "; ".join(f"{why} at {', '.join(where)}" for why, where in grouped.items())
        lines.append(nominal)
    return lines


def read_run(run):
    """The report, the corners, the rows and the figures table's lines of a run folder."""
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}")
    report = read_report(run)
    corners, rows = read_limits(report.name)
    values = read_values(run, rows, corners)
    return report, corners, rows, values, build_lines(run, rows, corners, values, report)


def summary(line):
    """(min, typical, max) cells over the corners at which the line's row is stated."""
    found = {corner: line.values[corner] for corner in line.stated if corner in line.values}
    if not found:
        return NO_VALUE, NO_VALUE if TYPICAL in line.stated else NOT_STATED, NO_VALUE
    low = min(found, key=lambda corner: (found[corner], corner))
    high = max(found, key=lambda corner: (found[corner], corner))
    share = f"; {len(found)} of {len(line.stated)} corners" if len(found) < len(line.stated) else ""
    if TYPICAL not in line.stated:
        typical = NOT_STATED
    else:
        typical = fmt(found[TYPICAL]) if TYPICAL in found else NO_VALUE
    return f"{fmt(found[low])} ({low}{share})", typical, f"{fmt(found[high])} ({high}{share})"


def corner_cell(line, corner):
    if corner not in line.stated:
        return NOT_STATED
    if corner not in line.values:
        return NO_VALUE
    note = line.notes.get(corner)
    return fmt(line.values[corner]) + (f" ({note})" if note else "")


def transfer(span_lo, weights):
    """Odd/even gain mismatch in percent at every code: span_lo at code 0, plus the weight of each set bit."""
    if len(weights) != BITS:
        raise DatasheetError(f"{len(weights)} bit weights, {BITS} expected")
    return [span_lo + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(CODES)]


def read_transfers(run, corners):
    """The trim transfer at each corner from the nominal match runs' bit weights, and the corners left out."""
    found, printed, left_out = {}, {}, {}
    for corner in corners:
        log = run / "spec" / "match" / corner / "command.log"
        if not log.is_file():
            left_out[corner] = "no nominal match run"
            continue
        figures = log_figures(log, ["span_lo_pct", "trim_code", *WEIGHTS])
        missing = [name for name in ["span_lo_pct", *WEIGHTS] if name not in figures]
        if missing:
            left_out[corner] = f"the nominal match run printed no {', '.join(missing)}"
            continue
        found[corner] = transfer(figures["span_lo_pct"], [figures[name] for name in WEIGHTS])
        printed[corner] = figures
    return found, printed, left_out


def read_settling(run, corners):
    """Each settle run's trace as a share of its step, from the phase start, and the corners left out."""
    traces, left_out = {}, {}
    for corner in corners:
        folder = run / "spec" / "settle" / corner
        try:
            data = read_table(folder / "settle.txt", ["time", "x"])
            printed = log_figures(folder / "run.log", ["phase_start_ns", "phase_end_ns"])
            start, end = printed["phase_start_ns"] * 1e-9, printed["phase_end_ns"] * 1e-9
        except (WaveformError, DatasheetError, OSError, KeyError) as error:
            left_out[corner] = f"no waveform that can be read ({error})"
            continue
        time, trace = data["time"], data["x"]
        inside = (time >= start) & (time <= end)
        tail = (time >= end - 0.5e-9) & inside
        if not np.any(tail) or time[0] > start:
            left_out[corner] = "the trace does not cover the phase"
            continue
        initial = float(np.interp(start, time, trace))
        final = float(np.mean(trace[tail]))
        if final == initial:
            left_out[corner] = "the trace makes no step"
            continue
        traces[corner] = ((time[inside] - start) * 1e9, 100 * (trace[inside] - final) / (final - initial))
    return traces, left_out


@dataclass
class Die:
    """One die's model, from its match run's model.json."""

    corner: str
    sample: int | None
    seed: str
    vdd: float
    temp: float
    parameters_trim: model.Parameters
    parameters_corner: dict
    image_by_code: list
    model_code: int
    trim_code: int
    image_before: float
    image_after: float
    sndr: float
    sndr_level: float
    sndr_by_level: list
    estimated: list

    @property
    def name(self):
        return die_name(self.corner, self.sample)


def die_name(corner, sample):
    """A die as values.csv names it: the corner for the nominal die, else 'CORNER sample N'."""
    return corner if sample is None else f"{corner} sample {sample}"


def die_folder(run, corner, sample):
    return Path(run) / "spec" / "match" / (corner if sample is None else f"{corner}_sample_{sample}")


def json_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise DatasheetError(f"{where} is not a number: {value!r}")
    return float(value)


def json_finite(value, where):
    value = json_number(value, where)
    if not math.isfinite(value):
        raise DatasheetError(f"{where} is not finite: {value!r}")
    return value


def json_code(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise DatasheetError(f"{where} is not a trim code 0..{CODES - 1}: {value!r}")
    return value


def parameters_from_dict(values, where):
    """rione.model.Parameters from a model.json entry; every field present, pairs as lists.

    The one place that turns JSON into Parameters: Parameters.from_dict takes its place once the model has it.
    """
    default = model.Parameters()
    names = {item.name for item in fields(model.Parameters)}
    if not isinstance(values, dict) or set(values) != names:
        given = set(values) if isinstance(values, dict) else set()
        raise DatasheetError(f"{where}: fields missing {sorted(names - given)}, unknown {sorted(given - names)}")
    for name, value in values.items():
        expected = getattr(default, name)
        if isinstance(expected, tuple):
            if not isinstance(value, list) or len(value) != len(expected):
                raise DatasheetError(f"{where}.{name} is not a list of {len(expected)} numbers: {value!r}")
            for index, part in enumerate(value):
                json_number(part, f"{where}.{name}[{index}]")
        else:
            json_number(value, f"{where}.{name}")
    return model.Parameters(**{name: tuple(value) if isinstance(value, list) else value
                               for name, value in values.items()})


def read_model(folder, corner, sample, conditions):
    """The Die of a match run folder's model.json; a missing file, key or number is an error.

    conditions is the corner of the limits file: model.json must name the same corner, supply and
    temperature, and a seed for a sampled die only.
    """
    path = Path(folder) / MODEL_FILE
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    keys = ["corner", "seed", "vdd", "temp", "parameters_trim", "parameters_corner", "image_by_code_dbc",
            "model_code", "trim_code", "image_before_dbc", "image_after_dbc", "sndr_db", "sndr_level_dbfs",
            "sndr_by_level", "estimated"]
    if not isinstance(data, dict) or any(key not in data for key in keys):
        given = set(data) if isinstance(data, dict) else set()
        raise DatasheetError(f"{path} has no {', '.join(key for key in keys if key not in given)}")

    # the die and its conditions
    if data["corner"] != corner:
        raise DatasheetError(f"{path}: corner {data['corner']!r}, the folder is of {corner}")
    seed = data["seed"]
    if not isinstance(seed, str) or (seed == "") != (sample is None):
        raise DatasheetError(f"{path}: seed {seed!r} for the {'nominal die' if sample is None else 'sample'}")
    vdd, temp = json_finite(data["vdd"], f"{path}: vdd"), json_finite(data["temp"], f"{path}: temp")
    if not (math.isclose(vdd, conditions["vdd"], abs_tol=1e-9) and math.isclose(temp, conditions["temp"], abs_tol=1e-9)):
        raise DatasheetError(f"{path}: {vdd:g} V, {temp:g} C, the corner {corner} is at "
                             f"{conditions['vdd']:g} V, {conditions['temp']:g} C")

    # parameters and codes
    model_code = json_code(data["model_code"], f"{path}: model_code")
    trim_code = json_code(data["trim_code"], f"{path}: trim_code")
    trim = parameters_from_dict(data["parameters_trim"], f"{path}: parameters_trim")
    by_corner = data["parameters_corner"]
    if not isinstance(by_corner, dict) or str(model_code) not in by_corner:
        raise DatasheetError(f"{path}: parameters_corner has no entry for the model code {model_code}")
    at_corner = {}
    for key, values in by_corner.items():
        if not re.fullmatch(r"\d+", key) or int(key) >= CODES:
            raise DatasheetError(f"{path}: parameters_corner key {key!r} is not a trim code")
        at_corner[int(key)] = parameters_from_dict(values, f"{path}: parameters_corner.{key}")
    images = data["image_by_code_dbc"]
    if not isinstance(images, dict) or set(images) != {str(code) for code in range(CODES)}:
        raise DatasheetError(f"{path}: image_by_code_dbc does not hold the codes 0..{CODES - 1}")
    image_by_code = [json_finite(images[str(code)], f"{path}: image_by_code_dbc.{code}") for code in range(CODES)]

    # SNDR against level
    curve = data["sndr_by_level"]
    if not isinstance(curve, list) or len(curve) < 2 or not all(isinstance(pair, list) and len(pair) == 2
                                                                for pair in curve):
        raise DatasheetError(f"{path}: sndr_by_level is not a list of [level, sndr] pairs")
    curve = [(json_finite(level, f"{path}: sndr_by_level level"), json_finite(value, f"{path}: sndr_by_level sndr"))
             for level, value in curve]
    if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
        raise DatasheetError(f"{path}: sndr_by_level's levels do not rise")
    estimated = data["estimated"]
    if not isinstance(estimated, list) or not all(isinstance(words, str) for words in estimated):
        raise DatasheetError(f"{path}: estimated is not a list of words")

    return Die(corner, sample, seed, vdd, temp, trim, at_corner, image_by_code, model_code, trim_code,
               json_finite(data["image_before_dbc"], f"{path}: image_before_dbc"),
               json_finite(data["image_after_dbc"], f"{path}: image_after_dbc"),
               json_finite(data["sndr_db"], f"{path}: sndr_db"),
               json_finite(data["sndr_level_dbfs"], f"{path}: sndr_level_dbfs"), curve, estimated)


def model_layout(rows, corners):
    """Corners and sample count of the model's rows, those of match.sndr_db."""
    for row in rows:
        if row.get("figure") == "match.sndr_db":
            return stated_corners(row, corners), row.get("samples", 0)
    raise DatasheetError("the limits have no row of match.sndr_db")


def log_text(folder):
    return "\n".join((folder / name).read_text(errors="replace") for name in LOGS if (folder / name).is_file())


def model_dies(run, rows, corners):
    """Every die's model in the order of the corners, nominal die first, and the dies left out with why.

    A die is left out when its run folder is missing, its match run printed an error, or it wrote no
    model.json; a model.json that cannot be read, or that its log contradicts, is an error.
    """
    by_name = {corner["name"]: corner for corner in corners}
    names, samples = model_layout(rows, corners)
    dies, left_out = [], []
    for corner in names:
        for sample in [None, *range(1, samples + 1)]:
            folder = die_folder(run, corner, sample)
            if not folder.is_dir():
                left_out.append((corner, sample, "no run folder"))
                continue
            text = log_text(folder)
            errors = BENCH_ERROR.findall(text)
            if errors:
                left_out.append((corner, sample, f"the match run failed: {errors[-1].strip()}"))
                continue
            if not (folder / MODEL_FILE).is_file():
                last = [line.strip() for line in text.splitlines() if line.strip()]
                ending = f"; its log ends with '{last[-1]}'" if last else "; it left no log"
                left_out.append((corner, sample, f"the match run wrote no {MODEL_FILE}{ending}"))
                continue
            die = read_model(folder, corner, sample, by_name[corner])

            # what the bench printed must be what it wrote
            printed = {}
            for log in LOGS:
                if (folder / log).is_file():
                    printed |= log_figures(folder / log, MODEL_PRINTED)
            for key, value in printed.items():
                if abs(value - getattr(die, MODEL_PRINTED[key])) > PRINTED_TOLERANCE:
                    raise DatasheetError(f"{folder / MODEL_FILE}: {key} is {getattr(die, MODEL_PRINTED[key]):g}, "
                                         f"but the run printed {value:g}")
            dies.append(die)
    return dies, left_out


def worst_die(dies):
    """The die of lowest SNDR; of equals, the first in the order of the corners. None with no dies."""
    return min(dies, key=lambda die: die.sndr) if dies else None


def nominal_die(dies):
    return next((die for die in dies if die.corner == TYPICAL and die.sample is None), None)


def model_record(die, level_dbfs, count=MODEL_RECORD):
    """The model's bitstream of a die at its corner and its model code, the warm-up dropped."""
    tone = model.Sine(10 ** (level_dbfs / 20), MODEL_TONE_HZ)
    v, _, _ = model.run(die.parameters_corner[die.model_code], tone, count + model.WARM_UP, code=die.model_code)
    return v[model.WARM_UP:]


def model_extremes(dies, attribute):
    """(lowest, highest) die by an attribute; of equals, the first in the order of the corners."""
    low = min(dies, key=lambda die: getattr(die, attribute))
    high = max(dies, key=lambda die: getattr(die, attribute))
    return low, high


def die_list(dies):
    """Dies (corner, sample) in words, runs of samples joined: 'tt, tt samples 3 to 8'."""
    parts, corner, run = [], None, []

    def close():
        if run:
            parts.append(f"{corner} sample {run[0]}" if len(run) == 1 else f"{corner} samples {run[0]} to {run[-1]}")

    for where, sample in dies:
        if sample is None or where != corner or not run or sample != run[-1] + 1:
            close()
            corner, run = where, []
        if sample is None:
            parts.append(where)
        else:
            run.append(sample)
    close()
    return ", ".join(parts)


def grouped_reasons(left_out):
    """'dies: reason; dies: reason' from (corner, sample, reason), each die once, in order."""
    grouped = {}
    for corner, sample, why in left_out:
        grouped.setdefault(why, []).append((corner, sample))
    return "; ".join(f"{die_list(dies)}: {why}" for why, dies in grouped.items())


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def trim_plot(transfers, rows, target):
    plt = pyplot()
    figure, (axis, steps) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    styles = ["-", "--", "-.", ":"]
    markers = ["o", "s", "^", "v", "D", "x"]
    for index, (corner, values) in enumerate(transfers.items()):
        style = dict(linestyle=styles[index % len(styles)], marker=markers[index % len(markers)], markersize=2.5,
                     linewidth=1, label=corner)
        axis.plot(range(CODES), values, **style)
        steps.plot(np.arange(CODES - 1) + 0.5, np.diff(values), **(style | {"linestyle": "none", "markersize": 3}))

    # limits of the span and the steps
    for row in rows:
        if row.get("figure") == "match.span_lo_pct" and "max" in row:
            axis.axhline(row["max"], color="0.4", linestyle=":", linewidth=1)
        if row.get("figure") == "match.span_hi_pct" and "min" in row:
            axis.axhline(row["min"], color="0.4", linestyle=":", linewidth=1)
        if row.get("figure") == "match.step_max_pct" and "max" in row:
            steps.axhline(row["max"], color="0.4", linestyle=":", linewidth=1)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("G_odd/G_even - 1 (%)")
    axis.set_title("Mismatch against code", fontsize=9)
    axis.legend(fontsize=7)
    steps.set_xlim(0, CODES - 1)
    steps.set_xlabel("trim code")
    steps.set_ylabel("step to the next code (%)")
    steps.set_title("Step between adjacent codes", fontsize=9)
    for each in (axis, steps):
        each.grid(alpha=0.3)
        each.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def settle_plot(traces, times, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner, (time, share) in traces.items():
        label = f"{corner}, {fmt(times[corner])} ns" if corner in times else corner
        axis.plot(time, share, linewidth=1, label=label)
    for level in (-0.2, 0.2):
        axis.axhline(level, color="0.4", linestyle=":", linewidth=1)
    axis.set_ylim(-1, 1)
    if times:
        axis.set_xlim(0, 2.5 * max(times.values()))
    axis.set_xlabel("time from the phase start (ns)")
    axis.set_ylabel("error (% of the step)")
    axis.set_title("First resonator's OTA: settling of the largest step to 0.2%", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def model_spectrum(die, level_dbfs=MODEL_LEVEL_DBFS):
    """Frequency (Hz), spectrum (dBFS) of a Hann-windowed model record, its SNDR (dB) and image (dBc)."""
    v = model_record(die, level_dbfs)
    window = np.hanning(v.size)
    amplitude = 2 * np.abs(np.fft.rfft(v * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(v.size, 1 / spectrum.FS)
    # an empty bin is drawn at -240 dBFS rather than -inf
    floor = 1e-12
    return (frequency, 20 * np.log10(np.maximum(amplitude, floor)), float(spectrum.sndr_db(v, MODEL_TONE_HZ)),
            float(model.image_dbc(v, MODEL_TONE_HZ)))


def model_spectrum_plot(frequency, power, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.axvspan(7.6, 8.4, color="0.9", linewidth=0)
    axis.plot(frequency / 1e6, power, linewidth=0.6)
    axis.set_xlim(0, spectrum.FS / 2e6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.set_title("Model after trim, nominal die at tt, -6 dBFS at 8.1875 MHz", fontsize=9)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def model_sndr_plot(curves, rows, target):
    """curves: label -> [(level dBFS, SNDR dB)]; the SNDR limits dotted."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for index, (label, curve) in enumerate(curves.items()):
        levels, values = zip(*curve)
        axis.plot(levels, values, linestyle=["-", "--"][index % 2], marker="o", markersize=2.5, linewidth=1,
                  label=label)
    for row in rows:
        if row.get("figure") == "match.sndr_db" and "min" in row:
            axis.axhline(row["min"], color="0.4", linestyle=":" if not row.get("stretch") else "-.", linewidth=1)
    finish_plot(plt, figure, axis, target, "input level (dBFS)", "SNDR in 7.6-8.4 MHz (dB)",
                "Model: SNDR against input level")


def model_image_plot(die, target):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.plot(range(CODES), die.image_by_code, marker="o", markersize=2.5, linewidth=1)
    axis.axvline(die.model_code, color="0.4", linestyle=":", linewidth=1, label=f"model's code {die.model_code}")
    if die.trim_code != die.model_code:
        axis.axvline(die.trim_code, color="0.4", linestyle="--", linewidth=1, label=f"bench's code {die.trim_code}")
    axis.set_xlim(0, CODES - 1)
    finish_plot(plt, figure, axis, target, "trim code", "image (dBc)",
                "Model at 27 C, 1.8 V: image against trim code, nominal die at tt")


def finish_plot(plt, figure, axis, target, xlabel, ylabel, title):
    """Labels, legend and grid of a one-axis plot, written to target."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def mod_trim_code(run, pins):
    """The trim code that the tt whole-modulator run tied, from its deck, or None."""
    deck = run / "spec" / "mod" / TYPICAL / "run.sp"
    if not deck.is_file():
        return None
    names = [pin for pin, *_ in pins]
    for line in deck.read_text(errors="replace").splitlines():
        nodes = line.split()
        if len(nodes) == len(names) + 2 and nodes[0].lower().startswith("x") and nodes[-1].lower() == "rione":
            tied = dict(zip(names, nodes[1:-1]))
            levels = {"vdd": 1, "0": 0, "vss": 0}
            bits = [levels.get(tied[f"trim{bit}"].lower()) for bit in range(BITS)]
            return None if None in bits else sum(bit << index for index, bit in enumerate(bits))
    return None


def read_pins():
    """The pins of the top cell, in the order of its .subckt line, each with its kind and role."""
    path = ROOT / "cells" / "rione.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\.subckt\s+rione\s+(.*)$", text, re.I | re.M)
    if not match:
        raise DatasheetError(f"{path} has no .subckt rione line")
    pins = match.group(1).split()
    unknown = [pin for pin in pins if pin not in PINS]
    absent = [pin for pin in PINS if pin not in pins]
    if unknown or absent:
        raise DatasheetError(f"{path}: pins {unknown} have no description here, and {absent} are not pins")
    return [(pin, *PINS[pin]) for pin in pins]


def corner_words(corner):
    parts = [f"{corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner.get("res") or corner.get("cap"):
        parts.append(f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}")
    return ", ".join(parts)


def figures_section(lines, corners, command, run_text, report):
    names = [corner["name"] for corner in corners]
    verdict = VERDICTS.get(report.verdict, "")
    out = ["## Figures", "",
           f"Every figure comes from `{command}`, run folder {run_text}"
           + (f" (signoff {report.version})" if report.version else "")
           + f". Its verdict was SIGNOFF {report.verdict}" + (f": {verdict}." if verdict else "."),
           "Minimum and maximum are taken over the corners at which a row is stated, with the corner that "
           "gave them; typical is tt. A row with samples shows the worst of its seeds at each corner, "
           "which its limit judges, and, where its bench also ran the nominal circuit, a second line with "
           "the nominal circuit's figure as the same bench printed it (not judged). A row with no limit "
           "shows its greatest value as the worst. From says which netlists the bench simulated: extracted "
           "is a drawn cell's layout as extracted, schematic a cell's SPICE netlist, model the behavioural "
           "model.", ""]
    rows = []
    for line in lines:
        low, typical, high = summary(line)
        about = line.row.get("about", "")
        scope = FIGURE_SCOPE.get(line.row.get("figure", ""))
        if scope:
            about = f"{about}; {scope}"
        rows.append([line.label, about, line.limit, low, typical, high, line.row.get("unit", ""),
                     line.source, line.verdict])
    out += [table(["Row", "What it is", "Limit", "Min", "Typical (tt)", "Max", "Unit", "From", "Verdict"], rows), ""]

    out += ["### At each corner", "",
            f"Each value names its run: `{command}` at the corner of its column, in the run folder's "
            "spec/BENCH/CORNER (seeds: CORNER_sample_N). A dash marks a corner at which the row is not "
            "stated.", ""]
    rows = [[line.label, line.row.get("figure", ""), *[corner_cell(line, corner) for corner in names],
             line.row.get("unit", ""), line.runs] for line in lines]
    out += [table(["Row", "Figure", *names, "Unit", "Run"], rows), ""]

    empty = [line for line in lines if any(corner not in line.values for corner in line.stated)]
    if empty:
        out += ["### Rows with no value", "",
                "These rows, or these corners of them, gave no value in the run. They are shown as "
                "no value, never as zero.", ""]
        for line in empty:
            missing = [corner for corner in line.stated if corner not in line.values]
            where = "at every corner" if len(missing) == len(line.stated) else "at " + ", ".join(missing)
            text = f"- {line.label}: {NO_VALUE} {where}."
            text += f" Reason: {line.reason.rstrip('.')}." if line.reason else " The run's report.json gives no reason."
            if line.pending:
                text += f" Pending: {line.pending.rstrip('.')}."
            out.append(text)
        out.append("")

    missed = [line for line in lines if line.verdict.startswith("missed")]
    if missed:
        out += ["### Rows not met", "", "These rows have values that miss their limit at some corner; the "
                "reason is the one on the pending list.", ""]
        out += [f"- {line.label}: {line.pending.rstrip('.') or 'no reason on the pending list'}." for line in missed]
        out.append("")

    fewer = [line for line in lines if line.row.get("corners") and not line.row.get("samples")
             and len(line.stated) < len(names)]
    if fewer:
        out += ["Rows stated at fewer corners: " + "; ".join(
            f"{line.label} at {', '.join(line.stated)} ({line.row.get('reason', 'no reason given')})" for line in fewer)
            + ".", ""]
    return out


def trim_section(lines, transfers, printed, left_out, command, run_text, source, drawn):
    out = ["## Trim", "", TRIM_NOTE.rstrip(), "",
           "### What the run shows", "",
           "The match bench stands in for this procedure on the transistors: on each die (the nominal "
           "circuit and each seed) it measures G_odd/G_even - 1 at 27 C and 1.8 V, takes the code of least "
           "mismatch, and holds that code at the corner's own supply and temperature. match_after is the "
           "mismatch left with the code held; the figures table gives it at every corner. In this run:", ""]
    for line in lines:
        if line.row.get("figure") != "match.mis_after_pct":
            continue
        found = [f"{fmt(line.values[corner])}% at {corner}" for corner in line.stated if corner in line.values]
        missing = [corner for corner in line.stated if corner not in line.values]
        if not found:
            words = f"{NO_VALUE} at any corner (see Rows with no value)"
        else:
            words = ", ".join(found) + (f", and {NO_VALUE} at {', '.join(missing)}" if missing else "")
        out.append(f"- {line.label}: {words}.")
    out.append("")

    if drawn:
        out += [f"![Trim transfer](plots/{drawn})", "",
                f"Odd/even gain mismatch against the trim code at each corner, from `{command}` (run folder "
                f"{run_text}, spec/match/CORNER, the nominal circuit; {source}): mismatch(code) = span_lo_pct "
                "+ the sum of weight_bN_pct over the code's set bits, as the bench printed them from its "
                "32-code sweep at the corner's own supply and temperature. On the left, the mismatch at "
                "each code, with the span limits at codes 0 and 31 dotted; on the right, the step from each "
                "code to the next, with the step limit dotted.", ""]
        rows = []
        for corner, values in transfers.items():
            steps = np.diff(values)
            code = printed[corner].get("trim_code")
            rows.append([corner, fmt(values[0]), fmt(values[15]), fmt(values[16]), fmt(values[31]),
                         fmt(steps.max()), fmt(steps.min()), NO_VALUE if code is None else f"{code:g}"])
        out += [table(["Corner", "Code 0 (%)", "Code 15 (%)", "Code 16 (%)", "Code 31 (%)", "Largest step (%)",
                       "Smallest step (%)", "Code chosen at 27 C, 1.8 V"], rows), ""]
    if left_out:
        out += ["The trim transfer leaves out " + "; ".join(f"{corner}: {why}" for corner, why in left_out.items())
                + ".", ""]
    return out


def plots_section(context):
    drawn, left, sources = context["drawn"], context["left"], context["sources"]
    command, run_text = context["command"], context["run_text"]
    out = ["## Plots", ""]
    if "spectrum" in drawn:
        code = f", trim code {context['mod_code']}" if context["mod_code"] is not None else ""
        out += ["### Spectrum at tt", "", f"![Spectrum of the tt record](plots/{drawn['spectrum']})", "",
                f"Hann-windowed spectrum of the whole modulator's record at tt, a -6 dBFS input tone at "
                f"{TONE_HZ / 1e6:g} MHz{code}, from `{command}` (run folder {run_text}, spec/mod/tt; "
                f"{sources['mod']}), drawn by rione/plots.py.", ""]
    else:
        out += ["### Spectrum at tt", "", f"The spectrum is left out: {left['spectrum']}.", ""]
    out += ["### Settling", ""]
    if "settle" in drawn:
        out += [f"![Settling](plots/{drawn['settle']})", "",
                f"Error of the first resonator's OTA against its final value, as a share of its largest "
                f"step, from the phase start; the dotted lines are the 0.2% band. From `{command}` (run folder "
                f"{run_text}, spec/settle/CORNER; {sources['settle']}); the legend gives each corner's "
                f"settling time, the settle row, measured {SETTLE_SCOPE}."]
        if left.get("settle"):
            out.append(f"Left out: {left['settle']}.")
        out.append("")
    else:
        out += [f"Settling is left out: {left['settle']}.", ""]

    out += ["### Layout", ""]
    if context["layouts"]:
        out.append("The drawn cells of the first resonator, whose extraction every bench above simulates. "
                   "layout/res1.py draws them and `make plots` renders these pictures from build/gds/; no "
                   "corner applies.")
        out.append("")
        for picture in context["layouts"]:
            name = picture.stem.removeprefix("layout_")
            out += [f"![Layout of {name}]({os.path.relpath(picture, context['out'])})", ""]
    else:
        out += ["No layout picture is in docs/plots (`make plots` draws them).", ""]

    out += model_curves_section(context)
    return out


def model_cell(die, attribute):
    text = fmt(getattr(die, attribute))
    return text + (f" at {fmt(die.sndr_level)} dBFS" if attribute == "sndr" else "")


def model_figures_section(context):
    dies, left_out, rows = context["dies"], context["dies_left"], context["rows"]
    command, run_text = context["command"], context["run_text"]
    total = len(dies) + len(left_out)
    out = ["### The model over every die", "",
           "image_after, image_before and sndr are figures of the behavioural model (rione/model.py), not of "
           f"the transistors. On each die (the nominal circuit and each seed, at each corner) the match bench of "
           f"`{command}` fills the model from its own charge transfers of the first resonator "
           f"({context['sources']['match']}) and from short comparator, clkgen, OTA and .noise decks, trims it "
           "by the production procedure at 27 C and 1.8 V, and writes the model's figures at the corner to "
           f"spec/match/CORNER[_sample_N]/{MODEL_FILE} in the run folder {run_text}; this table reads those "
           "files. Minimum and maximum are taken over every corner and seed, with the die that gave them; "
           "typical is the nominal die at tt. SNDR is the peak over input level, with the level of the peak. "
           f"{NOISE_WORDS[0].upper() + NOISE_WORDS[1:]}.", ""]
    if not dies:
        out += [f"No die of the run has a model, so the table is left out: {grouped_reasons(left_out)}.", ""]
        return out
    nominal = nominal_die(dies)
    attributes = {"match.image_after_dbc": ("image_after", "dBc"), "match.image_before_dbc": ("image_before", "dBc"),
                  "match.sndr_db": ("sndr", "dB")}
    lines = []
    for figure, (attribute, unit) in attributes.items():
        named = [row for row in rows if row.get("figure") == figure and not row.get("project")]
        if not named:
            continue
        low, high = model_extremes(dies, attribute)
        limits = "; ".join(limit_text(row) + (" (stretch)" if row.get("stretch") and ("min" in row or "max" in row)
                                              else "") for row in named)
        typical = model_cell(nominal, attribute) if nominal else f"{NO_VALUE} (nominal die at tt left out)"
        lines.append([", ".join(row["name"] for row in named), limits, f"{model_cell(low, attribute)} ({low.name})",
                      typical, f"{model_cell(high, attribute)} ({high.name})", unit,
                      f"{len(dies)} of {total}", "model"])
    out += [table(["Row", "Limit", "Min", "Typical (tt, nominal die)", "Max", "Unit", "Dies", "From"], lines), ""]
    if left_out:
        out += [f"Dies left out of this table, with the reason: {grouped_reasons(left_out)}.", ""]
    else:
        out += [f"Every die of the run ({total}) has its model.", ""]
    return out


def model_image_section(context):
    drawn, left = context["drawn"], context["left"]
    out = ["### The model's image against trim code", ""]
    if "model_image" not in drawn:
        return out + [f"The model's image against trim code is left out: {left['model']}.", ""]
    die = context["nominal"]
    out += [f"![Image against trim code, model](plots/{drawn['model_image']})", "",
            "Image of the tone against the trim code from the model at 27 C and 1.8 V, not from the transistors: "
            f"image_by_code_dbc of spec/match/tt/{MODEL_FILE} (the nominal die at tt) from `{context['command']}`, "
            f"run folder {context['run_text']}. It is the production procedure (rione/trim.py) on the model's "
            f"bitstream at each code, {MODEL_RECORD} samples, a -6 dBFS tone at {MODEL_TONE_HZ / 1e6:g} MHz. The "
            f"model chose code {die.model_code}; the match bench's search on the transistors chose code "
            f"{die.trim_code}. The trim transfer above is the transistors' (the nominal circuit's sweep); this "
            f"curve is the model's. {NOISE_WORDS[0].upper() + NOISE_WORDS[1:]}.", ""]
    return out


def model_curves_section(context):
    drawn, left, command, run_text = context["drawn"], context["left"], context["command"], context["run_text"]
    out = ["### Model curves", ""]
    estimated = "; ".join(context["nominal"].estimated) if context["nominal"] else ""
    marked = f" {MODEL_FILE} also marks as estimated: {estimated}." if estimated else ""
    if "model_spectrum" in drawn:
        die, (sndr, image) = context["nominal"], context["model_spectrum"]
        out += [f"![Spectrum after trim, model](plots/{drawn['model_spectrum']})", "",
                f"Spectrum after trim from the model, not from the transistors: the nominal die at tt ({die.vdd:g} V, "
                f"{die.temp:g} C), its parameters at tt with the model's code {die.model_code} (parameters_corner "
                f"of spec/match/tt/{MODEL_FILE} from `{command}`, run folder {run_text}), a "
                f"{MODEL_LEVEL_DBFS:g} dBFS tone at {MODEL_TONE_HZ / 1e6:g} MHz, an {MODEL_RECORD}-sample Hann "
                f"record after {model.WARM_UP} warm-up samples, run through rione.model.run by this generator. "
                f"SNDR {fmt(sndr)} dB in 7.6-8.4 MHz (shaded), image {fmt(image)} dBc. "
                f"{NOISE_WORDS[0].upper() + NOISE_WORDS[1:]}.{marked}", ""]
    else:
        out += [f"The model's spectrum after trim is left out: {left['model']}.", ""]
    if "model_sndr" in drawn:
        worst = context["worst"]
        shown = [f"spec/match/{die_folder(Path(), die.corner, die.sample).name}/{MODEL_FILE} ({words})"
                 for die, words in context["sndr_curves"]]
        out += [f"![SNDR against input level, model](plots/{drawn['model_sndr']})", "",
                f"SNDR in 7.6-8.4 MHz against input level from the model, not from the transistors: sndr_by_level "
                f"of {' and '.join(shown)}, from `{command}`, run folder {run_text}; each die at its corner's "
                f"supply and temperature and its model code, an {MODEL_RECORD}-sample Hann record, tone at "
                f"{MODEL_TONE_HZ / 1e6:g} MHz. The worst die is the one of lowest peak SNDR in the run, "
                f"{worst.name}. The limit is dotted, the stretch limit dash-dotted. "
                f"{NOISE_WORDS[0].upper() + NOISE_WORDS[1:]}. `make sweep` draws the same curves in 1 dB steps "
                "(docs/sweep-sndr.md).", ""]
        if left.get("model_sndr"):
            out += [f"Left out of the SNDR plot: {left['model_sndr']}.", ""]
    else:
        out += [f"The model's SNDR against input level is left out: {left['model']}.", ""]
    return out


def render(context):
    command, run_text, report = context["command"], context["run_text"], context["report"]
    out = [f"# {TITLE}", "",
           f"Generated by rione/datasheet.py from `{command}`, run folder {run_text}. Do not edit it by hand: "
           f"run `make datasheet RUN={run_text}` again.", ""]

    # design
    out += ["## The design", "", OPENING.rstrip(), "", "```", DIAGRAM.rstrip(), "```", ""]
    out += ["### Pins", "", "The pins are those of cells/rione.spice, in its order.", ""]
    out += [table(["Pin", "Kind", "Role"], context["pins"]), ""]
    out += ["### Operating conditions", "",
            "The macro holds its figures under these conditions. You supply the references, the common "
            "mode and the bias from outside; the figures hold with 10 ohm in series with each reference "
            "and with vcm, for a buffer and its wiring.", ""]
    out += [table(["Condition", "Value"], CONDITIONS), ""]
    out += ["The run holds every row at these corners:", ""]
    out += [table(["Corner", "Process, supply, temperature"],
                  [[corner["name"], corner_words(corner)] for corner in context["corners"]]), ""]

    # trim, figures, plots
    out += trim_section(context["lines"], context["transfers"], context["printed"], context["left_out"],
                        command, run_text, context["sources"]["match"], context["drawn"].get("trim"))
    out += model_image_section(context)
    out += figures_section(context["lines"], context["corners"], command, run_text, report)
    out += model_figures_section(context)
    out += plots_section(context)
    return "\n".join(out).rstrip() + "\n"


def generate(run, out):
    """Read the run, draw the plots and write out/datasheet.md; nothing is written unless all succeeds."""
    run_text, run, out = str(run).rstrip("/"), Path(run), Path(out)

    # inputs
    print(f"datasheet: reading {run_text}")
    report, corners, rows, values, lines = read_run(run)
    names = [corner["name"] for corner in corners]
    pins = read_pins()
    transfers, printed, left_out = read_transfers(run, names)
    traces, settle_left = read_settling(run, names)
    command = f"signoff run signoff/{report.name}.toml"
    words = netlist_words(rows, values)
    sources = {bench: source_of(run, bench, words.get(bench, ())) for bench in ("mod", "match", "settle")}
    times = {corner: line.values[corner] for line in lines if line.row.get("figure") == "settle.ts_ns"
             for corner in line.values}
    layouts = sorted((ROOT / "docs" / "plots").glob("layout_*.png"))
    dies, dies_left = model_dies(run, rows, corners)
    nominal, worst = nominal_die(dies), worst_die(dies)
    left = {}
    if traces and settle_left:
        left["settle"] = "; ".join(f"{corner}: {why}" for corner, why in settle_left.items())
    elif not traces:
        left["settle"] = "the settle run folders hold no waveform that can be read"
    spectrum_folder = run / "spec" / "mod" / TYPICAL
    if not (spectrum_folder / "bitstream.txt").is_file():
        left["spectrum"] = f"spec/mod/{TYPICAL} holds no bitstream.txt"
    if nominal is None:
        why = next((why for corner, sample, why in dies_left if (corner, sample) == (TYPICAL, None)), "no model")
        left["model"] = f"the nominal die at {TYPICAL} has no model ({why})"
        if worst is not None:
            left["model_sndr"] = left["model"]
    sndr_curves = [(die, words) for die, words in [(nominal, f"the nominal die at {TYPICAL}"),
                                                   (worst, f"{worst.name if worst else ''}, the worst die")]
                   if die is not None]
    if len(sndr_curves) == 2 and worst is nominal:
        sndr_curves = [(nominal, f"the nominal die at {TYPICAL}, also the worst die")]

    # plots, into a scratch folder first
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet-", dir=out))
    try:
        drawn = {}
        if "spectrum" not in left:
            from rione import plots
            from rione.spectrum import RecordError
            target = scratch / "datasheet_spectrum_tt.png"
            try:
                with contextlib.redirect_stdout(io.StringIO()):
                    plots.spectrum_plot(str(spectrum_folder), str(target), TYPICAL)
                drawn["spectrum"] = target.name
            except (RecordError, OSError, ValueError) as error:
                left["spectrum"] = f"spec/mod/{TYPICAL}/bitstream.txt cannot be read ({error})"
        if transfers:
            trim_plot(transfers, rows, scratch / "datasheet_trim.png")
            drawn["trim"] = "datasheet_trim.png"
        if traces:
            settle_plot(traces, times, scratch / "datasheet_settle.png")
            drawn["settle"] = "datasheet_settle.png"

        # model curves
        model_spectrum_stats = None
        if nominal is not None:
            frequency, power, sndr, image = model_spectrum(nominal)
            model_spectrum_plot(frequency, power, scratch / "datasheet_model_spectrum.png")
            drawn["model_spectrum"] = "datasheet_model_spectrum.png"
            model_spectrum_stats = (sndr, image)
            model_image_plot(nominal, scratch / "datasheet_model_image.png")
            drawn["model_image"] = "datasheet_model_image.png"
        if sndr_curves:
            model_sndr_plot({f"{die.name}, code {die.model_code}": die.sndr_by_level for die, _ in sndr_curves},
                            rows, scratch / "datasheet_model_sndr.png")
            drawn["model_sndr"] = "datasheet_model_sndr.png"
        text = render({"command": command, "run_text": run_text, "report": report, "pins": pins,
                       "corners": corners, "lines": lines, "transfers": transfers, "printed": printed,
                       "left_out": left_out, "sources": sources, "drawn": drawn, "left": left,
                       "layouts": layouts, "out": out, "rows": rows, "dies": dies, "dies_left": dies_left,
                       "nominal": nominal, "worst": worst, "sndr_curves": sndr_curves,
                       "model_spectrum": model_spectrum_stats,
                       "mod_code": mod_trim_code(run, pins)})
        (scratch / "datasheet.md").write_text(text)

        # into place
        plots_folder = out / "plots"
        plots_folder.mkdir(exist_ok=True)
        for stale in plots_folder.glob("datasheet_*.png"):
            if stale.name not in drawn.values():
                stale.unlink()
        for name in drawn.values():
            os.replace(scratch / name, plots_folder / name)
            print(f"datasheet: wrote {plots_folder / name}")
        os.replace(scratch / "datasheet.md", out / "datasheet.md")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    print(f"datasheet: wrote {out / 'datasheet.md'}")
    return out / "datasheet.md"


def main(argv):
    if len(argv) != 2:
        print("usage: python -m rione.datasheet RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        generate(argv[0], argv[1])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
