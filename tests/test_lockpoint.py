import sys
from pathlib import Path
from types import SimpleNamespace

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


class LineSession:
    """A tank whose frequency is a straight line in vctrl, with its runs counted."""

    def __init__(self, frequency_at_zero, gain, supply=1.2):
        self.frequency_at_zero, self.gain, self.supply, self.runs = frequency_at_zero, gain, supply, []

    def oscillate(self, code, vctrl):
        self.runs.append(vctrl)
        return SimpleNamespace(vctrl=vctrl, frequency=self.frequency_at_zero + self.gain * vctrl)


@pytest.mark.parametrize("estimate", [0.52, 0.70])
def test_gain_at_lock_finds_the_crossing_and_its_slope(estimate):
    session = LineSession(8e9 - 300e6 * 0.61, 300e6)
    gain = lockpoint.gain_at_lock(session, 17, estimate)
    assert gain.vctrl == pytest.approx(0.61, abs=1e-6)
    assert gain.kvco == pytest.approx(300e6, rel=1e-6)
    assert abs(session.runs[-1] + session.runs[-2] - 2 * 0.61) <= 0.025


def test_a_crossing_beyond_the_range_is_extrapolated_from_its_end():
    session = LineSession(8e9 - 300e6 * 1.30, 300e6)
    gain = lockpoint.gain_at_lock(session, 17, 0.9)
    assert gain.vctrl == pytest.approx(1.30, abs=1e-6)
    assert max(session.runs) <= session.supply - lockpoint.EDGE + 1e-9


def test_a_falling_tuning_curve_fails():
    with pytest.raises(lockpoint.LockError):
        lockpoint.gain_at_lock(LineSession(8.2e9, -300e6), 17, 0.6)


class BankSession(LineSession):
    """Bands 45 MHz apart at mid-range, each a straight line in vctrl."""

    def oscillate(self, code, vctrl):
        self.runs.append((code, vctrl))
        frequency = 8.8e9 - 45e6 * code + self.gain * (vctrl - 0.6)
        return SimpleNamespace(code=code, vctrl=vctrl, frequency=frequency, swing=0.9, supply_current=5e-3,
                               tail_current=4e-3)

    def cpu_seconds(self):
        return 0.0

    @property
    def count(self):
        return len(self.runs)


def test_locate_searches_the_bands_then_places_one_pair_at_the_lock():
    session = BankSession(0.0, 300e6)
    point = lockpoint.locate(session, 8.0e9, vctrl=0.58)
    # band 18 reads 10 MHz below the target at mid-range, so it locks 33 mV above
    assert point.code == 18
    assert point.vctrl == pytest.approx(0.6 + 10e6 / 300e6, abs=1e-6)
    assert point.kvco == pytest.approx(300e6, rel=1e-6)
    # five trials at the search voltage, one run at the estimate, one pair
    assert point.runs == len(session.runs) == 8
    assert all(vctrl == 0.58 for _, vctrl in session.runs[:5])
    assert [vctrl for _, vctrl in session.runs[-2:]] == pytest.approx([point.vctrl - 0.025, point.vctrl + 0.025], abs=1e-6)


def test_locate_fails_a_lock_outside_the_control_range():
    session = BankSession(0.0, 10e6)
    with pytest.raises(lockpoint.LockError):
        lockpoint.locate(session, 8.0e9, vctrl=0.6)


class MovingSession(LineSession):
    """A tank whose crossing moves by 40 mV from each pair to the next."""

    def oscillate(self, code, vctrl):
        self.runs.append(vctrl)
        shift = 0.04 * ((len(self.runs) + 1) // 2)
        return SimpleNamespace(vctrl=vctrl, frequency=8e9 + self.gain * (vctrl - 0.5 - shift))


def test_the_pair_gives_up_after_its_tries():
    session = MovingSession(0.0, 300e6)
    with pytest.raises(lockpoint.LockError, match="tries"):
        lockpoint.pair_at_lock(session, 17, 0.5, 8e9, lambda voltage: voltage)
    assert len(session.runs) == 2 * lockpoint.TRIES
