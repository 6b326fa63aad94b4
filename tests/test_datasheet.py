# Datasheet generator

import dataclasses
import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from rione import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_run"


def lines_of(run):
    *_, lines = datasheet.read_run(run)
    return {line.label: line for line in lines}


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def test_min_typical_max_in_both_orders(tmp_path):
    print("pm_ota1: min 68 at ss_cold, typical 76.9, max 77 at ss_hot; match_after, worst of 8 seeds: "
          "min 0.036 at ss_hot, typical 0.044, max 0.044 at tt; nominal 0.0143 at tt")
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    header, *rows = values.read_text().splitlines()
    for order in (rows, rows[::-1]):
        values.write_text("\n".join([header, *order]) + "\n")
        lines = lines_of(run)
        assert datasheet.summary(lines["pm_ota1"]) == ("68 (ss_cold)", "76.9", "77 (ss_hot)")
        seeds = lines["match_after, worst of 8 seeds"]
        assert seeds.values == {"tt": 0.044, "ss_hot": 0.036}
        assert datasheet.summary(seeds) == ("0.036 (ss_hot; 2 of 4 corners)", "0.044", "0.044 (tt; 2 of 4 corners)")
        assert lines["match_after, nominal circuit"].values == {"tt": 0.0143}


def test_seeds_as_printed_when_the_row_has_no_value(tmp_path):
    print("match_after out of values.csv: tt seeds print 0.01 to 0.08 (worst 0.08) in either order of the "
          "folders; ss_hot with seed 5 silent gives no value")
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("match_after")) + "\n")
    printed = [0.01 * number for number in range(1, 9)]
    for order in (printed, printed[::-1]):
        for number, value in enumerate(order, start=1):
            for corner in ("tt", "ss_hot"):
                folder = run / "spec" / "match" / f"{corner}_sample_{number}"
                folder.mkdir(parents=True, exist_ok=True)
                text = "" if (corner, number) == ("ss_hot", 5) else f"mis_after_pct = {value:g}\n"
                (folder / "command.log").write_text(text)
        seeds = lines_of(run)["match_after, worst of 8 seeds"]
        assert seeds.values == {"tt": pytest.approx(0.08)}
        assert "as printed" in seeds.notes["tt"]
        assert seeds.reasons["ss_hot"] == "1 of 8 seeds printed no mis_after_pct"


def test_worst_follows_the_limit():
    print("at least 60: of 77 and 68, 68; at most 0.1: of 0.012 and 0.044, 0.044; no limit: the greatest, 3")
    assert datasheet.worst({"min": 60}, [77.0, 68.0]) == 68.0
    assert datasheet.worst({"max": 0.1}, [0.012, 0.044]) == 0.044
    assert datasheet.worst({}, [1.0, 3.0, 2.0]) == 3.0


