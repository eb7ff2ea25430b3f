import numpy as np
import pytest

from txpll import lock

PERIOD = 4e-9
ICP = 230e-6


def test_lag_is_positive_and_lead_negative():
    ref = np.arange(10) * PERIOD
    _, lag = lock.phase_errors(ref, ref + 300e-12, PERIOD)
    _, lead = lock.phase_errors(ref, ref - 120e-12, PERIOD)
    assert lag == pytest.approx(np.full(10, 300e-12))
    assert lead == pytest.approx(np.full(10, -120e-12))


def test_lock_error_takes_the_worst_of_the_last_cycles():
    ref = np.arange(40) * PERIOD
    offsets = np.zeros(40)
    offsets[5] = 900e-12
    offsets[30], offsets[35] = 40e-12, -70e-12
    assert lock.lock_error(ref, ref + offsets, PERIOD) == pytest.approx(70e-12)
    offsets[30], offsets[35] = -70e-12, 40e-12
    assert lock.lock_error(ref, ref + offsets, PERIOD) == pytest.approx(70e-12)
    offsets[35] = -140e-12
    assert lock.lock_error(ref, ref + offsets, PERIOD) == pytest.approx(140e-12)


def test_unpaired_or_short_runs_fail():
    ref = np.arange(10) * PERIOD
    with pytest.raises(lock.LockError):
        lock.lock_error(ref, ref + 1e-12, PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(ref, [], PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(ref, ref[::-1], PERIOD)


def test_nan_edges_fail():
    ref = np.arange(30) * PERIOD
    fb = ref + 20e-12
    fb[25] = np.nan
    with pytest.raises(lock.LockError):
        lock.lock_error(ref, fb, PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(np.where(ref == ref[3], np.inf, ref), ref, PERIOD)


C1, C2, R = 28e-12, 1.6e-12, 6.7e3


def pump_run(errors, swapped=False, points_per_cycle=400):
    # an ideal pump into r and c1 with c2 across, a pulse of icp as long as each error just after its reference edge
    errors = np.asarray(errors, float)
    ref = (np.arange(errors.size) + 1) * PERIOD
    time = np.linspace(0, (errors.size + 1) * PERIOD, (errors.size + 1) * points_per_cycle + 1)
    sign = -1 if swapped else 1
    current = np.zeros_like(time)
    for edge, error in zip(ref, errors):
        current[(time >= edge) & (time < edge + abs(error))] = sign * np.sign(error) * ICP
    vctrl, zero = np.full_like(time, 0.6), np.full_like(time, 0.6)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        flow = (vctrl[index - 1] - zero[index - 1]) / R
        vctrl[index] = vctrl[index - 1] + (current[index - 1] - flow) / C2 * step
        zero[index] = zero[index - 1] + flow / C1 * step
    return time, vctrl, zero, ref


def locked_cycles(errors, ratio=32, swapped=False):
    time, vctrl, zero, ref = pump_run(errors, swapped)
    fb = np.append(ref + errors, ref[-1] + PERIOD + errors[-1])
    vco = np.concatenate([fb[index] + np.arange(ratio) * (fb[index + 1] - fb[index]) / ratio for index in range(len(errors))])
    steps = lock.charge_steps(time, vctrl, zero, C1, C2, ref, PERIOD)
    return fb, vco, ref, steps


def test_charge_steps_known_answer():
    errors = np.array([300e-12, -150e-12, 0.0])
    time, vctrl, zero, ref = pump_run(errors, points_per_cycle=4000)
    steps = lock.charge_steps(time, vctrl, zero, C1, C2, ref, PERIOD)
    assert steps == pytest.approx(ICP * errors, rel=0.01, abs=1e-18)
    assert steps[0] == pytest.approx(69e-15, rel=0.01)


def test_charge_steps_keep_their_sign_where_vctrl_alone_turns():
    # a run of lags that shrinks: c2 gives its charge to c1 faster than the small pulses refill it
    errors = np.array([300e-12] * 4 + [20e-12])
    time, vctrl, zero, ref = pump_run(errors, points_per_cycle=4000)
    steps = lock.charge_steps(time, vctrl, zero, C1, C2, ref, PERIOD)
    vctrl_step = np.interp(ref[-1] + PERIOD / 2, time, vctrl) - np.interp(ref[-1] - PERIOD / 2, time, vctrl)
    assert vctrl_step < 0 < steps[-1]
    assert steps[-1] == pytest.approx(ICP * 20e-12, rel=0.01)


def test_charge_steps_need_the_whole_window():
    time, vctrl, zero, ref = pump_run([300e-12, 300e-12])
    with pytest.raises(lock.LockError):
        lock.charge_steps(time, vctrl, zero, C1, C2, ref + PERIOD, PERIOD)
    with pytest.raises(lock.LockError):
        lock.charge_steps(time, vctrl, zero, C1, float("nan"), ref, PERIOD)
    with pytest.raises(lock.LockError):
        lock.charge_steps(time, vctrl, zero[:-1], C1, C2, ref, PERIOD)
    zero[100] = np.nan
    with pytest.raises(lock.LockError):
        lock.charge_steps(time, vctrl, zero, C1, C2, ref, PERIOD)
    with pytest.raises(lock.LockError):
        lock.charge_steps(time[::-1], vctrl, vctrl, C1, C2, ref, PERIOD)


def test_lag_then_lead_is_clean():
    errors = [300e-12] * 5 + [-300e-12] * 5
    assert lock.cycle_faults(*locked_cycles(errors), 32, PERIOD) == []
    errors = [-280e-12] * 5 + [250e-12] * 5
    assert lock.cycle_faults(*locked_cycles(errors), 32, PERIOD) == []


def test_swapped_pump_fails_every_cycle():
    errors = [300e-12] * 5 + [-300e-12] * 5
    assert lock.cycle_faults(*locked_cycles(errors, swapped=True), 32, PERIOD) == list(range(10))


def test_pump_that_only_pulls_one_way_fails_the_other_sign():
    errors = [300e-12] * 5 + [-300e-12] * 5
    fb, vco, ref, steps = locked_cycles(errors)
    assert lock.cycle_faults(fb, vco, ref, np.abs(steps), 32, PERIOD) == [5, 6, 7, 8, 9]
    assert lock.cycle_faults(fb, vco, ref, np.zeros(10), 32, PERIOD) == list(range(10))


def test_wrong_count_fails():
    errors = [300e-12] * 5 + [-300e-12] * 5
    fb, vco, ref, steps = locked_cycles(errors)
    assert lock.cycle_faults(fb, vco[::2], ref, steps, 32, PERIOD) == list(range(10))
    assert lock.cycle_faults(fb, vco, ref, steps, 16, PERIOD) == list(range(10))
    extra = np.sort(np.append(vco, fb[3] + 1e-12))
    assert lock.cycle_faults(fb, extra, ref, steps, 32, PERIOD) == [3]
    fewer = np.delete(vco, 32 * 7 + 5)
    assert lock.cycle_faults(fb, fewer, ref, steps, 32, PERIOD) == [7]


def test_garbled_or_missing_input_fails():
    errors = [300e-12] * 5 + [-300e-12] * 5
    fb, vco, ref, steps = locked_cycles(errors)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco, ref, steps[:3], 32, PERIOD)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco, ref, np.append(steps, 1e-3), 32, PERIOD)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco, ref, np.where(np.arange(10) == 4, np.nan, steps), 32, PERIOD)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(np.where(np.arange(11) == 2, np.nan, fb), vco, ref, steps, 32, PERIOD)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco[::-1], ref, steps, 32, PERIOD)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco, ref[:4], steps, 32, PERIOD)


def test_a_slip_before_the_judged_cycles_is_no_failure():
    ref = np.arange(40) * PERIOD
    fb = ref + 20e-12
    fb[:5] += np.linspace(0, 3e-9, 5)
    fb = np.sort(fb)
    assert lock.lock_error(ref, fb, PERIOD) == pytest.approx(20e-12)
    with pytest.raises(lock.LockError):
        lock.phase_errors(ref, fb, PERIOD)


def test_nearest_offsets_pick_the_nearer_edge():
    _, offsets = lock.nearest_offsets([10e-9], [6.5e-9, 10.2e-9, 14e-9])
    assert offsets == pytest.approx([0.2e-9])
    _, offsets = lock.nearest_offsets([10e-9], [9.9e-9, 14e-9])
    assert offsets == pytest.approx([-0.1e-9])
