import numpy as np
import pytest

from txpll.divider import cycles_between, division_ratio, trace_delay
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


def test_cycles_between_counts_input_cycles():
    inputs, outputs = chain(32, delay=40e-12)
    assert cycles_between(inputs, outputs) == pytest.approx(np.full(outputs.size - 1, 32.0))
    assert cycles_between(inputs, outputs[::2]) == pytest.approx(np.full(outputs[::2].size - 1, 64.0))


def test_cycles_follow_a_drifting_input():
    # the input period grows by 10 % over the run, and each output edge sits 32 input edges after the last
    periods = PERIOD * np.linspace(1.0, 1.1, 300)
    inputs = np.concatenate(([0.0], np.cumsum(periods)))
    outputs = inputs[10:290:32] + 0.3 * periods[10:290:32]
    assert division_ratio(inputs, outputs) == 32
    assert cycles_between(inputs, outputs) == pytest.approx(32.0, abs=0.01)


def test_output_edge_late_by_a_cycle_is_caught():
    inputs, outputs = chain(32)
    late = outputs.copy()
    late[3:] += PERIOD
    assert cycles_between(inputs, late)[2] == pytest.approx(33.0)
    assert division_ratio(inputs, late) is None


@pytest.mark.parametrize("case", ["nan_input", "nan_output", "one_output", "reversed_input", "short_input"])
def test_cycles_between_rejects_bad_input(case):
    inputs, outputs = chain(32)
    if case == "nan_input":
        inputs = inputs.copy()
        inputs[7] = np.nan
    elif case == "nan_output":
        outputs = outputs.copy()
        outputs[1] = np.nan
    elif case == "one_output":
        outputs = outputs[:1]
    elif case == "reversed_input":
        inputs = inputs[::-1]
    elif case == "short_input":
        inputs = inputs[inputs < outputs[-2]]
    with pytest.raises(WaveformError):
        cycles_between(inputs, outputs)


def test_trace_delay_through_stages():
    first = np.arange(40) * PERIOD
    second = first[::2] + 20e-12
    third = second[::2] + 60e-12
    assert trace_delay(third[5] + 45e-12, [third, second, first]) == pytest.approx(125e-12)


def test_trace_delay_without_an_earlier_edge_raises():
    with pytest.raises(WaveformError):
        trace_delay(1e-12, [np.array([2e-12, 3e-12])])
