import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import calibration as cal
from model.logic_timing import read

TIMING = read(Path(__file__).parent / "cases" / "txpll_pkg_good.sv")
PUMP = cal.Pump(215e-6, 215e-6, 6.7e3, 28e-12, 1.6e-12)
COUNT = 8e9 / 512
LOGIC = 8e-9


def bands(top=8.8e9, step=45e6, park=0.6, kvco=340e6):
    return cal.Oscillator({code: top - step * code for code in range(32)}, kvco, park)


# trim search

@pytest.mark.parametrize("final", range(8))
def test_trim_search_reaches_every_code(final):
    # the comparison reads high wherever Icp x R is above the code that fits
    high = {code: code > final for code in range(8)}
    code, visited = cal.trim_search(high)
    assert code == final
    assert visited[0] == 4 and len(visited) == 3
    assert visited[1] == (2 if final < 4 else 6)
    assert visited[2] == (final | 1)


def test_trim_search_with_the_comparison_inverted_walks_the_other_way():
    code, _ = cal.trim_search({code: code <= 2 for code in range(8)})
    assert code == 7


@pytest.mark.parametrize("value", [None, 0.6, "high"])
def test_trim_search_rejects_an_undecided_comparison(value):
    high = {code: False for code in range(8)} | {4: value}
    with pytest.raises(cal.CalibrationError):
        cal.trim_search(high)


# band search

def test_band_search_keeps_the_band_nearest_the_target():
    # band 17 sits 35 MHz above 8 GHz and band 18 10 MHz below
    oscillator = bands()
    assert {code for code, _ in cal.search_outcomes(oscillator, TIMING)} == {18}
    search = cal.band_search(lambda code: math.floor(oscillator.at_park(code) / COUNT), TIMING)
    assert search.code == 18
    assert [code for code, _ in search.trials] == [16, 24, 20, 18, 17, 18]


def test_band_search_from_the_other_side():
    # the same table shifted so that the band above the target is the nearer one
    oscillator = bands(top=8.8e9 - 30e6)
    assert {code for code, _ in cal.search_outcomes(oscillator, TIMING)} == {17}


def test_a_band_on_a_count_edge_can_end_either_way():
    # bands 17 and 18 sit 1.5 counts either side of the target, so the counts decide by the counting clock's phase
    frequencies = {code: 8e9 + COUNT * (1.5 + 3 * (17 - code)) for code in range(32)}
    oscillator = cal.Oscillator(frequencies, 340e6, 0.6)
    assert {code for code, _ in cal.search_outcomes(oscillator, TIMING)} == {17, 18}
    voltages = cal.lock_voltages(oscillator, TIMING, 8e9)
    assert voltages[17] < 0.6 < voltages[18]


@pytest.mark.parametrize("park", [0.40, 0.80])
def test_the_worst_lock_voltage_is_the_one_nearer_a_rail(park):
    frequencies = {code: 8e9 + COUNT * (1.5 + 3 * (17 - code)) for code in range(32)}
    oscillator = cal.Oscillator(frequencies, 340e6, park)
    voltages = cal.lock_voltages(oscillator, TIMING, 8e9)
    worst = min(cal.headroom(voltage, 1.2) for voltage in voltages.values())
    nearer = voltages[17] if park < 0.6 else voltages[18]
    assert worst == pytest.approx(cal.headroom(nearer, 1.2))


def test_headroom_is_measured_to_the_nearer_end():
    assert cal.headroom(0.40, 1.2) == pytest.approx(0.15)
    assert cal.headroom(0.85, 1.2) == pytest.approx(0.10)


def test_window_counts_hold_both_roundings():
    assert cal.window_counts(8e9 + 0.3 * COUNT, TIMING) == [512, 513]
    assert cal.window_counts(8e9, TIMING) == [512]


def test_a_band_table_that_rises_with_the_code_fails():
    with pytest.raises(cal.CalibrationError):
        cal.Oscillator({0: 8.0e9, 1: 8.1e9}, 340e6, 0.6)


def test_a_band_the_search_needs_but_nobody_measured_is_reported():
    oscillator = cal.Oscillator({16: 8.1e9, 24: 7.8e9}, 340e6, 0.6)
    with pytest.raises(cal.MissingBand) as missing:
        cal.search_outcomes(oscillator, TIMING)
    assert missing.value.code == 20


# phase-domain loop

