from pathlib import Path

import pytest

from model.logic_timing import LogicTimingError, parse, read

CASES = Path(__file__).parent / "cases"


def test_reads_every_constant_in_its_literal_form():
    timing = read(CASES / "txpll_pkg_good.sv")
    assert timing.StartupCycles == 256
    assert timing.GapReadCycles == 4
    assert timing.SettleCycles == 16
    assert timing.WindowCycles == 256
    assert timing.LockTimeoutCycles == 512
    assert timing.ResetTrimCode == 4
    assert timing.LossFbCycles == 6 and timing.ReturnFbCycles == 8


@pytest.mark.parametrize("name", ["txpll_pkg_garbled.sv", "txpll_pkg_missing.sv", "txpll_pkg_truncated.sv",
                                  "txpll_pkg_absent.sv"])
def test_a_garbled_or_missing_package_fails(name):
    with pytest.raises(LogicTimingError):
        read(CASES / name)


def good_text():
    return (CASES / "txpll_pkg_good.sv").read_text()


@pytest.mark.parametrize("old, new", [
    ("LossFbCycles = 6;", "LossFbCycles = 3'd9;"),
    ("LossFbCycles = 6;", "LossFbCycles = 'b102;"),
    ("LossFbCycles = 6;", "LossFbCycles = 0;"),
    ("ResetBandCode = 16;", "ResetBandCode = 32;"),
    ("GapReadCycles = 3'd4;", "GapReadCycles = 32;"),
    ("GapReadCycles = 3'd4;", "GapReadCycles = 0;"),
    ("CountTolerance = 3;", "CountTolerance = 3;\n  localparam int CountTolerance = 4;"),
    ("package txpll_pkg;", "package other_pkg;"),
])
def test_an_impossible_value_fails(old, new):
    text = good_text()
    assert old in text
    with pytest.raises(LogicTimingError):
        parse(text.replace(old, new))


def test_a_commented_out_constant_counts_as_missing():
    with pytest.raises(LogicTimingError):
        parse(good_text().replace("  localparam int LockCycles = 32;", "  // localparam int LockCycles = 32;"))


def test_a_missing_gap_read_fails():
    with pytest.raises(LogicTimingError):
        parse(good_text().replace("  localparam int GapReadCycles = 3'd4;\n", ""))


def test_the_project_package_reads():
    timing = read()
    assert timing.WindowCycles > 0 and timing.TargetCount > timing.CountTolerance
    assert timing.StartupCycles == 256
