import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import reduce_bank  # noqa: E402

UNIT = (ROOT / "tests" / "cases" / "reduce" / "unit.spice").read_text()


def test_a_floating_net_becomes_its_two_capacitors_in_series():
    netlist, _ = reduce_bank.reduce(UNIT)
    assert "body" not in netlist.coupling
    assert netlist.coupling["outp"]["vss"] == pytest.approx(1e-15 * 3e-15 / 4e-15)


def test_three_segments_become_one_resistor_of_their_length():
    netlist, _ = reduce_bank.reduce(UNIT)
    resistors = [device for device in netlist.devices if device["model"] == "rhigh"]
    assert len(resistors) == 1
    assert resistors[0]["nodes"] == ["a", "bias", "vss"]
    assert reduce_bank.number(resistors[0]["parameters"]["l"]) == pytest.approx(18e-6)


def test_inner_capacitance_reaches_the_plate_by_the_square_of_its_distance_from_the_far_end():
    netlist, _ = reduce_bank.reduce(UNIT)
    # m1 a third and m2 two thirds of the way from the plate
    plate = 2e-15 + 3e-15 * (2 / 3) ** 2 + 3e-15 * (1 / 3) ** 2
    assert netlist.coupling["a"]["vss"] == pytest.approx(plate)
    assert netlist.coupling["bias"]["vss"] == pytest.approx(6e-15 - (plate - 2e-15))


def test_total_capacitance_to_the_rest_is_kept_apart_from_the_floating_net():
    netlist, before = reduce_bank.reduce(UNIT)
    assert before == pytest.approx(12e-15)
    assert netlist.capacitance() == pytest.approx(8e-15 + 0.75e-15)


def test_the_reduced_text_reads_back_the_same():
    netlist, _ = reduce_bank.reduce(UNIT)
    again = reduce_bank.Netlist(netlist.text())
    assert again.capacitance() == pytest.approx(netlist.capacitance())
    assert len(again.devices) == len(netlist.devices) == 3


def test_fingers_become_one_device_with_their_junctions_on_the_right_sides():
    netlist, _ = reduce_bank.reduce(UNIT)
    switch = next(device for device in netlist.devices if device["model"] == "sg13_lv_nmos")
    assert switch["nodes"] == ["a", "on", "b", "vss"]
    values = {name: reduce_bank.number(switch["parameters"][name]) for name in ("w", "as", "ad", "ps", "pd")}
    # the drain is a: the first finger's drain and the second's source
    assert values == pytest.approx({"w": 4e-6, "ad": 0.38e-12 + 0.38e-12, "as": 0.68e-12 + 0.38e-12,
                                    "pd": 2.38e-6 + 2.38e-6, "ps": 4.68e-6 + 2.38e-6})
    assert switch["parameters"]["ng"] == "2"


def test_an_unread_line_fails():
    with pytest.raises(reduce_bank.ReduceError):
        reduce_bank.reduce(UNIT.replace("C4 body vss 3e-15", "L4 body vss 1n"))


def test_a_garbled_value_fails():
    with pytest.raises(reduce_bank.ReduceError):
        reduce_bank.reduce(UNIT.replace("C0 a vss 2e-15", "C0 a vss two"))


def test_segments_of_unequal_width_fail():
    with pytest.raises(reduce_bank.ReduceError):
        reduce_bank.reduce(UNIT.replace("X3 m2 m1 vss rhigh l=6u w=0.5u", "X3 m2 m1 vss rhigh l=6u w=1u"))


def test_a_ring_of_segments_fails():
    ring = UNIT.replace("X4 m2 bias vss rhigh", "X4 m2 a vss rhigh").replace("X2 a m1", "X2 m3 m1").replace(
        "X4 m2 a", "X4 m2 m3")
    with pytest.raises(reduce_bank.ReduceError):
        reduce_bank.reduce(ring)


def test_capacitance_to_a_quiet_port_moves_to_ground_and_the_tank_keeps_its_own():
    netlist, _ = reduce_bank.reduce(UNIT.replace("C0 a vss 2e-15", "C0 a vss 2e-15\nC5 a on 1e-15\nC6 a outp 0.5e-15"))
    assert "on" not in netlist.coupling.get("a", {})
    assert netlist.coupling["a"]["outp"] == pytest.approx(0.5e-15)
    assert netlist.coupling["a"]["vss"] == pytest.approx(3e-15 + 3e-15 * (2 / 3) ** 2 + 3e-15 * (1 / 3) ** 2)


def test_without_a_ground_port_the_quiet_nets_have_nowhere_to_go():
    with pytest.raises(reduce_bank.ReduceError):
        reduce_bank.reduce(UNIT.replace(".subckt unit outp on bias vss", ".subckt unit outp on bias gnd"))


def test_a_coupling_under_an_attofarad_goes_to_ground_at_both_ends():
    netlist, _ = reduce_bank.reduce(UNIT.replace("C0 a vss 2e-15", "C0 a vss 2e-15\nC5 a outp 0.4e-18\nC6 b outp 3e-18"))
    reference, _ = reduce_bank.reduce(UNIT.replace("C0 a vss 2e-15", "C0 a vss 2e-15\nC6 b outp 3e-18"))
    assert "outp" not in netlist.coupling["a"]
    assert netlist.coupling["b"]["outp"] == pytest.approx(3e-18)
    assert netlist.coupling["a"]["vss"] == pytest.approx(reference.coupling["a"]["vss"] + 0.4e-18, rel=1e-9)
    assert netlist.coupling["outp"]["vss"] == pytest.approx(reference.coupling["outp"]["vss"] + 0.4e-18, rel=1e-9)
