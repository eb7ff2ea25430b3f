from pathlib import Path

import numpy as np
import pytest

from txpll import gap
from txpll.waveform import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "gap"
PERIOD = 4e-9
VDD = 1.2
EDGE = 40e-12


def clock(rises, stop, invert=False):
    # square wave with linear 40 ps edges, high for half a period after each rise
    time = np.arange(0, stop, 5e-12)
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / EDGE + 0.5, 0, 1) * np.clip((rise + PERIOD / 2 - time) / EDGE + 0.5, 0, 1))
    value = value * VDD
    return time, VDD - value if invert else value


def stretched_rises(stretch, offset=150e-12, before=6, after=3):
    rises = list(offset + PERIOD * np.arange(before + 1))
    return rises + [rises[-1] + stretch * PERIOD + k * PERIOD for k in range(after)]


# stretched period

def test_stretched_period_reads_the_stretch_at_the_pins():
    for stretch in (1.0, 1.37, 2.0, 2.5):
        rises = stretched_rises(stretch)
        time, ref = clock(rises, rises[-1] + PERIOD)
        measured = gap.stretched_period(time, ref, VDD / 2, rises[6], PERIOD, stretch)
        assert measured == pytest.approx(stretch, abs=1e-3)


def test_stretched_period_refuses_an_extra_edge_in_the_gap():
    rises = stretched_rises(2.0)
    time, ref = clock(rises + [rises[6] + 1.1 * PERIOD], rises[-1] + PERIOD)
    with pytest.raises(WaveformError):
        gap.stretched_period(time, ref, VDD / 2, rises[6], PERIOD, 2.0)


def test_stretched_period_refuses_an_inverted_reference_and_a_lost_edge():
    rises = stretched_rises(1.6)
    time, ref = clock(rises, rises[-1] + PERIOD, invert=True)
    with pytest.raises(WaveformError):
        gap.stretched_period(time, ref, VDD / 2, rises[6], PERIOD, 1.6)
    time, ref = clock(rises[:7], rises[6] + 3 * PERIOD)
    with pytest.raises(WaveformError):
        gap.stretched_period(time, ref, VDD / 2, rises[6], PERIOD, 1.6)
    time, ref = clock(rises, rises[-1] + PERIOD)
    with pytest.raises(WaveformError):
        gap.stretched_period(time, ref, VDD / 2, rises[6], PERIOD, 0.8)


def test_stretched_period_from_a_written_case():
    wave = read_wrdata(CASES / "stretch_1p73.dat", ["ref", "gap"])
    start = 150e-12 + 6 * PERIOD
    assert gap.stretched_period(wave["time"], wave["ref"], VDD / 2, start, PERIOD, 1.73) == pytest.approx(1.73, abs=1e-3)
    assert gap.flag_high(wave["time"], wave["gap"], start + 2.8 * PERIOD, VDD)
    assert not gap.flag_high(wave["time"], wave["gap"], start + 1.2 * PERIOD, VDD)


def test_garbled_and_truncated_cases_fail():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "stretch_truncated.dat", ["ref", "gap"])
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "stretch_nan.dat", ["ref", "gap"])
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "stretch_missing.dat", ["ref", "gap"])
    rises = stretched_rises(1.5)
    time, ref = clock(rises, rises[-1] + PERIOD)
    broken = ref.copy()
    broken[100] = np.nan
    with pytest.raises(WaveformError):
        gap.stretched_period(time, broken, VDD / 2, rises[6], PERIOD, 1.5)
    with pytest.raises(WaveformError):
        gap.stretched_period(time[:-1], ref, VDD / 2, rises[6], PERIOD, 1.5)
    with pytest.raises(WaveformError):
        gap.stretched_period(time[::-1], ref, VDD / 2, rises[6], PERIOD, 1.5)


# edge offset

def test_edge_offset_on_both_sides_of_the_grid():
    for offset in (150e-12, -100e-12):
        rises = offset + PERIOD * np.arange(1, 8)
        time, ref = clock(rises, 9 * PERIOD)
        assert gap.edge_offset(time, ref, VDD / 2, PERIOD, 0.5 * PERIOD, 8.5 * PERIOD) == pytest.approx(offset, abs=1e-12)


def test_edge_offset_needs_edges():
    time, ref = clock([PERIOD], 3 * PERIOD)
    with pytest.raises(WaveformError):
        gap.edge_offset(time, ref, VDD / 2, PERIOD, 0, 3 * PERIOD)


# flag levels

def test_flag_levels_and_runts():
    time = np.linspace(0, 10e-9, 1001)
    flag = np.where(time > 5e-9, VDD, 0.0)
    assert not gap.flag_high(time, flag, 4e-9, VDD)
    assert gap.flag_high(time, flag, 6e-9, VDD)
    assert gap.stayed_low(time, flag, 1e-9, 4.9e-9, VDD)
    assert not gap.stayed_low(time, flag, 1e-9, 6e-9, VDD)
    runt = np.where((time > 5e-9) & (time < 6e-9), 0.5 * VDD, 0.0)
    with pytest.raises(WaveformError):
        gap.flag_high(time, runt, 5.5e-9, VDD)
    assert not gap.stayed_low(time, runt, 1e-9, 9e-9, VDD)
    with pytest.raises(WaveformError):
        gap.flag_high(time, flag, 11e-9, VDD)
    with pytest.raises(WaveformError):
        gap.stayed_low(time, flag, 6e-9, 4e-9, VDD)


def test_a_glitch_of_one_sample_is_seen():
    time = np.linspace(0, 10e-9, 1001)
    flag = np.zeros_like(time)
    flag[500] = VDD
    assert not gap.stayed_low(time, flag, 1e-9, 9e-9, VDD)
    assert gap.stayed_low(time, flag, 1e-9, 4.98e-9, VDD)


# bisection

def test_bisection_brackets_a_known_threshold():
    for threshold in (1.013, 1.537, 2.488):
        asked = []

        def flagged(x, threshold=threshold):
            asked.append(x)
            return x > threshold

        bracket = gap.bisect(flagged, 1.0, 2.5, 0.01)
        assert bracket.cleared < threshold < bracket.flagged
        assert bracket.flagged - bracket.cleared <= 0.01
        assert len(bracket.runs) == len(asked) == 10
        assert asked[:2] == [1.0, 2.5]


def test_bisection_fails_when_the_ends_do_not_bracket():
    with pytest.raises(gap.BisectionError):
        gap.bisect(lambda x: True, 1.0, 2.5, 0.01)
    with pytest.raises(gap.BisectionError):
        gap.bisect(lambda x: False, 1.0, 2.5, 0.01)
    with pytest.raises(gap.BisectionError):
        gap.bisect(lambda x: x < 1.5, 1.0, 2.5, 0.01)


def test_bisection_refuses_a_garbled_verdict_or_range():
    with pytest.raises(gap.BisectionError):
        gap.bisect(lambda x: None, 1.0, 2.5, 0.01)
    with pytest.raises(gap.BisectionError):
        gap.bisect(lambda x: 1.0 if x > 1.5 else 0.0, 1.0, 2.5, 0.01)
    for low, high, resolution in ((2.5, 1.0, 0.01), (1.0, 2.5, 0), (1.0, float("nan"), 0.01)):
        with pytest.raises(gap.BisectionError):
            gap.bisect(lambda x: x > 1.5, low, high, resolution)


def test_halvings():
    assert gap.halvings(1.0, 2.5, 0.01) == 8
    assert gap.halvings(0.0, 1.0, 0.25) == 2
    assert gap.halvings(0.0, 1.0, 2.0) == 0
