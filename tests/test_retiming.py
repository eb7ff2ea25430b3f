from pathlib import Path

import numpy as np
import pytest

from txpll.retiming import (event_phases, handoff_margin, place_event, refine_worst, settle_time, subcircuit_nodes,
                            swing_ratio)
from txpll.waveform import WaveformError

CASES = Path(__file__).parent / "cases" / "retiming"
PERIOD = 125e-12
STEP = 0.05e-12


def tank(stop=3e-9, delay=10e-12, period=PERIOD):
    # rising zero crossings at delay + n * period
    time = np.arange(0.0, stop, STEP)
    return time, 0.9 * np.sin(2 * np.pi * (time - delay) / period)


def toggles(edges, stop, first=-1.0):
    # +-1, with the sign flipped at each edge time
    time = np.arange(0.0, stop, STEP)
    flips = np.searchsorted(np.asarray(edges), time, side="right")
    return time, np.where(flips % 2 == 0, first, -first)


def test_known_phase():
    time, value = tank()
    events = 10e-12 + np.array([3, 7, 11]) * PERIOD + np.array([0.1, 0.45, 0.8]) * PERIOD
    assert event_phases(time, value, events, PERIOD) == pytest.approx([0.1, 0.45, 0.8], abs=1e-4)


def test_phase_in_the_run_period():
    # the same events read against a tank at twice the period give half the fraction of a cycle
    time, value = tank(period=2 * PERIOD)
    events = 10e-12 + 2 * PERIOD * np.array([3, 5]) + np.array([0.2, 0.6]) * PERIOD
    assert event_phases(time, value, events, 2 * PERIOD) == pytest.approx([0.1, 0.3], abs=1e-4)


def test_phase_wraps_at_the_edge():
    time, value = tank()
    rise = 10e-12 + 8 * PERIOD
    phases = event_phases(time, value, [rise + 0.2e-12, rise - 0.2e-12], PERIOD)
    assert phases == pytest.approx([0.2e-12 / PERIOD, 1 - 0.2e-12 / PERIOD], abs=1e-4)


@pytest.mark.parametrize("case", ["missing_edge", "before_first_edge", "after_last_edge", "nan", "no_period", "no_event"])
def test_phase_fails(case):
    time, value = tank()
    events, period = [10e-12 + 10.3 * PERIOD], PERIOD
    if case == "missing_edge":
        value[(time > 10e-12 + 9.9 * PERIOD) & (time < 10e-12 + 11.1 * PERIOD)] = -0.5
    elif case == "before_first_edge":
        events = [5e-12]
    elif case == "after_last_edge":
        events = [time[-1] - 1e-12]
    elif case == "nan":
        value[500] = np.nan
    elif case == "no_period":
        period = float("nan")
    elif case == "no_event":
        events = []
    with pytest.raises(WaveformError):
        event_phases(time, value, events, period)


def test_placed_event_reads_back():
    time, value = tank()
    rises = 10e-12 + np.arange(4, 12) * PERIOD
    for phase in (0.0, 0.3, 0.999):
        placed = place_event(rises, PERIOD, 1.0e-9, phase)
        assert 1.0e-9 <= placed < 1.0e-9 + PERIOD
        assert event_phases(time, value, [placed], PERIOD) == pytest.approx([phase], abs=1e-4)


def test_placement_runs_past_the_measured_edges():
    rises = 10e-12 + np.arange(4) * PERIOD
    assert place_event(rises, PERIOD, 2e-9, 0.5) == pytest.approx(10e-12 + 16.5 * PERIOD, abs=1e-15)


def search(shape, start, offset=0.0):
    # evaluates each candidate as a placed and measured event, which lands offset away from its target
    calls = []

    def evaluate(candidates):
        calls.append(candidates)
        return [tuple(((c + offset) % 1.0, shape((c + offset) % 1.0)) for c in pair) for pair in candidates]

    best, runs = refine_worst(evaluate, [(start, shape(start))], 1 / 12, PERIOD)
    return best[0], runs, calls


