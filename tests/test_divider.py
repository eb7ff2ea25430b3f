import numpy as np
import pytest

from txpll.divider import division_ratio, trace_delay
from txpll.waveform import WaveformError

PERIOD = 125e-12


def chain(ratio, periods=6, delay=30e-12):
    inputs = np.arange(ratio * (periods + 2)) * PERIOD
    outputs = inputs[ratio // 2::ratio][:periods + 1] + delay
    return inputs, outputs


@pytest.mark.parametrize("ratio", [2, 16, 32, 64])
def test_known_ratio(ratio):
    assert division_ratio(*chain(ratio)) == ratio


def test_ratio_of_32_is_not_16_or_64():
    inputs, outputs = chain(32, periods=8)
    assert division_ratio(inputs, outputs) not in (16, 64)
    assert division_ratio(inputs, outputs[::2]) == 64
    assert division_ratio(inputs[::2], outputs) == 16


def test_one_missed_output_edge_breaks_the_ratio():
    inputs, outputs = chain(32)
    assert division_ratio(inputs, np.delete(outputs, 3)) is None


def test_extra_output_edge_breaks_the_ratio():
    inputs, outputs = chain(32)
    extra = np.sort(np.append(outputs, outputs[2] + 40 * PERIOD / 3))
    assert division_ratio(inputs, extra) is None


def test_output_edges_on_input_edges_with_jitter():
    inputs, outputs = chain(32, delay=0.0)
    jitter = np.where(np.arange(outputs.size) % 2, 0.5e-12, -0.5e-12)
    assert division_ratio(inputs, outputs + jitter) == 32


def test_input_with_a_missing_edge_raises():
    inputs, outputs = chain(32)
    with pytest.raises(WaveformError):
        division_ratio(np.delete(inputs, 40), outputs)


def test_swapped_arguments_raise():
    inputs, outputs = chain(32)
    with pytest.raises(WaveformError):
        division_ratio(outputs, inputs)


def test_swapped_edges_raise():
    inputs, outputs = chain(32)
    garbled = outputs.copy()
    garbled[[2, 3]] = garbled[[3, 2]]
    with pytest.raises(WaveformError):
        division_ratio(inputs, garbled)


@pytest.mark.parametrize("outputs", [[], [1e-9], [1e-9, 2e-9, 3e-9], [0.0, np.nan, 1e-9, 2e-9, 3e-9]])
def test_missing_or_garbled_output_raises(outputs):
    inputs = np.arange(100) * PERIOD
    with pytest.raises(WaveformError):
        division_ratio(inputs, outputs)


def test_missing_input_raises():
    _, outputs = chain(32)
    with pytest.raises(WaveformError):
        division_ratio([], outputs)
    with pytest.raises(WaveformError):
        division_ratio(np.arange(10) * PERIOD, outputs)


def test_trace_delay_through_stages():
    first = np.arange(40) * PERIOD
    second = first[::2] + 20e-12
    third = second[::2] + 60e-12
    assert trace_delay(third[5] + 45e-12, [third, second, first]) == pytest.approx(125e-12)


def test_trace_delay_without_an_earlier_edge_raises():
    with pytest.raises(WaveformError):
        trace_delay(1e-12, [np.array([2e-12, 3e-12])])
