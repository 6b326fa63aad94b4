# Crossed-corner record

from pathlib import Path

import pytest

from rione import crossed

CASES = Path(__file__).parent / "cases" / "crossed"


def test_figures_of_deck_and_post_script():
    print("figures of run.log and post.log, internal time points left out")
    found = crossed.figures(CASES / "ok", "gap_ns=0.82, and 2 more")
    assert found == {"ph_gap_ns": "0.82", "skew_ps": "4.5", "pm2_deg": "85.4"}


def test_a_failed_run_is_recorded_as_failed():
    print("a run that signoff reports as an ngspice failure reads as failed, with its reason")
    found = crossed.figures(CASES / "ok", "ngspice: Timestep too small; see build/x/run.log")
    assert found == {"failed": "ngspice: Timestep too small"}


def test_a_run_without_figures_fails():
    print("a log with no figure is an error, never an empty row")
    with pytest.raises(ValueError):
        crossed.figures(CASES / "empty", "something")
    with pytest.raises(ValueError):
        crossed.figures(CASES / "missing", "something")
