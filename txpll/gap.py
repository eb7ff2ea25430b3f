import math
from dataclasses import dataclass, field

import numpy as np

from txpll.waveform import WaveformError, checked, crossings

EDGE_WINDOW = 0.25
STRETCH_TOLERANCE = 0.1
LOW_LEVEL = 0.25
HIGH_LEVEL = 0.75


class BisectionError(ValueError):
    pass


@dataclass
class Bracket:
    cleared: float
    flagged: float
    runs: list = field(default_factory=list)


def edge_offset(time, ref, level, period, start, stop):
    # median lead of the rising edges from start to stop past the period's grid, within half a period
    time, ref = checked(time, ref)
    if not period > 0:
        raise WaveformError(f"period {period} is not usable")
    edges = crossings(time, ref, level, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} rising edges from {start:g} to {stop:g} s")
    return float(np.median((edges + period / 2) % period - period / 2))


def stretched_period(time, ref, level, start, period, expected):
    # interval from the rising edge at start to the next one, in periods; it must match the stretch that
    # the source applied, so an extra edge inside the gap or a lost edge after it fails
    time, ref = checked(time, ref)
    if not (period > 0 and np.isfinite(start) and np.isfinite(expected) and expected >= 1):
        raise WaveformError(f"period {period}, start {start} or stretch {expected} is not usable")
    edges = crossings(time, ref, level, "rise")
    near = edges[np.abs(edges - start) < EDGE_WINDOW * period]
    if near.size != 1:
        raise WaveformError(f"{near.size} rising edges near {start:g} s, expected one")
    later = edges[edges > near[0] + EDGE_WINDOW * period]
    if later.size == 0:
        raise WaveformError(f"no rising edge after {near[0]:g} s")
    interval = (later[0] - near[0]) / period
    if abs(interval - expected) > STRETCH_TOLERANCE:
        raise WaveformError(f"the period from {near[0]:g} s lasted {interval:.3f} periods, the source gave {expected:.3f}")
    return float(interval)


def flag_high(time, value, at, vdd):
    # a level between the logic thresholds is a runt and fails
    time, value = checked(time, value)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    if not vdd > 0:
        raise WaveformError(f"supply {vdd} is not usable")
    level = float(np.interp(at, time, value))
    if LOW_LEVEL * vdd < level < HIGH_LEVEL * vdd:
        raise WaveformError(f"flag at {level:.3f} V at {at:g} s, between logic levels")
    return level >= HIGH_LEVEL * vdd


def stayed_low(time, value, start, stop, vdd):
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    if not vdd > 0:
        raise WaveformError(f"supply {vdd} is not usable")
    inside = (time > start) & (time < stop)
    levels = np.concatenate((np.interp([start, stop], time, value), value[inside]))
    return bool(np.max(levels) < LOW_LEVEL * vdd)


def halvings(low, high, resolution):
    if not (np.all(np.isfinite([low, high, resolution])) and low < high and resolution > 0):
        raise BisectionError(f"cannot bisect from {low} to {high} to {resolution}")
    return max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))


def _verdict(result, x):
    if isinstance(result, (bool, np.bool_)):
        return bool(result)
    raise BisectionError(f"the run at {x} gave {result!r}, not a flag")


def bisect(flagged, low, high, resolution):
    # the ends are run first and must bracket the flag, then a fixed number of halvings follows
    steps = halvings(low, high, resolution)
    bracket = Bracket(low, high)
    for x, wanted in ((low, False), (high, True)):
        verdict = _verdict(flagged(x), x)
        bracket.runs.append((x, verdict))
        if verdict != wanted:
            raise BisectionError(f"the flag {'set' if verdict else 'stayed clear'} at {x}, so {low} to {high} does not bracket it")
    for _ in range(steps):
        middle = (bracket.cleared + bracket.flagged) / 2
        verdict = _verdict(flagged(middle), middle)
        bracket.runs.append((middle, verdict))
        if verdict:
            bracket.flagged = middle
        else:
            bracket.cleared = middle
    return bracket
