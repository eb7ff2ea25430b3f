import numpy as np
import pytest

from txpll import lock

PERIOD = 4e-9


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


def test_unpaired_or_short_runs_fail():
    ref = np.arange(10) * PERIOD
    with pytest.raises(lock.LockError):
        lock.lock_error(ref, ref + 1e-12, PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(ref, [], PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(ref, ref[::-1], PERIOD)


def locked_cycles(step, ratio=32, cycles=10):
    ref = np.arange(cycles + 1) * PERIOD
    fb = ref + step
    vco = np.concatenate([fb[index] + np.arange(ratio) * PERIOD / ratio for index in range(cycles)])
    up = np.full(cycles, 150e-12 + max(step, 0))
    dn = np.full(cycles, 150e-12 + max(-step, 0))
    return fb, vco, ref, up, dn


def test_cycle_faults_clean_for_either_sign():
    assert lock.cycle_faults(*locked_cycles(300e-12), 32, PERIOD) == []
    assert lock.cycle_faults(*locked_cycles(-300e-12), 32, PERIOD) == []


def test_cycle_faults_catch_a_swapped_pump():
    fb, vco, ref, up, dn = locked_cycles(300e-12)
    assert lock.cycle_faults(fb, vco, ref, dn, up, 32, PERIOD) == list(range(10))


def test_cycle_faults_catch_a_wrong_count():
    fb, vco, ref, up, dn = locked_cycles(300e-12)
    assert lock.cycle_faults(fb, vco[::2], ref, up, dn, 32, PERIOD) == list(range(10))
    assert lock.cycle_faults(fb, vco, ref, up, dn, 16, PERIOD) == list(range(10))
    extra = np.sort(np.append(vco, fb[3] + 1e-12))
    assert lock.cycle_faults(fb, extra, ref, up, dn, 32, PERIOD) == [3]


def test_cycle_faults_need_pulses():
    fb, vco, ref, up, dn = locked_cycles(300e-12)
    with pytest.raises(lock.LockError):
        lock.cycle_faults(fb, vco, ref, up[:3], dn, 32, PERIOD)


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
