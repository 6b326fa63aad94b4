# SNDR against input level

import json
import shutil
from pathlib import Path

import pytest

from rione import datasheet, sweep

CASE = Path(__file__).parent / "cases" / "datasheet_model_run"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def level_table(text):
    """SNDR by level for each swept die, from the document's level table."""
    part = text[text.index("## SNDR at each level"):text.index("## Dies left out")]
    rows = [[cell.strip() for cell in line.strip("|").split(" | ")] for line in part.splitlines()
            if line.startswith("| ")]
    header = rows[0]
    table = {name: {} for name in header[1:]}
    for cells in rows[1:]:
        for name, value in zip(header[1:], cells[1:]):
            table[name][float(cells[0])] = float(value)
    return table


def test_sweep_known_answer(tmp_path):
    print("nominal die at tt, model code 15: peak 55 to 60 dB at -6 to 0 dBFS, SNDR rising 1 dB a dB at low level "
          "(-40 to -30 dBFS: 8 to 13 dB); worst die ss_cold, 5 dB or more below at -3 dBFS; 64 levels, -60 to +3")
    out = tmp_path / "docs"
    assert sweep.main([str(CASE), str(out)]) == 0
    text = (out / "sweep-sndr.md").read_text()
    curves = level_table(text)
    assert list(curves) == ["tt (dB)", "ss_cold (dB)"]
    nominal, worst = curves["tt (dB)"], curves["ss_cold (dB)"]
    assert list(nominal) == [float(level) for level in range(-60, 4)]
    top = max(nominal, key=nominal.get)
    assert 55 <= nominal[top] <= 60 and -6 <= top <= 0
    assert 8 <= nominal[-30.0] - nominal[-40.0] <= 13
    assert nominal[-3.0] - worst[-3.0] >= 5
    assert "| tt (nominal die) | 1.8 V, 27 C | 15 |" in text
    assert "| ss_cold (worst die) | 1.71 V, -20 C | 15 |" in text
    assert "`make sweep RUN=" in text and "`signoff run signoff/rione.toml`" in text
    assert "an estimate from .noise" in text and "model's" in text
    assert (out / "plots" / "sweep_sndr.png").stat().st_size > 1000


def test_sweep_at_the_model_code(tmp_path):
    print("tt's code-16 entry holds 0.5% mismatch (image -52 dBc in band); at model code 15 the peak stays above "
          "55 dB, and with the model code set to 16 it falls below 53")
    run = copy_case(tmp_path)
    corners, rows = datasheet.read_limits("rione")
    dies, _ = datasheet.model_dies(run, rows, corners)
    levels = [-6.0, -3.0]
    assert max(sweep.curve(datasheet.nominal_die(dies), levels)) > 55
    path = run / "spec" / "match" / "tt" / "model.json"
    data = json.loads(path.read_text())
    data["model_code"] = 16
    path.write_text(json.dumps(data))
    (path.parent / "command.log").write_text("model_code = 16\n")
    dies, _ = datasheet.model_dies(run, rows, corners)
    assert max(sweep.curve(datasheet.nominal_die(dies), levels)) < 53


def test_worst_die_in_both_orders(tmp_path):
    print("sndr_db ss_cold 53.4, tt sample 1 55: ss_cold swept as the worst; values swapped: tt sample 1")
    run = copy_case(tmp_path)
    for worst, other in (("ss_cold", "tt_sample_1"), ("tt_sample_1", "ss_cold")):
        for folder, value in ((worst, 53.4), (other, 55.0)):
            path = run / "spec" / "match" / folder / "model.json"
            data = json.loads(path.read_text())
            data["sndr_db"] = value
            path.write_text(json.dumps(data))
            log = path.parent / "command.log"
            log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                                   if not line.startswith("sndr_db")) + f"sndr_db = {value}\n")
        sweep.generate(run, tmp_path / "docs", levels=[-3.0])
        text = (tmp_path / "docs" / "sweep-sndr.md").read_text()
        name = worst.replace("_sample_", " sample ")
        assert f"have a model.json: {name}." in text
        assert f"| {name} (worst die) |" in text


def test_every_die_left_out_is_listed(tmp_path):
    print("36 dies, 4 with a model: the other 32 listed, each with its reason (failed run, no model.json, no folder)")
    sweep.generate(CASE, tmp_path, levels=[-3.0])
    text = (tmp_path / "sweep-sndr.md").read_text()
    listed = text[text.index("## Dies left out"):]
    rows = [line for line in listed.splitlines() if line.startswith("| ") and not line.startswith("| Die")]
    assert len(rows) == 32
    assert "| ss_hot sample 3 | the match run failed: ngspice failed on corner_held" in listed
    assert "| tt sample 2 | the match run wrote no model.json; its log ends with 'trim_code = 16' |" in listed
    assert "| ff_cold sample 8 | no run folder |" in listed


def test_missing_or_garbled_input_fails(tmp_path):
    print("no run folder, no report.json, tt's model.json missing or garbled: exit 1 and nothing written")
    cases = {"no run folder": tmp_path / "absent"}

    def variant(name, change):
        run = tmp_path / name.replace(" ", "_")
        shutil.copytree(CASE, run)
        change(run)
        cases[name] = run

    model = Path("spec") / "match" / "tt" / "model.json"
    variant("no report.json", lambda run: (run / "report.json").unlink())
    variant("tt model.json missing", lambda run: (run / model).unlink())
    variant("tt model.json garbled", lambda run: (run / model).write_text('{"corner": "tt"}'))
    variant("worst die garbled", lambda run: (run / "spec" / "match" / "ss_cold" / "model.json").write_text("[]"))
    out = tmp_path / "docs"
    for name, run in cases.items():
        print(f"  {name}")
        assert sweep.main([str(run), str(out)]) == 1, name
        assert not (out / "sweep-sndr.md").exists(), name
        assert not (out / "plots").exists(), name
    assert sweep.main([str(CASE)]) == 2


def test_peak_of_equal_values():
    print("peak of 50, 57, 57, 40 at -9..-6 dBFS: 57 at -8, the lower of the tied levels")
    assert sweep.peak([-9.0, -8.0, -7.0, -6.0], [50.0, 57.0, 57.0, 40.0]) == (-8.0, 57.0)
    assert sweep.peak([-9.0, -8.0], [58.0, 57.0]) == (-9.0, 58.0)
    with pytest.raises(ValueError):
        sweep.peak([], [])
