import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import tank_runs  # noqa: E402

FREQUENCY = 8e9


def tank_run(path, swing):
    time = np.arange(0, tank_runs.STOP + 1e-12, 1 / (60 * FREQUENCY))
    half = swing(time) * np.sin(2 * np.pi * FREQUENCY * time) / 2
    columns = [0.6 + half, 0.6 - half, np.full_like(time, -5e-3), np.full_like(time, 2e-3), np.full_like(time, 0.6)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return path


def test_a_steady_tank_gives_its_frequency_and_swing(tmp_path):
    result = tank_runs.measure(tank_run(tmp_path / "run.txt", lambda time: np.full_like(time, 0.8)), "steady")
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert result.swing == pytest.approx(0.8, rel=1e-2)


def test_a_swing_still_growing_by_a_tenth_is_unsettled(tmp_path):
    growing = tank_run(tmp_path / "run.txt", lambda time: 0.8 * np.exp((time - tank_runs.STOP) / 5e-9))
    with pytest.raises(tank_runs.Unsettled):
        tank_runs.measure(growing, "growing")


def test_a_swing_growing_by_a_hundredth_counts_as_settled(tmp_path):
    slow = tank_run(tmp_path / "run.txt", lambda time: 0.8 * np.exp((time - tank_runs.STOP) / 45e-9))
    assert tank_runs.measure(slow, "slow").frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_a_swing_falling_by_a_twentieth_is_unsettled(tmp_path):
    falling = tank_run(tmp_path / "run.txt", lambda time: 0.8 * np.exp(-(time - tank_runs.STOP) / 10e-9))
    with pytest.raises(tank_runs.Unsettled):
        tank_runs.measure(falling, "falling")