def test_loop_state_matches_a_fine_integration():
    state = cal.LoopState(PUMP, 340e6, 8.01e9, 0.6, 0.62)
    state.difference = 0.05
    dt, current = 2e-9, 215e-6
    v1, v2, phase = 0.62 - 0.05 * PUMP.c2 / (PUMP.c1 + PUMP.c2), 0.0, 0.0
    v2 = v1 + 0.05
    steps = 200000
    h = dt / steps
    for _ in range(steps):
        flow = (v2 - v1) / PUMP.r
        phase += (8.01e9 + 340e6 * (v2 - 0.6)) * h
        v2 += (current - flow) / PUMP.c2 * h
        v1 += flow / PUMP.c1 * h
    state.advance(dt, current)
    assert state.vctrl == pytest.approx(v2, abs=1e-5)
    assert state.phase == pytest.approx(phase, abs=1e-3)


def test_a_loop_on_frequency_and_phase_locks_on_the_32nd_clean_cycle():
    state = cal.LoopState(PUMP, 340e6, 8e9, 0.6, 0.6, 0.0)
    lock = cal.acquire(state, 0.0, 0.0, TIMING, PUMP)
    assert lock == pytest.approx(TIMING.LockCycles * LOGIC)


def test_a_loop_with_its_gain_reversed_never_locks():
    state = cal.LoopState(PUMP, -340e6, 8.02e9, 0.6, 0.6, 0.0)
    assert cal.acquire(state, 0.0, 0.0, TIMING, PUMP) is None


def test_a_frequency_offset_takes_longer_to_lock():
    times = []
    for offset in (0.0, 80e6, 200e6):
        state = cal.LoopState(PUMP, 340e6, 8e9 + offset, 0.6, 0.6, 0.0)
        times.append(cal.acquire(state, 0.0, 0.0, TIMING, PUMP))
    assert times[0] < times[1] < times[2] < TIMING.LockTimeoutCycles * LOGIC



def test_the_window_decides_which_exclusive_pulse_is_wide():
    for window, wide in ((300e-12, True), (500e-12, False)):
        pfd = cal.Pfd(window)
        pfd.edge("ref", 0.0)
        assert pfd.edge("fb", 400e-12) is wide
    for window, wide in ((300e-12, True), (500e-12, False)):
        pfd = cal.Pfd(window)
        pfd.edge("fb", 1e-9)
        assert pfd.wide_by(1.4e-9) is wide


def test_a_narrow_window_never_locks_sooner():
    for offset in (80e6, 200e6):
        times = []
        for window in cal.WINDOW_ENDS:
            state = cal.LoopState(PUMP, 340e6, 8e9 + offset, 0.6, 0.6, 0.0)
            times.append(cal.acquire(state, 0.0, 0.0, TIMING, PUMP, window=window))
        assert times[0] >= times[1]


def test_a_window_that_is_not_a_positive_time_fails():
    for window in (0.0, -400e-12, float("nan")):
        with pytest.raises(cal.CalibrationError):
            cal.Pfd(window)

# whole calibration

def test_calibration_from_reset_to_lock():
    oscillator = bands()
    high = {code: code > 4 for code in range(8)}
    run = cal.calibrate(TIMING, oscillator, PUMP, high, phase=10.0)
    assert not run.cal_fail
    assert run.trim == 4 and run.code == 18
    assert abs(run.count - 512) <= 1
    # reset synchroniser, start-up, begin, trim, six windows of settle, count and a five- or six-edge handshake
    fixed = 2 + 256 + 1 + 50 + 1 + 6 * (16 + 256) + 1
    assert fixed + 6 * 5 <= round(run.close / LOGIC) <= fixed + 6 * 6
    assert run.close + TIMING.LockCycles * LOGIC <= run.lock < run.close + 2e-6


def test_a_late_gap_read_sets_every_handshake():
    # with the gap read after ten edges, past the acknowledge, each handshake takes exactly ten
    timing = dataclasses.replace(TIMING, GapReadCycles=10)
    run = cal.calibrate(timing, bands(), PUMP, {code: code > 4 for code in range(8)}, phase=10.0)
    assert round(run.close / LOGIC) == 2 + 256 + 1 + 50 + 1 + 6 * (16 + 256 + 10) + 1


@pytest.mark.parametrize("repeat", range(6))
def test_one_repeated_window_adds_one_settle_window_and_handshake(repeat):
    oscillator, high = bands(), {code: code > 4 for code in range(8)}
    plain = cal.calibrate(TIMING, oscillator, PUMP, high, phase=10.0)
    again = cal.calibrate(TIMING, oscillator, PUMP, high, phase=10.0, repeat=repeat)
    # the repeat moves the counting clock's phase against the later windows, so a count can move by one
    assert again.code == plain.code and abs(again.count - plain.count) <= 1
    assert [code for code, _ in again.trials] == [code for code, _ in plain.trials]
    assert 16 + 256 + 5 <= round((again.close - plain.close) / LOGIC) <= 16 + 256 + 6
    assert again.close + TIMING.LockCycles * LOGIC <= again.lock < again.close + 2e-6


