import math

import numpy as np
import pytest

from txpll import pump
from txpll.waveform import WaveformError


def pulse_train(high, low, width, period=4e-9, cycles=10, points_per_cycle=4000):
    time = np.linspace(0, cycles * period, cycles * points_per_cycle + 1)
    phase = time % period
    return time, np.where(phase < width, high, low)


def test_cycle_average_of_pulse_train():
    time, current = pulse_train(260e-6, -10e-6, 1e-9)
    assert pump.cycle_average(time, current, 0.0, 4e-9) == pytest.approx(0.25 * 260e-6 - 0.75 * 10e-6, rel=2e-3)


def test_cycle_average_keeps_sign_and_drops_partial_cycle():
    time, current = pulse_train(-260e-6, 0.0, 1e-9, cycles=10)
    # a window from 1 ns holds nine whole cycles, every one with a full pulse
    assert pump.cycle_average(time, current, 1e-9 - 1e-15, 4e-9) == pytest.approx(-65e-6, rel=2e-3)


def test_cycle_average_over_given_cycles():
    time, current = pulse_train(260e-6, 0.0, 1e-9, cycles=10)
    current[time > 8e-9] = -1.0
    assert pump.cycle_average(time, current, 0.0, 4e-9, cycles=2) == pytest.approx(65e-6, rel=2e-3)
    with pytest.raises(WaveformError):
        pump.cycle_average(time, current, 0.0, 4e-9, cycles=11)


def test_cycle_average_refuses_short_or_garbled_input():
    time, current = pulse_train(1.0, 0.0, 1e-9, cycles=1)
    with pytest.raises(WaveformError):
        pump.cycle_average(time, current, 1e-9, 4e-9)
    with pytest.raises(WaveformError):
        pump.cycle_average(time, current[:-1], 0.0, 4e-9)
    current[3] = np.nan
    with pytest.raises(WaveformError):
        pump.cycle_average(time, current, 0.0, 4e-9)
    with pytest.raises(WaveformError):
        pump.cycle_average(time, np.zeros_like(time), 0.0, 0.0)


def test_mismatch_known_value_and_sign():
    assert pump.mismatch_pct(265.0, 255.0) == pytest.approx(10 / 260 * 100)
    assert pump.mismatch_pct(255.0, 265.0) == pytest.approx(-10 / 260 * 100)


def test_worst_mismatch_in_both_orders():
    small, large = (260.0, 258.0), (250.0, 262.0)
    expected = 100 * (250 - 262) / 256
    assert pump.worst_mismatch_pct([small, large, (261.0, 260.0)]) == pytest.approx(expected)
    assert pump.worst_mismatch_pct([large, (261.0, 260.0), small]) == pytest.approx(expected)


def test_worst_mismatch_refuses_missing_or_bad_currents():
    with pytest.raises(ValueError):
        pump.worst_mismatch_pct([])
    with pytest.raises(ValueError):
        pump.worst_mismatch_pct([(260.0, float("nan"))])
    with pytest.raises(ValueError):
        pump.worst_mismatch_pct([(260.0, -258.0)])


def test_tone_amplitude_of_known_sine():
    time = np.linspace(0, 40e-9, 40001)
    value = 0.6 + 3e-3 * np.sin(2 * np.pi * 250e6 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 500e6 * time)
    assert pump.tone_amplitude(time, value, 250e6, 4e-9, 8) == pytest.approx(3e-3, rel=1e-2)


def test_tone_amplitude_ignores_drift():
    time = np.linspace(0, 40e-9, 40001)
    value = 0.6 + 2e6 * time + 1e-3 * np.cos(2 * np.pi * 250e6 * time)
    assert pump.tone_amplitude(time, value, 250e6, 4e-9, 8) == pytest.approx(1e-3, rel=1e-2)


def test_tone_amplitude_refuses_window_outside_run():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(WaveformError):
        pump.tone_amplitude(time, np.zeros_like(time), 250e6, 4e-9, 4)


