import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pdgain  # noqa: E402
from txpll import pump  # noqa: E402
from txpll.waveform import WaveformError  # noqa: E402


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


def pump_run(slope, offset=1e-6, errors=(-50e-12, -25e-12, 0.0, 25e-12, 50e-12), width=0.8e-9, period=4e-9):
    # one reference cycle a point; each cycle's current is a pulse whose charge is the point's average over the cycle
    time = np.linspace(0, (len(errors) + 1) * period, (len(errors) + 1) * 4000 + 1)
    current = np.zeros_like(time)
    ref = period / 2 + np.arange(len(errors)) * period
    for t, error in zip(ref, errors):
        inside = (time >= t) & (time < t + width)
        current[inside] = (offset + slope * error) * period / width
    return time, current, ref, ref + np.array(errors)


def test_phase_points_known_errors_and_averages():
    time, current, ref, fb = pump_run(232e-6 / 4e-9)
    errors, currents = pump.phase_points(time, current, ref, fb, ref - 100e-12, 4e-9)
    assert errors == pytest.approx([-50e-12, -25e-12, 0.0, 25e-12, 50e-12], abs=1e-15)
    assert currents == pytest.approx(1e-6 + 232e-6 / 4e-9 * errors, rel=2e-3, abs=2e-9)


def test_phase_points_sign_follows_feedback_less_reference():
    time, current, ref, fb = pump_run(232e-6 / 4e-9)
    # ref and fb given the other way round read every error with its sign turned
    errors, _ = pump.phase_points(time, current, fb, ref, fb - 100e-12, 4e-9)
    assert errors[0] == pytest.approx(50e-12) and errors[-1] == pytest.approx(-50e-12)


def test_phase_points_refuse_missing_edges():
    time, current, ref, fb = pump_run(232e-6 / 4e-9)
    with pytest.raises(WaveformError):
        pump.phase_points(time, current, ref, fb[1:], ref - 100e-12, 4e-9)
    with pytest.raises(WaveformError):
        pump.phase_points(time, current, ref[:-1], fb, ref - 100e-12, 4e-9)
    current[100] = np.nan
    with pytest.raises(WaveformError):
        pump.phase_points(time, current, ref, fb, ref - 100e-12, 4e-9)


def test_detector_slope_known_answer():
    errors = np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12])
    assert pump.detector_slope(errors, 1.1e-6 + 58e3 * errors) == pytest.approx(58e3, rel=1e-9)
    # twice the current per unit error reads twice the slope
    assert pump.detector_slope(errors, 2 * 58e3 * errors) == pytest.approx(116e3, rel=1e-9)


def test_detector_slope_keeps_sign_and_order():
    errors = np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12])
    currents = 58e3 * errors
    assert pump.detector_slope(errors, -currents) == pytest.approx(-58e3, rel=1e-9)
    order = [3, 0, 4, 1, 2]
    assert pump.detector_slope(errors[order], currents[order]) == pytest.approx(58e3, rel=1e-9)


def test_detector_slope_is_a_least_squares_line():
    errors = np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12])
    bump = np.array([0.0, 0.0, 0.1e-6, 0.0, 0.0])
    # a raised middle point moves the offset and not the slope
    assert pump.detector_slope(errors, 58e3 * errors + bump) == pytest.approx(58e3, rel=1e-9)
    # 0.25 uA more at +50 ps adds 50 ps x 0.25 uA over the sum of squared errors, 6.25e-21 s^2
    end = np.array([0.0, 0.0, 0.0, 0.0, 0.25e-6])
    assert pump.detector_slope(errors, 58e3 * errors + end) == pytest.approx(60e3, rel=1e-9)


def test_detector_slope_refuses_short_or_garbled_input():
    errors = np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12])
    currents = 58e3 * errors
    with pytest.raises(ValueError):
        pump.detector_slope(errors[:4], currents[:4])
    with pytest.raises(ValueError):
        pump.detector_slope(errors, currents[:4])
    with pytest.raises(ValueError):
        pump.detector_slope(np.where(errors == 0, np.nan, errors), currents)
    with pytest.raises(ValueError):
        pump.detector_slope(errors, np.where(errors == 0, np.inf, currents))
    with pytest.raises(ValueError):
        pump.detector_slope(np.zeros(5), currents)
    with pytest.raises(ValueError):
        pump.detector_slope(["a"] * 5, currents)


def test_median_pulse_known_widths():
    time = np.linspace(0, 20e-9, 20001)
    value = np.zeros_like(time)
    for start, width in ((1e-9, 0.5e-9), (5e-9, 0.7e-9), (9e-9, 0.7e-9), (13e-9, 0.9e-9), (19.5e-9, 2e-9)):
        value[(time >= start) & (time < start + width)] = 1.2
    # the last pulse has not fallen by the end of the run and the first rises before start
    assert pump.median_pulse(time, value, 0.6, 2e-9, 3) == pytest.approx(0.7e-9, abs=2e-12)
    assert pump.median_pulse(time, value, 0.6, 0.0, 4) == pytest.approx(0.7e-9, abs=2e-12)


def test_median_pulse_refuses_too_few_or_garbled():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where((time > 1e-9) & (time < 1.5e-9), 1.2, 0.0)
    with pytest.raises(WaveformError):
        pump.median_pulse(time, value, 0.6, 0.0, 2)
    value[5] = np.nan
    with pytest.raises(WaveformError):
        pump.median_pulse(time, value, 0.6, 0.0, 1)
    with pytest.raises(WaveformError):
        pump.median_pulse(time, value[:-1], 0.6, 0.0, 1)


