# Datasheet generator

import json
import shutil
import struct
from pathlib import Path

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
    assert "The model bench is not built" in text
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
