import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import dividers  # noqa: E402

VDD = 1.2
COMMON = 0.576
LOG = "Circuit: divider chain\ntank_cm = 5.7606248714e-01\nReset re-loads circuit divider chain\n"


def started(plus, minus):
    return {"tankp": np.array([plus, plus - 0.01]), "tankn": np.array([minus, minus + 0.01])}


def test_common_mode_is_read_from_the_operating_point():
    assert dividers.tank_common_mode(LOG, VDD) == pytest.approx(0.5760625, abs=1e-7)


@pytest.mark.parametrize("text", ["", "Circuit: divider chain\n", "tank_cm = nan\n", "tank_cm = \n",
                                  "tank_cm = -2.0e-02\n", "tank_cm = 1.3\n"])
def test_a_missing_or_impossible_common_mode_fails(text):
    with pytest.raises(dividers.DividerError):
        dividers.tank_common_mode(text, VDD)


def test_a_start_either_side_of_the_common_mode_passes():
    dividers.check_start(started(COMMON + dividers.KICK, COMMON - dividers.KICK), COMMON)


@pytest.mark.parametrize("plus, minus", [
    (COMMON - dividers.KICK, COMMON + dividers.KICK),
    (COMMON + dividers.KICK / 2, COMMON - dividers.KICK / 2),
    (COMMON + 2 * dividers.KICK, COMMON - 2 * dividers.KICK),
    (COMMON + dividers.KICK + 0.01, COMMON - dividers.KICK + 0.01),
    (VDD / 2 + dividers.KICK, VDD / 2 - dividers.KICK),
    (COMMON, COMMON),
    (np.nan, COMMON - dividers.KICK),
])
def test_a_start_that_is_swapped_scaled_shifted_or_missing_fails(plus, minus):
    with pytest.raises(dividers.DividerError):
        dividers.check_start(started(plus, minus), COMMON)


def tank(amplitude, stop=25e-9, frequency=9.8e9):
    time = np.arange(0, stop, 1 / (50 * frequency))
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


def test_a_steady_swing_reads_no_change():
    time, differential = tank(lambda time: np.full_like(time, 0.78))
    assert dividers.swing_change(time, differential, dividers.SETTLE) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.78, 0.70), (0.70, 0.78)])
def test_a_swing_that_steps_reads_its_change_between_halves(first, second):
    time, differential = tank(lambda time: np.where(time < (dividers.SETTLE + time[-1]) / 2, first, second))
    change = dividers.swing_change(time, differential, dividers.SETTLE)
    assert change == pytest.approx((second - first) / second, rel=0.01)


def test_a_dying_tank_is_outside_the_limit_and_a_settled_one_inside():
    time, dying = tank(lambda time: 0.6 * np.exp(-time / 40e-9))
    time, steady = tank(lambda time: 0.78 * np.exp(-time / 4e-6))
    assert dividers.swing_change(time, dying, dividers.SETTLE) < -dividers.SWING_DRIFT
    assert abs(dividers.swing_change(time, steady, dividers.SETTLE)) < dividers.SWING_DRIFT


@pytest.mark.parametrize("start", [30e-9, 25e-9])
def test_a_window_past_the_run_fails(start):
    time, differential = tank(lambda time: np.full_like(time, 0.78))
    with pytest.raises(dividers.DividerError):
        dividers.swing_change(time, differential, start)


def test_a_flat_or_garbled_tank_fails():
    time, differential = tank(lambda time: np.full_like(time, 0.78))
    with pytest.raises(dividers.DividerError):
        dividers.swing_change(time, np.zeros_like(time), dividers.SETTLE)
    differential[-100] = np.nan
    with pytest.raises(dividers.DividerError):
        dividers.swing_change(time, differential, dividers.SETTLE)
