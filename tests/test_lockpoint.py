import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lockpoint  # noqa: E402


def linear_bank(top=8.8e9, step=45e6):
    visited = []

    def frequency(code):
        visited.append(code)
        return top - step * code

    return frequency, visited


def test_search_finds_the_nearest_band():
    frequency, visited = linear_bank()
    code, measured = lockpoint.band_search(frequency, 8.0e9)
    # band 17 is 35 MHz above and band 18 10 MHz below
    assert code == 18
    assert visited[:5] == [16, 24, 20, 18, 17]
    assert len(visited) == len(set(visited)) == len(measured)


def test_search_measures_the_unvisited_neighbour():
    frequency, visited = linear_bank()
    # every trial is rejected, so band 0 is measured in a sixth window against band 1
    code, measured = lockpoint.band_search(frequency, 8.79e9)
    assert visited == [16, 8, 4, 2, 1, 0]
    assert code == 0


@pytest.mark.parametrize("target, expected", [(8.014e9, 17), (8.011e9, 18)])
def test_nearer_band_wins_in_either_order(target, expected):
    frequency, _ = linear_bank()
    assert lockpoint.band_search(frequency, target)[0] == expected


def test_tie_goes_to_the_neighbour():
    measured = {17: 8.02e9, 18: 7.98e9}
    assert lockpoint.nearer(measured, 17, 18, 8.0e9) == 18
    assert lockpoint.nearer(measured, 18, 17, 8.0e9) == 17


def test_target_above_every_band_gives_code_0():
    frequency, _ = linear_bank()
    assert lockpoint.band_search(frequency, 9.5e9)[0] == 0


def test_target_below_every_band_gives_code_31():
    frequency, visited = linear_bank()
    assert lockpoint.band_search(frequency, 7.0e9)[0] == 31
    assert len(visited) == 5


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -8e9, 0.0, "8e9", None])
def test_garbled_frequency_fails(bad):
    with pytest.raises(lockpoint.LockError):
        lockpoint.band_search(lambda code: bad if code == 24 else 8.8e9 - 45e6 * code, 8.0e9)


def test_crossing_and_slope_known_answer():
    low, high = (0.575, 8.0e9 - 8.25e6), (0.625, 8.0e9 + 8.25e6)
    assert lockpoint.slope(low, high) == pytest.approx(330e6)
    assert lockpoint.crossing(low, high, 8.0e9) == pytest.approx(0.6)
    assert lockpoint.crossing(low, high, 8.00825e9) == pytest.approx(0.625)


def test_crossing_in_either_order():
    low, high = (0.5, 7.95e9), (0.6, 8.0e9)
    assert lockpoint.crossing(low, high, 7.99e9) == pytest.approx(0.58)
    assert lockpoint.crossing(high, low, 7.99e9) == pytest.approx(0.58)


def test_slope_rejects_falling_frequency_and_swapped_points():
    with pytest.raises(lockpoint.LockError):
        lockpoint.slope((0.5, 8.0e9), (0.55, 7.99e9))
    with pytest.raises(lockpoint.LockError):
        lockpoint.slope((0.55, 8.01e9), (0.5, 8.0e9))


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_slope_and_crossing_reject_non_finite(bad):
    with pytest.raises(lockpoint.LockError):
        lockpoint.slope((0.5, bad), (0.55, 8.0e9))
    with pytest.raises(lockpoint.LockError):
        lockpoint.crossing((0.5, 8.0e9), (bad, 8.01e9), 8.0e9)


def test_flat_band_has_no_crossing():
    with pytest.raises(lockpoint.LockError):
        lockpoint.crossing((0.5, 8.0e9), (0.55, 8.0e9), 8.0e9)


@pytest.mark.parametrize("voltage", [0.02, 1.19])
def test_lock_voltage_outside_the_range_fails(voltage):
    with pytest.raises(lockpoint.LockError):
        lockpoint.inside(voltage, 1.2)
    assert lockpoint.inside(0.6, 1.2) == 0.6
