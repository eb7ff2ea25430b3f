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


def write_bands(spec, corner, frequencies):
    folder = spec / "vco" / corner
    folder.mkdir(parents=True)
    rows = "\n".join(f"{code},{low:.6e},{high:.6e}" for code, (low, high) in enumerate(frequencies))
    (folder / "bands.csv").write_text("# code,0.250,0.950\n" + rows + "\n")


def test_band_table_keeps_each_corner_and_end_apart(tmp_path):
    for index, corner in enumerate(datasheet_figures.CORNERS):
        write_bands(tmp_path, corner, [(7e9 + index * 1e8 + code * 1e6, 7.2e9 + index * 1e8 + code * 1e6) for code in range(32)])
    text = datasheet_figures.band_table(tmp_path)
    assert "typ, 0.25 V" in text and "fast, 0.95 V" in text
    first = text.split("   * - 0\n")[1].split("   * - 1\n")[0]
    assert [line.split("- ")[1] for line in first.splitlines()] == ["7.000", "7.200", "7.100", "7.300", "7.200", "7.400"]


def test_band_table_refuses_a_short_table(tmp_path):
    for corner in datasheet_figures.CORNERS:
        write_bands(tmp_path, corner, [(7e9, 7.2e9)] * 31)
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.band_table(tmp_path)


def test_drawn_figures_must_all_be_there(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"cdac_bank.area_um2": 8678.1}}')
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.drawn_figures(tmp_path)