def test_pdgain_schedule_steps_evenly_and_places_feedback():
    ref, fb, measured = pdgain.schedule(150e-12)
    offsets = fb - ref - 150e-12
    step = pdgain.ERRORS[1] - pdgain.ERRORS[0]
    # every averaged cycle sits at its point after one cycle there, and each point follows one equal step
    at = np.searchsorted(ref, measured)
    assert offsets[at] == pytest.approx(pdgain.ERRORS, abs=1e-15)
    assert offsets[at - 1] == pytest.approx(pdgain.ERRORS, abs=1e-15)
    assert offsets[at - 2] == pytest.approx(pdgain.ERRORS - step, abs=1e-15)
    assert len(pdgain.ERRORS) >= 5 and min(pdgain.ERRORS) <= -50e-12 and max(pdgain.ERRORS) >= 50e-12


def test_pdgain_cases_run_without_extra_lines_first():
    cases = [("split", 0.6, 4, ["alterparam rsh_rsil = 6.02", "reset"]), ("corner", 0.58, 3, [])]
    assert [case[0] for case in pdgain.check_cases(cases, 1.2)] == ["corner", "split"]
    assert [case[0] for case in pdgain.check_cases(cases[::-1], 1.2)] == ["corner", "split"]


def test_pdgain_cases_refuse_garbled_input():
    for cases in ([], [("a", 0.6, 4, []), ("a", 0.5, 4, [])], [("a", 1.3, 4, [])], [("a", float("nan"), 4, [])],
                  [("a", 0.6, 8, [])], [("a", 0.6, 4.5, [])], [("a", 0.6, 4, "reset")]):
        with pytest.raises(ValueError):
            pdgain.check_cases(cases, 1.2)


def test_held_current_is_the_mean_of_a_matched_pair():
    assert pdgain.held_current("corner", 232e-6, 228e-6) == pytest.approx(230e-6)
    assert pdgain.held_current("corner", 228e-6, 232e-6) == pytest.approx(230e-6)


@pytest.mark.parametrize("up, down", [(7e-8, 232e-6), (232e-6, 7e-8), (0.0, 232e-6), (float("nan"), 232e-6), (-232e-6, 232e-6)])
def test_held_current_refuses_a_pair_that_no_pump_gives(up, down):
    with pytest.raises(pdgain.SimulationError):
        pdgain.held_current("corner", up, down)


SPAN_CASES = Path(__file__).resolve().parent / "cases" / "span"


def test_detector_span_of_a_straight_line_with_one_kink():
    errors = np.arange(-350e-12, 351e-12, 50e-12)
    icp = 250e-6
    currents = 0.98 * icp * errors / 4e-9
    # one step carries 10% more charge than its neighbours, and every point after it keeps the extra
    currents[8:] += 0.1 * 0.98 * icp * 50e-12 / 4e-9
    gain, least, greatest = pump.detector_span(errors, currents, icp, 4e-9)
    assert least == pytest.approx(0.98, rel=1e-9)
    assert greatest == pytest.approx(1.078, rel=1e-9)
    assert 0.98 < gain < 1.0


def test_detector_span_sorts_the_points():
    errors = np.array([50e-12, -50e-12, 0.0, 100e-12, -100e-12])
    currents = errors * 250e-6 / 4e-9
    gain, least, greatest = pump.detector_span(errors, currents, 250e-6, 4e-9)
    assert (gain, least, greatest) == pytest.approx((1.0, 1.0, 1.0), rel=1e-9)


def test_detector_span_of_a_recorded_sweep():
    errors, currents = np.loadtxt(SPAN_CASES / "typ.txt", unpack=True)
    gain, least, greatest = pump.detector_span(errors, currents, 242.8395e-6, 4e-9)
    assert gain == pytest.approx(1.0016, abs=1e-4)
    assert least == pytest.approx(0.9680, abs=1e-4)
    assert greatest == pytest.approx(1.0232, abs=1e-4)


@pytest.mark.parametrize("change", ["repeat", "nan", "icp", "period", "short"])
def test_detector_span_refuses_garbled_input(change):
    errors, currents = np.loadtxt(SPAN_CASES / "typ.txt", unpack=True)
    icp, period = 242.8395e-6, 4e-9
    if change == "repeat":
        errors[3] = errors[4]
    elif change == "nan":
        currents[2] = np.nan
    elif change == "icp":
        icp = 0.0
    elif change == "period":
        period = float("nan")
    else:
        errors, currents = errors[:4], currents[:4]
    with pytest.raises(ValueError):
        pump.detector_span(errors, currents, icp, period)


@pytest.mark.parametrize("error, label", [(-350e-12, "m350ps"), (0.0, "0ps"), (50e-12, "p50ps"), (-0.0, "0ps"),
                                          (np.float64(-25e-12), "m25ps")])
def test_error_label(error, label):
    assert pump.error_label(error) == label


@pytest.mark.parametrize("error", [12.5e-12, float("nan"), "50ps"])
def test_error_label_refuses_what_names_no_whole_picosecond(error):
    with pytest.raises(ValueError):
        pump.error_label(error)


def test_pdgain_span_reaches_the_fractional_excursion():
    assert pdgain.SPAN[0] == pytest.approx(-350e-12) and pdgain.SPAN[-1] == pytest.approx(350e-12)
    assert np.allclose(np.diff(pdgain.SPAN), 50e-12)
    ref, fb, measured = pdgain.schedule(150e-12, pdgain.SPAN)
    offsets = fb - ref - 150e-12
    at = np.searchsorted(ref, measured)
    assert offsets[at] == pytest.approx(pdgain.SPAN, abs=1e-15)
    assert offsets[:pdgain.WARM_CYCLES] == pytest.approx(np.full(pdgain.WARM_CYCLES, -400e-12), abs=1e-15)
    assert at[0] == pdgain.WARM_CYCLES + pdgain.SETTLE_CYCLES
