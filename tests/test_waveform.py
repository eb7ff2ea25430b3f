import numpy as np
import pytest

from txpll import waveform


def square(frequency, duty=0.5, stop=20e-9, points=20001, delay=0.0):
    time = np.linspace(0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.2, 0.0)


def test_frequency_of_known_square():
    time, value = square(250e6)
    assert waveform.frequency(time, value, 0.6) == pytest.approx(250e6, rel=1e-3)


def test_frequency_of_sine_pair_is_not_doubled():
    time = np.linspace(0, 5e-9, 50001)
    plus = 0.6 + 0.2 * np.sin(2 * np.pi * 8e9 * time)
    minus = 0.6 - 0.2 * np.sin(2 * np.pi * 8e9 * time)
    assert waveform.differential_frequency(time, plus, minus) == pytest.approx(8e9, rel=1e-3)


def test_crossings_tell_rise_from_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waveform.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_pulse_widths_of_unequal_duty():
    time, value = square(250e6, duty=0.25)
    high = waveform.pulse_widths(time, value, 0.6, high=True)
    low = waveform.pulse_widths(time, value, 0.6, high=False)
    assert np.median(high) == pytest.approx(1e-9, rel=2e-3)
    assert np.median(low) == pytest.approx(3e-9, rel=2e-3)


def test_supply_power_sign_and_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert waveform.supply_power(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-2)
    assert waveform.supply_power(time, current, 1.2, 0.0, 5e-9) == pytest.approx(1.2e-3, rel=1e-2)
    with pytest.raises(waveform.WaveformError):
        waveform.average(time, current, 5e-9, 11e-9)


def test_too_few_edges_fail():
    time, value = square(250e6, stop=6e-9, points=601)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(time, value, 0.6)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(time, np.zeros_like(time), 0.6)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    data = waveform.read_wrdata(good, ["a", "b"])
    assert list(data["a"]) == [1, 3] and list(data["b"]) == [2, 4]
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(good, ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(garbled, ["a", "b"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e-9 1 1e-9 2\n0 3 0 4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(backwards, ["a", "b"])


def test_value_at_interpolates_inside_the_run():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.2, 0.6])
    assert waveform.value_at(time, value, 0.5e-9) == pytest.approx(0.6)
    assert waveform.value_at(time, value, 1.5e-9) == pytest.approx(0.9)
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(time, value, 2.5e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(time, np.array([0.0, np.nan, 0.6]), 0.5e-9)