def test_a_repeated_window_keeps_the_lock_time_within_20_us():
    run = cal.calibrate(TIMING, bands(), PUMP, {code: code > 4 for code in range(8)}, phase=10.0,
                        repeat=cal.SEARCH_WINDOWS - 1)
    assert not run.cal_fail and 17e-6 < run.lock < 20e-6


def test_the_latest_lock_with_one_repeat_is_kept_in_either_order():
    oscillator, high = bands(), {code: code > 4 for code in range(8)}
    locks = [cal.calibrate(TIMING, oscillator, PUMP, high, phase=phase, repeat=repeat).lock
             for phase in (10.0, 40.0) for repeat in range(6)]
    assert max(locks) - min(locks) > 10 * LOGIC
    for phases in ((10.0, 40.0), (40.0, 10.0)):
        worst = cal.lock_one_repeat(TIMING, oscillator, PUMP, high, phases)
        assert not worst.cal_fail and worst.lock == max(locks)


def test_a_failing_calibration_with_one_repeat_is_returned():
    worst = cal.lock_one_repeat(TIMING, bands(top=7.9e9, step=40e6), PUMP, {code: False for code in range(8)}, (0.0, 20.0))
    assert worst.cal_fail and "count" in worst.fail


def test_one_repeat_without_phases_fails():
    with pytest.raises(cal.CalibrationError):
        cal.lock_one_repeat(TIMING, bands(), PUMP, {code: False for code in range(8)}, ())


@pytest.mark.parametrize("repeat", [-1, 6, 2.0, True, "5"])
def test_a_repeat_that_is_no_window_fails(repeat):
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(TIMING, bands(), PUMP, {code: False for code in range(8)}, repeat=repeat)


def test_an_unreachable_band_fails_calibration():
    # every band lies more than 100 MHz below the target, so the search ends at code 0 with a short count
    run = cal.calibrate(TIMING, bands(top=7.9e9, step=40e6), PUMP, {code: False for code in range(8)})
    assert run.cal_fail and "count" in run.fail
    assert run.code == 0 and run.count < 512 - TIMING.CountTolerance
    assert math.isnan(run.lock)


def test_a_band_just_outside_the_tolerance_fails_and_just_inside_passes():
    inside = cal.calibrate(TIMING, bands(top=8e9 - 2.2 * COUNT, step=45e6), PUMP, {c: False for c in range(8)})
    outside = cal.calibrate(TIMING, bands(top=8e9 - 4.5 * COUNT, step=45e6), PUMP, {c: False for c in range(8)})
    assert not inside.cal_fail and inside.code == 0
    assert outside.cal_fail


# reference loss and return

@pytest.mark.parametrize("parity, periods", [(0, 8.0), (1, 7.0)])
def test_loss_flag_counts_fb_cycles_after_the_last_toggle(parity, periods):
    # the toggle last moved one or two periods before the first missing edge, two flops and LossFbCycles follow
    assert cal.reference_loss_periods(TIMING, 4e-9, parity=parity) == pytest.approx(periods)


def test_a_slower_fb_after_the_loss_delays_the_flag():
    assert cal.reference_loss_periods(TIMING, 4.4e-9, parity=0) == pytest.approx(8.8)


def test_relock_waits_for_the_return_count_and_the_lock_count():
    oscillator = bands()
    quick = cal.relock_time(TIMING, oscillator, PUMP, 18, 0.0)
    assert quick > TIMING.ReturnFbCycles * 4e-9 + TIMING.LockCycles * LOGIC
    assert quick < 2e-6
    slower = [cal.relock_time(TIMING, oscillator, PUMP, 18, theta) for theta in np.linspace(0, 1, 4, endpoint=False)]
    assert all(value >= TIMING.LockCycles * LOGIC for value in slower)


def test_relock_from_a_band_far_off_target_takes_longer():
    oscillator = bands()
    near = max(cal.relock_time(TIMING, oscillator, PUMP, 18, theta) for theta in (0.0, 0.5))
    far = max(cal.relock_time(TIMING, oscillator, PUMP, 15, theta) for theta in (0.0, 0.5))
    assert far > near


def test_a_pump_of_the_wrong_sign_fails():
    with pytest.raises(cal.CalibrationError):
        cal.Pump(-215e-6, 215e-6, 6.7e3, 28e-12, 1.6e-12)