@pytest.mark.parametrize("target", [0.29, 0.37])
def test_bisection_finds_a_known_minimum(target):
    # the minimum lies on either side of the grid's best point at 1/3
    def shape(phase):
        return 0.45 + 2 * abs(phase - target)

    (phase, width), runs, _ = search(shape, 1 / 3, offset=0.1e-12 / PERIOD)
    assert abs(phase - target) * PERIOD < 1e-12
    assert width == pytest.approx(shape(phase))
    assert runs == 3


def test_bisection_keeps_the_shorter_of_unequal_candidates():
    # a minimum at the start keeps the start, whichever candidate is the worse
    for slope in ((1.0, 3.0), (3.0, 1.0)):
        def shape(phase):
            left, right = slope
            return 0.45 + (left if phase < 0.5 else right) * abs(phase - 0.5)

        (phase, width), _, _ = search(shape, 0.5)
        assert (phase, width) == (0.5, 0.45)


def test_bisection_finds_a_step():
    # the pulse is whole before the step at 0.41 and shortest just after it
    def shape(phase):
        return 0.5 if phase < 0.41 else 0.3 + phase - 0.41

    (phase, width), _, _ = search(shape, 5 / 12)
    assert 0 <= (phase - 0.41) * PERIOD < 1.4e-12
    assert width < 0.3 + 1.4e-12 / PERIOD


def test_bisection_wraps_around_zero():
    def shape(phase):
        return 0.45 + 2 * min(abs(phase - 0.995), 1 - abs(phase - 0.995))

    (phase, _), _, calls = search(shape, 0.0)
    assert min(abs(phase - 0.995), 1 - abs(phase - 0.995)) * PERIOD < 1e-12
    assert calls[0][0][0] == pytest.approx(1 - 1 / 24)


def test_bisection_refines_searches_together():
    shapes = [lambda p: 0.45 + abs(p - 0.2), lambda p: 0.47 + abs(p - 0.7)]

    def evaluate(candidates):
        return [tuple((c, shape(c)) for c in pair) for shape, pair in zip(shapes, candidates)]

    best, runs = refine_worst(evaluate, [(0.25, shapes[0](0.25)), (2 / 3, shapes[1](2 / 3))], 1 / 12, PERIOD)
    assert abs(best[0][0] - 0.2) * PERIOD < 1e-12 and abs(best[1][0] - 0.7) * PERIOD < 1e-12
    assert runs == 3


@pytest.mark.parametrize("answer", ["short", "nan"])
def test_bisection_fails_on_a_bad_evaluation(answer):
    def evaluate(candidates):
        if answer == "short":
            return []
        return [((0.1, float("nan")), (0.2, 0.5))]

    with pytest.raises(WaveformError):
        refine_worst(evaluate, [(0.15, 0.5)], 1 / 12, PERIOD)


def clock8(stop):
    # rising zero crossings at n * 125 ps
    time = np.arange(0.0, stop, STEP)
    return time, np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("offset, setup, hold", [(40e-12, 85e-12, 40e-12), (85e-12, 40e-12, 85e-12)])
def test_handoff_setup_and_hold(offset, setup, hold):
    time, clock = clock8(2e-9)
    edges = 2 * PERIOD * np.arange(1, 6) + offset
    _, data = toggles(edges, 2e-9)
    found = handoff_margin(time, data, clock)
    assert found[:2] == pytest.approx((setup, hold), abs=0.1e-12)
    assert found[2] == 5


def test_handoff_takes_the_worst_edge_in_either_order():
    time, clock = clock8(2e-9)
    for late in (1, 4):
        edges = 2 * PERIOD * np.arange(1, 6) + 40e-12
        edges[late] += 30e-12
        edges[5 - late] -= 10e-12
        _, data = toggles(edges, 2e-9)
        assert handoff_margin(time, data, clock)[:2] == pytest.approx((55e-12, 30e-12), abs=0.1e-12)


@pytest.mark.parametrize("case", ["no_data_edge", "outside_window", "no_clock_before", "nan"])
def test_handoff_fails(case):
    time, clock = clock8(2e-9)
    edges = [300e-12, 550e-12]
    start = None
    if case == "no_data_edge":
        edges = []
    elif case == "outside_window":
        start = 600e-12
    elif case == "no_clock_before":
        clock = np.where(time < 400e-12, -1.0, clock)
    _, data = toggles(edges, 2e-9)
    if case == "nan":
        data[200] = np.nan
    with pytest.raises(WaveformError):
        handoff_margin(time, data, clock, start=start)


