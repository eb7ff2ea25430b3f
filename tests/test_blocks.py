import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402
from txpll.waveform import WaveformError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_filter_fit_recovers_the_network():
    fit = blocks.fit_filter(CASES / "filter_design.txt")
    assert fit.r == pytest.approx(6.7e3, rel=1e-3)
    assert fit.c1 == pytest.approx(28e-12, rel=1e-3)
    assert fit.c2 == pytest.approx(1.6e-12, rel=1e-3)


def test_a_network_that_is_not_r_c1_c2_fails():
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(CASES / "filter_lossy_c2.txt")


@pytest.mark.parametrize("name", ["filter_nan.txt", "filter_absent.txt"])
def test_a_garbled_filter_run_fails(name):
    with pytest.raises(WaveformError):
        blocks.fit_filter(CASES / name)


@pytest.mark.parametrize("level, high", [(1.19, True), (0.01, False)])
def test_comparison_reads_logic_levels(level, high):
    assert blocks.comparison(level, 1.2, "case") is high


@pytest.mark.parametrize("level", [0.6, float("nan")])
def test_an_undecided_comparison_fails(level):
    with pytest.raises(blocks.BlockError):
        blocks.comparison(level, 1.2, "case")


@pytest.mark.parametrize("code", range(8))
def test_trim_levels_set_the_bits_of_the_code(code):
    levels = blocks.trim_levels(code, 1.2)
    assert 4 * levels["vtrim2"] + 2 * levels["vtrim1"] + levels["vtrim0"] == pytest.approx(1.2 * code)


def test_pump_currents_are_read_at_the_lock_voltage_and_only_inside_the_sweep():
    vctrl = np.linspace(0.25, 0.95, 71)
    pump = blocks.Pump(vctrl, 200e-6 + 20e-6 * vctrl, 230e-6 - 10e-6 * vctrl)
    up, dn = pump.at(0.5)
    assert up == pytest.approx(210e-6) and dn == pytest.approx(225e-6)
    with pytest.raises(blocks.BlockError):
        pump.at(1.0)


def test_splits_move_rsil_and_rppd_apart():
    a, b = blocks.SPLITS["split_a"], blocks.SPLITS["split_b"]
    assert a["rsh_rsil"] < 7.0 < b["rsh_rsil"]
    assert a["rsh_rppd"] > 260.0 > b["rsh_rppd"]
    assert blocks.resistor_lines("corner") == []
    assert blocks.resistor_lines("split_a")[-1] == "reset"
