import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench  # noqa: E402
from model.calibration import Oscillator  # noqa: E402


def needing(*codes):
    def use(oscillator):
        for code in codes:
            oscillator.at_park(code)
        return sorted(oscillator.frequencies)
    return use


def test_missing_bands_are_measured_at_the_park_voltage_and_the_search_runs_again():
    measured = []

    def measure(code, park):
        measured.append((code, park))
        return 8.8e9 - 45e6 * code

    oscillator = Oscillator({16: 8.08e9, 17: 8.035e9}, 300e6, 0.59)
    result, completed = model_bench.complete(oscillator, needing(16, 18, 15), measure)
    assert measured == [(18, 0.59), (15, 0.59)]
    assert result == [15, 16, 17, 18]
    assert completed.frequencies[18] == pytest.approx(7.99e9)


def test_a_search_that_keeps_reading_new_bands_fails():
    oscillator = Oscillator({16: 8.08e9}, 300e6, 0.59)
    codes = range(10, 10 + model_bench.EXTRA_BANDS + 1)
    with pytest.raises(model_bench.ModelError):
        model_bench.complete(oscillator, needing(*codes), lambda code, park: 8.8e9 - 45e6 * code)


def test_a_complete_table_runs_nothing():
    oscillator = Oscillator({16: 8.08e9}, 300e6, 0.59)
    result, completed = model_bench.complete(oscillator, needing(16), lambda code, park: pytest.fail("measured"))
    assert result == [16] and completed is oscillator


def test_an_end_at_the_corners_own_temperature_and_supply_is_the_corner():
    corner = SimpleNamespace(temp=125.0, vdd=1.14)
    sessions = model_bench.Sessions(corner, None)
    assert sessions.key(model_bench.HOT) is None
    assert sessions.key(model_bench.COLD) == model_bench.COLD
    assert sessions.key(None) is None
