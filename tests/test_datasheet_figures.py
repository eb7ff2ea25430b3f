import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_figures_are_read_from_the_log():
    found = datasheet_figures.read_log(CASES / "vco" / "typ" / "command.log")
    assert found == {"fmin_ghz": 7.29, "fmax_ghz": 8.85, "cpu_s": 250.0}


def test_a_log_without_figures_fails():
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.read_log(CASES / "garbled" / "typ" / "command.log")


def test_a_missing_run_is_said_and_never_a_number():
    figures = datasheet_figures.runs(CASES)
    assert datasheet_figures.value(figures, "vco", "typ", "fmax_ghz") == "8.85"
    assert datasheet_figures.value(figures, "vco", "slow", "fmax_ghz") == "not run"
    assert datasheet_figures.value(figures, "vco", "typ", "overlap_pct") == "not printed"


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.runs(tmp_path)
