import numpy as np
import pytest

from txpll.pulses import first_pulses, last_pulses, shortest_pulse, steady_pulses
from txpll.waveform import WaveformError

PERIOD = 125e-12


def square(edges, stop, step=0.1e-12):
    # low, then toggling at each edge time, with a 1 ps linear transition
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    value = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 1e-12 + 0.5, 0.0, 1.0)
        value = value + (ramp if index % 2 == 0 else -ramp)
    return time, value


def test_clock_gives_half_period():
    edges = 100e-12 + np.arange(8) * PERIOD / 2
    time, value = square(edges, 700e-12)
    assert shortest_pulse(time, value, 0.5, 0.0, 700e-12) == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_runt_is_found_on_either_level():
    # a 20 ps high runt, then a 20 ps low gap, among normal 62.5 ps pulses
    high_runt = [100e-12, 120e-12, 300e-12, 362.5e-12]
    low_runt = [100e-12, 162.5e-12, 300e-12, 320e-12, 400e-12]
    for edges in (high_runt, low_runt):
        time, value = square(edges, 600e-12)
        assert shortest_pulse(time, value, 0.5, 0.0, 600e-12) == pytest.approx(20e-12, abs=0.05e-12)


def test_worst_is_picked_in_either_order():
    first_short = [100e-12, 130e-12, 200e-12, 250e-12]
    second_short = [100e-12, 150e-12, 200e-12, 230e-12]
    for edges in (first_short, second_short):
        time, value = square(edges, 400e-12)
        assert shortest_pulse(time, value, 0.5, 0.0, 400e-12) == pytest.approx(30e-12, abs=0.05e-12)


def test_pulses_cut_by_the_window_are_left_out():
    time, value = square([100e-12, 300e-12, 320e-12, 420e-12], 500e-12)
    assert shortest_pulse(time, value, 0.5, 200e-12, 500e-12) == pytest.approx(20e-12, abs=0.05e-12)
    assert shortest_pulse(time, value, 0.5, 0.0, 310e-12) == pytest.approx(200e-12, abs=0.05e-12)


@pytest.mark.parametrize("case", ["no_pulse", "short_value", "nan", "window_outside", "reversed_window", "falling_time"])
def test_bad_input_raises(case):
    time, value = square([100e-12, 200e-12], 300e-12)
    start, stop = 0.0, 300e-12
    if case == "no_pulse":
        value = np.zeros_like(time)
    elif case == "short_value":
        value = value[:-1]
    elif case == "nan":
        value[10] = np.nan
    elif case == "window_outside":
        stop = 1e-9
    elif case == "reversed_window":
        start, stop = stop, start
    elif case == "falling_time":
        time = time[::-1]
    with pytest.raises(WaveformError):
        shortest_pulse(time, value, 0.5, start, stop)


def test_first_pulses_start_at_the_output_edge():
    # output starts 300 ps after the event with a 20 ps runt, then a clean clock
    edges = [350e-12, 370e-12] + list(370e-12 + np.arange(1, 6) * PERIOD / 2)
    time, value = square(edges, 900e-12)
    widths, latency = first_pulses(time, value, 0.5, 50e-12, 400e-12, 3)
    assert widths == pytest.approx([20e-12, PERIOD / 2, PERIOD / 2], abs=0.05e-12)
    assert latency == pytest.approx(300e-12, abs=0.05e-12)


def test_last_pulses_end_at_the_output_edge():
    # a clean clock whose last pulse is cut to 25 ps, 200 ps after the event
    edges = list(100e-12 + np.arange(6) * PERIOD / 2) + [100e-12 + 5 * PERIOD / 2 + 25e-12]
    time, value = square(edges, 900e-12)
    widths, latency = last_pulses(time, value, 0.5, edges[-1] - 200e-12, 400e-12, 3)
    assert widths == pytest.approx([PERIOD / 2, PERIOD / 2, 25e-12], abs=0.05e-12)
    assert latency == pytest.approx(200e-12, abs=0.05e-12)


@pytest.mark.parametrize("case", ["late", "too_few", "silent"])
def test_first_pulses_fail(case):
    edges = {"late": [600e-12, 662.5e-12, 725e-12], "too_few": [200e-12, 262.5e-12], "silent": []}[case]
    time, value = square(edges, 900e-12)
    with pytest.raises(WaveformError):
        first_pulses(time, value, 0.5, 100e-12, 400e-12, 2)


@pytest.mark.parametrize("case", ["stopped_before", "too_few", "nan"])
def test_last_pulses_fail(case):
    edges = [100e-12, 162.5e-12] if case == "too_few" else [100e-12, 162.5e-12, 225e-12, 287.5e-12]
    time, value = square(edges, 900e-12)
    event = 400e-12 if case == "stopped_before" else 150e-12
    if case == "nan":
        value[100] = np.nan
    with pytest.raises(WaveformError):
        last_pulses(time, value, 0.5, event, 400e-12, 2)


def test_steady_pulses_split_high_from_low():
    # 70 ps high and 55 ps low, so a swapped edge or a factor of two shows
    edges = 100e-12 + np.cumsum([0.0] + [70e-12, 55e-12] * 6)
    time, value = square(edges, 1000e-12)
    highs, lows = steady_pulses(time, value, 0.5, [(50e-12, 950e-12)])
    assert highs == pytest.approx([70e-12] * 6, abs=0.05e-12)
    assert lows == pytest.approx([55e-12] * 6, abs=0.05e-12)


def test_steady_pulses_keep_only_whole_pulses_in_each_window():
    edges = 100e-12 + np.cumsum([0.0] + [60e-12, 65e-12] * 8)
    time, value = square(edges, 1200e-12)
    # the first window starts inside a high pulse, the second inside a low one
    highs, lows = steady_pulses(time, value, 0.5, [(130e-12, 480e-12), (560e-12, 1000e-12)])
    assert np.all(np.abs(highs - 60e-12) < 0.05e-12) and np.all(np.abs(lows - 65e-12) < 0.05e-12)
    assert highs.size + lows.size == 5 + 6


@pytest.mark.parametrize("case", ["no_windows", "window_outside", "one_edge", "nan"])
def test_steady_pulses_bad_input_raises(case):
    time, value = square(100e-12 + np.arange(6) * 62.5e-12, 600e-12)
    windows = [(0.0, 600e-12)]
    if case == "no_windows":
        windows = []
    elif case == "window_outside":
        windows = [(0.0, 2e-9)]
    elif case == "one_edge":
        windows = [(50e-12, 150e-12)]
    elif case == "nan":
        value[100] = np.nan
    with pytest.raises(WaveformError):
        steady_pulses(time, value, 0.5, windows)
