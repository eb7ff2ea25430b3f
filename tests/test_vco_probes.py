import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import vco  # noqa: E402

FLAT = ROOT / "tests" / "cases" / "bank" / "flat.spice"


def test_schematic_plates_are_named_by_the_unit():
    assert vco.switch_plates(ROOT / "circuits" / "cdac_bank.spice", "xb0u0", "b0") == ("xbank.xb0u0.a", "xbank.xb0u0.b")


def test_flat_plates_are_found_through_the_switch_not_the_inverter():
    assert vco.switch_plates(FLAT, "xt0u0", "t0") == ("xbank.net_1", "xbank.net_2")


def test_flat_plates_keep_the_switch_terminal_order():
    assert vco.switch_plates(FLAT, "xb0u0", "b0") == ("xbank.net_4", "xbank.net_3")


def test_a_line_with_no_switch_between_plates_fails():
    with pytest.raises(vco.BenchError):
        vco.switch_plates(FLAT, "xb1u0", "b1")


def test_a_netlist_without_the_bank_fails():
    with pytest.raises(vco.BenchError):
        vco.switch_plates(ROOT / "circuits" / "coil.lib", "xb0u0", "b0")