def test_spur_known_answer():
    # 300 MHz/V and 1 mV at 250 MHz give a modulation index of 6e-4
    assert pump.spur_dbc(300e6, 1e-3, 250e6) == pytest.approx(20 * math.log10(6e-4))
    assert pump.spur_dbc(300e6, 2e-3, 250e6) - pump.spur_dbc(300e6, 1e-3, 250e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_refuses_missing_or_garbled_input():
    for bad in (0.0, -1e-3, float("nan"), None, "1e-3"):
        with pytest.raises(ValueError):
            pump.spur_dbc(300e6, bad, 250e6)


def test_zero_crossing_known_answer_both_orders():
    assert pump.zero_crossing([-20e-12, 20e-12], [-2e-6, 6e-6]) == pytest.approx(-10e-12)
    assert pump.zero_crossing([20e-12, -20e-12], [6e-6, -2e-6]) == pytest.approx(-10e-12)
    assert pump.zero_crossing([0.0, 40e-12], [4e-6, -4e-6]) == pytest.approx(20e-12)


def test_zero_crossing_refuses_no_sign_change():
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0, 10e-12], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0], [1e-6])




def test_loop_gain_known_answer():
    assert pump.loop_gain(260e-6, 6.7e3, 300e6) == pytest.approx(1.0)
    assert pump.loop_gain(230e-6, 6.7e3, 330e6) == pytest.approx(230 * 330 / (260 * 300))
    assert pump.loop_gain(520e-6, 6.7e3, 300e6) == pytest.approx(2.0)


def test_loop_gain_refuses_missing_or_garbled_input():
    for bad in (0.0, -230e-6, float("nan"), None, "230e-6"):
        with pytest.raises(ValueError):
            pump.loop_gain(bad, 6.7e3, 300e6)


def test_park_error_known_answers():
    assert pump.park_error_mv(0.6, 1.2, 42.0) == pytest.approx(0.0)
    # 125 C asks for 58.1 mV above mid-range, -40 C for 57.4 mV below
    assert pump.park_error_mv(0.57 + 0.0581, 1.14, 125.0) == pytest.approx(0.0, abs=1e-9)
    assert pump.park_error_mv(0.63 - 0.0574, 1.26, -40.0) == pytest.approx(0.0, abs=1e-9)
    assert pump.park_error_mv(0.605, 1.2, 42.0) == pytest.approx(5.0)
    assert pump.park_error_mv(0.6, 1.2, 52.0) == pytest.approx(-7.0)


def test_park_error_refuses_garbled_input():
    for args in ((float("nan"), 1.2, 27.0), (0.6, 1.2, float("nan")), (1.3, 1.2, 27.0), (-0.1, 1.2, 27.0), (None, 1.2, 27.0)):
        with pytest.raises(ValueError):
            pump.park_error_mv(*args)


def test_records_reads_tagged_lines():
    text = "trim 0 0 1.2 1.19 2.3e-04\nnoise\npump 0.25 2.3e-04 2.2e-04\ntrim 1.2 0 0 0.01 2.4e-04\n"
    assert pump.records(text, "trim", 5, 2) == [(0.0, 0.0, 1.2, 1.19, 2.3e-4), (1.2, 0.0, 0.0, 0.01, 2.4e-4)]
    assert pump.records(text, "pump", 3, 1) == [(0.25, 2.3e-4, 2.2e-4)]


def test_records_refuses_missing_or_garbled_lines():
    with pytest.raises(ValueError):
        pump.records("pump 0.25 2.3e-04\n", "pump", 3, 1)
    with pytest.raises(ValueError):
        pump.records("pump 0.25 nan 2.2e-04\n", "pump", 3, 1)
    with pytest.raises(ValueError):
        pump.records("pump 0.25 x 2.2e-04\n", "pump", 3, 1)
    with pytest.raises(ValueError):
        pump.records("pump 0.25 2.3e-04 2.2e-04\n", "pump", 3, 3)