def stage(levels, swings, slot=2e-9):
    # each slot disabled at its level for the first half, then swinging around zero at 8 GHz
    time = np.arange(0.0, slot * len(levels), STEP)
    value = np.zeros_like(time)
    enabled, disabled = [], []
    for index, (level, swing) in enumerate(zip(levels, swings)):
        start = index * slot
        resting = (time >= start) & (time < start + slot / 2)
        active = (time >= start + slot / 2) & (time < start + slot)
        value[resting] = level
        value[active] = swing / 2 * np.sin(2 * np.pi * time[active] / PERIOD)
        disabled.append((start + 0.2e-9, start + slot / 2 - 0.1e-9))
        enabled.append((start + slot / 2 + 0.2e-9, start + slot - 0.1e-9))
    return time, value, enabled, disabled


def test_swing_ratio_known_answer():
    time, value, enabled, disabled = stage([-0.25], [0.4])
    assert swing_ratio(time, value, enabled, disabled) == pytest.approx(0.8, abs=1e-3)


def test_swing_ratio_takes_the_worst_slot_in_either_order():
    for levels, swings in (([-0.25, 0.3], [0.4, 0.36]), ([0.3, -0.25], [0.36, 0.4])):
        time, value, enabled, disabled = stage(levels, swings)
        assert swing_ratio(time, value, enabled, disabled) == pytest.approx(0.36 / 0.6, abs=1e-3)


@pytest.mark.parametrize("case", ["zero_level", "nan", "empty_window", "no_windows"])
def test_swing_ratio_fails(case):
    time, value, enabled, disabled = stage([0.0 if case == "zero_level" else -0.25], [0.4])
    if case == "nan":
        value[300] = np.nan
    elif case == "empty_window":
        enabled = [(1.5e-9, 1.5e-9)]
    elif case == "no_windows":
        disabled = []
    with pytest.raises(WaveformError):
        swing_ratio(time, value, enabled, disabled)


def test_subcircuit_nodes():
    ports, nodes = subcircuit_nodes((CASES / "netlist.spice").read_text(), "outbuf")
    assert ports == ["inp", "inn", "divp", "divn", "en", "outp", "outn", "ibias", "vdd", "vss"]
    assert {"drive_p", "drive_n", "gate_p", "sync_p"} <= nodes
    assert "predrive_x" not in nodes and "tail" not in nodes


@pytest.mark.parametrize("case, name", [("netlist.spice", "div2_buffer"), ("unterminated.spice", "outbuf")])
def test_subcircuit_nodes_fail(case, name):
    with pytest.raises(WaveformError):
        subcircuit_nodes((CASES / case).read_text(), name)


def growing(stop=4e-9, settle=1.5e-9):
    # an 8 GHz sine whose amplitude grows linearly to 0.9 V at the settle time and then holds
    time = np.arange(0.0, stop, STEP)
    amplitude = 0.9 * np.clip(time / settle, 0.05, 1.0)
    return time, amplitude * np.sin(2 * np.pi * (time - 10e-12) / PERIOD)


@pytest.mark.parametrize("settle", [1.0e-9, 2.0e-9])
def test_settle_time_known_answer(settle):
    # within 2% from 0.98 of the settle time, to the cycle
    time, value = growing(settle=settle)
    assert settle_time(time, value, 0.02) == pytest.approx(0.98 * settle, abs=PERIOD)


def test_settle_time_of_a_settled_wave_is_its_first_cycle():
    time, value = tank()
    assert settle_time(time, value, 0.02) == pytest.approx(10e-12, abs=1e-12)


@pytest.mark.parametrize("case", ["still_growing", "flat", "nan", "too_short"])
def test_settle_time_fails(case):
    time, value = growing()
    if case == "still_growing":
        time, value = growing(stop=3e-9, settle=4e-9)
    elif case == "flat":
        value = np.zeros_like(value)
    elif case == "nan":
        value[1000] = np.nan
    elif case == "too_short":
        time, value = time[:6000], value[:6000]
    with pytest.raises(WaveformError):
        settle_time(time, value, 0.02)