def test_row_with_no_value(tmp_path):
    print("sndr: no value at every corner, for 'there is no [[bench]] named model yet'; trim_low: no value at "
          "ss_cold and ss_hot, never zero")
    lines = lines_of(CASE)
    sndr = lines["sndr, worst of 8 seeds"]
    assert sndr.values == {}
    assert datasheet.summary(sndr) == ("no value", "no value", "no value")
    assert sndr.reason == "there is no [[bench]] named model yet"
    assert [datasheet.corner_cell(lines["trim_low"], corner) for corner in ("tt", "ss_cold", "ss_hot", "ff_cold")] \
        == ["-1.49", "no value", "no value", "-1.45"]

    datasheet.generate(CASE, tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    assert "- sndr, worst of 8 seeds: no value at every corner. Reason: there is no [[bench]] named model yet." in text
    assert "- trim_low: no value at ss_cold, ss_hot. Reason: 2 of 4 runs gave no value" in text
    assert "- agree: no value at every corner." in text


def test_trim_transfer_known_answer():
    print("span_lo -1.5%, bit weights 0.1, 0.2, 0.4, 0.8, 1.6%: code 0 -1.5%, code 16 0.1%, code 31 1.6%")
    transfers, printed, left_out = datasheet.read_transfers(CASE, ["tt", "ss_cold"])
    values = transfers["tt"]
    assert values[0] == pytest.approx(-1.5)
    assert values[16] == pytest.approx(0.1)
    assert values[31] == pytest.approx(1.6)
    assert values[5] == pytest.approx(-1.5 + 0.1 + 0.4)
    assert printed["tt"]["trim_code"] == 15
    assert "ss_cold" in left_out and "ss_cold" not in transfers
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transfer(-1.5, [0.1, 0.2])


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    return struct.unpack(">II", head[16:24])


def test_datasheet_is_written_whole(tmp_path):
    print("datasheet.md: title, then the generated line naming signoff run signoff/rione.toml; the trim plot "
          "600 x 320 px; spectrum and settling left out with a line each")
    assert datasheet.main([str(CASE), str(tmp_path)]) == 0
    lines = (tmp_path / "datasheet.md").read_text().splitlines()
    assert lines[0] == "# Rione-trim datasheet"
    assert lines[2].startswith("Generated by rione/datasheet.py from `signoff run signoff/rione.toml`")
    assert "Do not edit it by hand" in lines[2]
    text = "\n".join(lines)
    assert "| vdd | supply |" in text and "| dn | digital output |" in text
    assert "Settling is left out" in text and "The spectrum is left out" in text
    assert ("The model's spectrum after trim is left out: the nominal die at tt has no model (the match run wrote "
            "no model.json; its log ends with 'trim_code = 15')") in text
    assert not list((tmp_path / "plots").glob("datasheet_model_*.png"))
    assert png_size(tmp_path / "plots" / "datasheet_trim.png") == (600, 320)
    assert not (tmp_path / "plots" / "datasheet_settle.png").exists()
    assert not [path for path in tmp_path.iterdir() if path.name.startswith(".datasheet-")]


def broken_runs(tmp_path):
    """Run folders that the generator must refuse, by what is wrong with them."""
    runs = {"missing run folder": tmp_path / "absent"}

    def variant(name, change):
        run = tmp_path / name.replace(" ", "_")
        shutil.copytree(CASE, run)
        change(run)
        runs[name] = run

    text = (CASE / "spec" / "values.csv").read_text()

    def values(replaced):
        return lambda run: (run / "spec" / "values.csv").write_text(replaced)

    def report(replaced):
        return lambda run: (run / "report.json").write_text(replaced)

    variant("missing values.csv", lambda run: (run / "spec" / "values.csv").unlink())
    variant("header of values.csv", values(text.replace("netlist", "net", 1)))
    variant("value not a number", values(text.replace("76.9", "7x6.9")))
    variant("unknown row", values(text + "gain,tt,60,dB,schematic\n"))
    variant("unknown corner", values(text + "pm_ota1,fs,70,deg,schematic\n"))
    variant("unreadable where", values(text + "pm_ota1,tt run 2,70,deg,schematic\n"))
    variant("short line", values(text + "pm_ota1,tt,70\n"))
    variant("wrong unit", values(text + "pm_ota1,tt,70,rad,schematic\n"))
    variant("missing report.json", lambda run: (run / "report.json").unlink())
    variant("report.json not JSON", report('{"name": "rione",'))
    variant("report.json without checks", report(json.dumps({"name": "rione", "verdict": "OPEN"})))
    log = Path("spec") / "match" / "tt" / "command.log"
    variant("garbled weight", lambda run: (run / log).write_text("weight_b0_pct = 0.1x\n"))
    return runs


def test_garbled_or_missing_input_fails(tmp_path):
    print("a missing run folder, a missing or garbled values.csv or report.json, a row that cannot be read and a "
          "garbled weight each exit 1 and leave the old datasheet as it was")
    out = tmp_path / "out"
    out.mkdir()
    (out / "datasheet.md").write_text("old\n")
    for name, run in broken_runs(tmp_path).items():
        print(f"  {name}")
        assert datasheet.main([str(run), str(out)]) == 1, name
        assert (out / "datasheet.md").read_text() == "old\n", name
        assert not (out / "plots").exists(), name
    assert datasheet.main([str(CASE)]) == 2


# The model's rows and curves, from the match runs' model.json files

MODEL_CASE = Path(__file__).parent / "cases" / "datasheet_model_run"


def model_copy(tmp_path):
    run = tmp_path / "model_run"
    shutil.copytree(MODEL_CASE, run)
    return run


def set_die(run, folder, **figures):
    """Change a die's figures in its model.json and in the lines its log printed."""
    path = run / "spec" / "match" / folder / "model.json"
    data = json.loads(path.read_text())
    data.update(figures)
    path.write_text(json.dumps(data))
    log = path.parent / "command.log"
    lines = [line for line in log.read_text().splitlines() if line.split(" = ")[0] not in figures]
    log.write_text("\n".join(lines + [f"{name} = {value}" for name, value in figures.items()]) + "\n")


def model_rows(text):
    """The model table's cells by row name."""
    start = text.index("### The model over every die")
    rows = [line.strip("|").split(" | ") for line in text[start:].splitlines() if line.startswith("| ")]
    return {row[0].strip(): [cell.strip() for cell in row] for row in rows[1:]}


def test_model_min_typical_max_in_both_orders(tmp_path):
    print("image_after of 4 dies: min -80.5 at ss_hot sample 2, typical -75.3, max -62 at tt sample 1, then the "
          "two swapped; sndr min 53.4 at -5 dBFS at ss_cold, max 57.1 at -3 dBFS at ss_hot sample 2")
    run = model_copy(tmp_path)
    for low, high in (("ss_hot_sample_2", "tt_sample_1"), ("tt_sample_1", "ss_hot_sample_2")):
        set_die(run, low, image_after_dbc=-80.5)
        set_die(run, high, image_after_dbc=-62.0)
        datasheet.generate(run, tmp_path / "out")
        rows = model_rows((tmp_path / "out" / "datasheet.md").read_text())
        name = {folder: folder.replace("_sample_", " sample ") for folder in (low, high)}
        assert rows["image_after"][2:8] == [f"-80.5 ({name[low]})", "-75.3", f"-62 ({name[high]})", "dBc", "4 of 36",
                                            "model"]
        assert rows["image_before"][2:5] == ["-66 (ss_cold)", "-60.1", "-55 (tt sample 1)"]
        assert rows["sndr, sndr_stretch"][2:5] == ["53.4 at -5 dBFS (ss_cold)", "56.2 at -3 dBFS",
                                                   "57.1 at -3 dBFS (ss_hot sample 2)"]


def test_model_rows_are_marked_model(tmp_path):
    print("figures table: image_after, image_before, sndr and sndr_stretch come from the model; match_after from "
          "the schematic")
    lines = lines_of(MODEL_CASE)
    for label in ("image_after, worst of 8 seeds", "image_before, worst of 8 seeds", "sndr, worst of 8 seeds",
                  "sndr_stretch, nominal circuit"):
        assert lines[label].source == "model", label
    assert lines["match_after, worst of 8 seeds"].source == "schematic"


def test_worst_die_in_both_orders(tmp_path):
    print("worst die by sndr_db: ss_cold (53.4) before tt sample 1 (55); with the two swapped, tt sample 1")
    run = model_copy(tmp_path)
    corners, rows = datasheet.read_limits("rione")
    dies, _ = datasheet.model_dies(run, rows, corners)
    assert datasheet.worst_die(dies).name == "ss_cold"
    set_die(run, "ss_cold", sndr_db=55.0)
    set_die(run, "tt_sample_1", sndr_db=53.4)
    dies, _ = datasheet.model_dies(run, rows, corners)
    assert datasheet.worst_die(dies).name == "tt sample 1"
    assert datasheet.worst_die([]) is None


def test_model_spectrum_known_answer(tmp_path):
    print("odd input gain 1% over the even one at the model code: image 20 log10(0.01/2) = -46.0 dBc, not the "
          "code-16 entry's -52 or the trim set's -72")
    run = model_copy(tmp_path)
    path = run / "spec" / "match" / "tt" / "model.json"
    data = json.loads(path.read_text())
    data["parameters_corner"]["15"]["ain"] = [0.2, 0.202]
    path.write_text(json.dumps(data))
    corners, rows = datasheet.read_limits("rione")
    dies, _ = datasheet.model_dies(run, rows, corners)
    frequency, power, sndr, image = datasheet.model_spectrum(datasheet.nominal_die(dies))
    assert image == pytest.approx(-46.0, abs=0.3)
    assert len(frequency) == 8192 // 2 + 1
    tone = np.argmin(abs(frequency - 8.1875e6))
    assert power[tone] == pytest.approx(-6.0, abs=0.3)


def test_model_curves_are_drawn(tmp_path):
    print("model case: spectrum, SNDR against level and image against code, 600 x 320 px each, captions naming "
          "the run and .noise; the dies without a model listed with their reason")
    assert datasheet.main([str(MODEL_CASE), str(tmp_path)]) == 0
    for name in ("datasheet_model_spectrum", "datasheet_model_sndr", "datasheet_model_image", "datasheet_trim"):
        assert png_size(tmp_path / "plots" / f"{name}.png") == (600, 320), name
    text = (tmp_path / "datasheet.md").read_text()
    assert "sndr_by_level of spec/match/tt/model.json (the nominal die at tt) and spec/match/ss_cold/model.json" in text
    assert text.count("an estimate from .noise") >= 4
    assert "tt sample 2: the match run wrote no model.json; its log ends with 'trim_code = 16'" in text
    assert "ss_hot sample 3: the match run failed: ngspice failed on corner_held" in text
    assert "tt samples 3 to 8, ss_cold samples 1 to 8, ss_hot, ss_hot sample 1, ss_hot samples 4 to 8" in text


def test_missing_model_is_said(tmp_path):
    print("tt's model.json gone: read_model raises; the datasheet says the curves are left out and why")
    run = model_copy(tmp_path)
    (run / "spec" / "match" / "tt" / "model.json").unlink()
    corners, _ = datasheet.read_limits("rione")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_model(run / "spec" / "match" / "tt", "tt", None, corners[0])
    datasheet.generate(run, tmp_path / "out")
    text = (tmp_path / "out" / "datasheet.md").read_text()
    reason = "the nominal die at tt has no model (the match run wrote no model.json; its log ends with 'model_cpu_s = 21.4')"
    assert f"The model's spectrum after trim is left out: {reason}" in text
    assert f"The model's image against trim code is left out: {reason}" in text
    assert f"Left out of the SNDR plot: {reason}" in text
    assert "| 53.4 at -5 dBFS (ss_cold) | no value (nominal die at tt left out) |" in text


def test_parameters_from_dict_round_trip():
    print("Parameters -> dict -> Parameters is the same; a missing field or a string is refused")
    parameters = datasheet.model.Parameters(ain=(0.2, 0.201), noise1=1e-4)
    values = {key: list(value) if isinstance(value, tuple) else value
              for key, value in dataclasses.asdict(parameters).items()}
    assert datasheet.parameters_from_dict(values, "p") == parameters
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.parameters_from_dict({key: value for key, value in values.items() if key != "noise2"}, "p")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.parameters_from_dict(values | {"g": "0.008"}, "p")
    with pytest.raises(datasheet.DatasheetError, match="list of 2"):
        datasheet.parameters_from_dict(values | {"skew": [0.0]}, "p")


def garbled_models(tmp_path):
    """Model run folders that the generator must refuse, by what is wrong with their model.json."""
    runs = {}

    def variant(name, folder, change):
        run = tmp_path / name.replace(" ", "_")
        shutil.copytree(MODEL_CASE, run)
        path = run / "spec" / "match" / folder / "model.json"
        data = json.loads(path.read_text())
        path.write_text(change(data) if callable(change) else change)
        runs[name] = run

    def edited(edit):
        def change(data):
            edit(data)
            return json.dumps(data)
        return change

    variant("not JSON", "tt", '{"corner": "tt",')
    variant("no sndr_by_level", "ss_hot_sample_2", edited(lambda data: data.pop("sndr_by_level")))
    variant("no noise2", "tt_sample_1", edited(lambda data: data["parameters_trim"].pop("noise2")))
    variant("no entry at the model code", "tt", edited(lambda data: data["parameters_corner"].pop("15")))
    variant("code 31 missing", "ss_cold", edited(lambda data: data["image_by_code_dbc"].pop("31")))
    variant("sndr not finite", "ss_cold", edited(lambda data: data.update(sndr_db=float("nan"))))
    variant("code out of range", "tt", edited(lambda data: data.update(model_code=32)))
    variant("wrong supply", "ss_cold", edited(lambda data: data.update(vdd=1.8)))
    variant("wrong corner", "ss_cold", edited(lambda data: data.update(corner="tt")))
    variant("seed on the nominal die", "tt", edited(lambda data: data.update(seed="1")))
    variant("levels fall", "tt", edited(lambda data: data["sndr_by_level"].reverse()))
    variant("log contradicts", "tt", edited(lambda data: data.update(sndr_db=50.0)))
    return runs


def test_garbled_model_json_fails(tmp_path):
    print("a model.json that is not JSON, lacks a key, a field, a code or a number, names another die or "
          "corner, or that its log contradicts: exit 1, the old datasheet left as it was")
    out = tmp_path / "out"
    out.mkdir()
    (out / "datasheet.md").write_text("old\n")
    for name, run in garbled_models(tmp_path).items():
        print(f"  {name}")
        assert datasheet.main([str(run), str(out)]) == 1, name
        assert (out / "datasheet.md").read_text() == "old\n", name
        assert not (out / "plots").exists(), name


def test_project_rows_stand_beside_the_locked_ones(tmp_path, monkeypatch):
    print("signoff/rione.toml's own rows (skew_image, quant_levels) are read and marked the "
          "project's, the locked rows (sndr) are not; a configuration that is not TOML fails")
    _, rows = datasheet.read_limits("rione")
    by_name = {row["name"]: row for row in rows}
    assert by_name["skew_image"]["project"] and by_name["quant_levels"]["project"]
    assert not by_name["sndr"].get("project")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rione.limits.toml").write_text((datasheet.ROOT / "signoff" / "rione.limits.toml").read_text())
    (tmp_path / "signoff" / "rione.toml").write_text("[[spec]\nname = ")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits("rione")
