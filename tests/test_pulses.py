import numpy as np
import pytest

from txpll.pulses import shortest_pulse, shortest_pulse_after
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


def test_each_event_gets_its_own_figure():
    edges = [100e-12, 120e-12, 200e-12, 260e-12, 1100e-12, 1140e-12, 1200e-12, 1250e-12]
    time, value = square(edges, 1500e-12)
    widths = shortest_pulse_after(time, value, 0.5, [50e-12, 1050e-12], 400e-12)
    assert widths == pytest.approx([20e-12, 40e-12], abs=0.05e-12)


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


def test_no_events_raises():
    time, value = square([100e-12, 200e-12], 300e-12)
    with pytest.raises(WaveformError):
        shortest_pulse_after(time, value, 0.5, [], 100e-12)
