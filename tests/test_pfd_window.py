import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pfd_window  # noqa: E402
from txpll.waveform import WaveformError  # noqa: E402

VDD = 1.2


def flag_wave(levels, spacing=8e-9, points=400):
    # a flag that sits at each level for one spacing, with 50 ps edges between
    time = np.linspace(0, spacing * len(levels), points * len(levels) + 1)
    value = np.zeros_like(time)
    for k, level in enumerate(levels):
        value[time >= k * spacing] = level * VDD
    return time, value


def test_levels_before_reads_each_level_in_order():
    time, value = flag_wave([0, 1, 1, 0, 1])
    edges = np.arange(1, 6) * 8e-9 - 1e-9
    assert list(pfd_window.levels_before(time, value, edges, VDD)) == [0, 1, 1, 0, 1]


def test_levels_before_refuses_runts_and_garbage():
    time, value = flag_wave([0, 0.5, 1])
    with pytest.raises(WaveformError):
        pfd_window.levels_before(time, value, [7e-9, 15e-9], VDD)
    time, value = flag_wave([0, 1])
    value[10] = np.nan
    with pytest.raises(WaveformError):
        pfd_window.levels_before(time, value, [7e-9], VDD)
    with pytest.raises(WaveformError):
        pfd_window.levels_before(time, value[:-1], [7e-9], VDD)
    time, value = flag_wave([0, 1])
    with pytest.raises(WaveformError):
        pfd_window.levels_before(time, value, [30e-9], VDD)


def test_window_edge_for_both_signs_and_any_order():
    errors = np.array([300, 320, 340, 360, 380, 400]) * 1e-12
    flags = np.array([0, 0, 0, 1, 1, 1])
    assert pfd_window.window_edge(errors, flags) == pytest.approx(360e-12)
    assert pfd_window.window_edge(-errors[::-1], flags[::-1]) == pytest.approx(360e-12)
    order = np.array([4, 0, 5, 2, 1, 3])
    assert pfd_window.window_edge(errors[order], flags[order]) == pytest.approx(360e-12)


def test_window_edge_refuses_an_edge_it_cannot_place():
    errors = np.array([300, 320, 340, 360]) * 1e-12
    with pytest.raises(WaveformError):
        pfd_window.window_edge(errors, [0, 0, 0, 0])
    with pytest.raises(WaveformError):
        pfd_window.window_edge(errors, [1, 1, 1, 1])
    with pytest.raises(WaveformError):
        pfd_window.window_edge(errors, [0, 1, 0, 1])
    with pytest.raises(WaveformError):
        pfd_window.window_edge(errors, [0, 0, 2, 1])
    with pytest.raises(WaveformError):
        pfd_window.window_edge([300e-12, np.nan, 340e-12], [0, 1, 1])
    with pytest.raises(WaveformError):
        pfd_window.window_edge(errors, [0, 1, 1])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    start, tau, final = 1e-6, 0.5e-6, 20e-6
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    # within 1% after tau * ln(100), about 2.30 us
    assert pfd_window.settle_time(time, value, start) == pytest.approx(tau * np.log(100), rel=2e-3)
    falling = np.where(time < start, 2 * final, final * (1 + np.exp(-(time - start) / tau)))
    assert pfd_window.settle_time(time, falling, start) == pytest.approx(tau * np.log(100), rel=2e-3)
    assert pfd_window.settle_time(time, -value, start) == pytest.approx(tau * np.log(100), rel=2e-3)


def test_settle_time_refuses_a_run_that_has_not_settled():
    time = np.linspace(0, 3e-6, 3001)
    value = 20e-6 * (1 - np.exp(-time / 2e-6))
    with pytest.raises(WaveformError):
        pfd_window.settle_time(time, value, 0.0)
    with pytest.raises(WaveformError):
        pfd_window.settle_time(time, np.zeros_like(time), 0.0)
    value = np.full_like(time, 1.0)
    value[5] = np.inf
    with pytest.raises(WaveformError):
        pfd_window.settle_time(time, value, 0.0)


def test_pin_errors_take_sign_from_feedback_against_reference():
    time = np.linspace(0, 20e-9, 200001)

    def clock(rises):
        wave = np.zeros_like(time)
        for t in rises:
            wave[(time >= t) & (time < t + 2e-9)] = VDD
        return wave

    ref_rises = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    shifts = np.array([0.0, 520e-12, -100e-12, 250e-12])
    errors = pfd_window.pin_errors(time, clock(ref_rises), clock(ref_rises + shifts), VDD, ref_rises)
    assert errors == pytest.approx(shifts, abs=1e-12)
    with pytest.raises(WaveformError):
        pfd_window.pin_errors(time, clock(ref_rises), clock(ref_rises[:2]), VDD, ref_rises)


def test_schedule_places_each_error_between_clear_edges():
    delay = 200e-12
    ref_in, fb, tested, clears, errors = pfd_window.schedule(delay)
    pin = ref_in + delay
    shift = fb + pfd_window.FB_EDGE / 2 - pin
    assert shift[tested] == pytest.approx(errors, abs=1e-15)
    assert np.count_nonzero(np.abs(shift) > 1e-15) == np.count_nonzero(errors)
    # the tested edge of case k falls between clear edges k and k + 1
    assert np.all(pin[tested] > clears[:-1]) and np.all(pin[tested] < clears[1:])
    assert len(clears) == len(errors) + 1
    assert errors[0] == 0 and errors[3] == pytest.approx(520e-12) and errors[4] == pytest.approx(-520e-12)
