import re

import numpy as np

from txpll.waveform import WaveformError, average, crossings

# spread of one tank cycle about the run's mean period
CYCLE_TOLERANCE = 0.02


def vectors(time, *values):
    time = np.asarray(time, float)
    values = [np.asarray(value, float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise WaveformError("time and values must be equal-length vectors of two points or more")
    if not all(np.all(np.isfinite(vector)) for vector in (time, *values)):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time axis does not rise")
    return (time, *values)


def positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise WaveformError(f"{name} must be positive and finite, got {value}")
    return value


def event_phases(time, tank, events, period):
    # each event after the last rising zero crossing of the tank before it, in the run's own period
    time, tank = vectors(time, tank)
    period = positive(period, "period")
    events = np.atleast_1d(np.asarray(events, float))
    if events.size == 0 or not np.all(np.isfinite(events)):
        raise WaveformError("need at least one finite event time")
    rises = crossings(time, tank, 0.0, "rise")
    index = np.searchsorted(rises, events, side="right") - 1
    if rises.size < 2 or np.any(index < 0) or np.any(index >= rises.size - 1):
        raise WaveformError(f"an event at {events.min():g} to {events.max():g} s has no rising tank edge before or after it")
    cycle = (rises[index + 1] - rises[index]) / period
    if np.any(np.abs(cycle - 1) > CYCLE_TOLERANCE):
        worst = cycle[np.argmax(np.abs(cycle - 1))]
        raise WaveformError(f"the tank cycle around an event lasts {worst:.3f} periods, so an edge is missing or extra")
    return ((events - rises[index]) / period) % 1.0


def settle_time(time, value, tolerance, last_cycles=4):
    # start of the first cycle from which every cycle's peak-to-peak lies within tolerance of the last cycles' mean
    time, value = vectors(time, value)
    rises = crossings(time, value, 0.0, "rise")
    if rises.size < last_cycles + 2:
        raise WaveformError(f"only {rises.size} rising edges, too few to judge the settling")
    swings = np.array([np.ptp(value[(time >= start) & (time < stop)]) for start, stop in zip(rises[:-1], rises[1:])])
    final = swings[-last_cycles:].mean()
    if not final > 0:
        raise WaveformError("the waveform does not swing")
    outside = np.nonzero(np.abs(swings / final - 1) > tolerance)[0]
    if outside.size and outside[-1] >= swings.size - last_cycles:
        raise WaveformError(f"the swing still moves by more than {tolerance:.0%} in the last {last_cycles} cycles")
    return float(rises[outside[-1] + 1] if outside.size else rises[0])


def place_event(rises, period, after, phase):
    # the first moment after `after` at that phase of the measured edges, which the period carries on past the last
    rises = np.atleast_1d(np.asarray(rises, float))
    period = positive(period, "period")
    if rises.size == 0 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise WaveformError("rising edges must be finite and in order")
    if not (np.isfinite(after) and np.isfinite(phase)):
        raise WaveformError("placement needs a finite time and phase")
    phase = float(phase) % 1.0

    def edge(n):
        return rises[n] if n < rises.size else rises[-1] + (n - rises.size + 1) * period

    n = 0
    while edge(n) + phase * period < after:
        n += 1
    return float(edge(n) + phase * period)


def refine_worst(evaluate, starts, spacing, period, resolution=1e-12):
    # every search steps in the same call of evaluate, which takes a (lower, upper) candidate pair a search
    # and returns the measured (phase, width) of each, since a placed event never lands exactly
    best = [(float(phase) % 1.0, float(width)) for phase, width in starts]
    if not best or not all(np.isfinite(pair).all() for pair in best):
        raise WaveformError("need at least one finite start")
    step = positive(spacing, "spacing") / 2
    period = positive(period, "period")
    resolution = positive(resolution, "resolution")
    runs = 0
    while step * period >= resolution:
        candidates = [((phase - step) % 1.0, (phase + step) % 1.0) for phase, _ in best]
        measured = evaluate(candidates)
        runs += 1
        if len(measured) != len(best) or any(len(pair) != 2 for pair in measured):
            raise WaveformError(f"evaluation gave {len(measured)} results for {len(best)} searches")
        refined = []
        for current, pair in zip(best, measured):
            options = [current] + [(float(phase) % 1.0, float(width)) for phase, width in pair]
            if not all(np.isfinite(option).all() for option in options):
                raise WaveformError(f"evaluation gave a figure that is not finite: {pair}")
            refined.append(min(options, key=lambda option: option[1]))
        best = refined
        step /= 2
    return best, runs


def handoff_margin(time, data, clock, start=None, stop=None):
    # setup to the next rising clock edge, hold from the last
    time, data, clock = vectors(time, data, clock)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    edges = np.sort(np.concatenate([crossings(time, data, 0.0, edge) for edge in ("rise", "fall")]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise WaveformError(f"no data edge between {start:g} and {stop:g} s")
    rises = crossings(time, clock, 0.0, "rise")
    following = np.searchsorted(rises, edges, side="right")
    if np.any(following == 0) or np.any(following >= rises.size):
        raise WaveformError("a data edge has no rising clock edge before or after it")
    setup = rises[following] - edges
    hold = edges - rises[following - 1]
    return float(setup.min()), float(hold.min()), edges.size


def swing_ratio(time, value, enabled, disabled):
    # least swing over twice the largest resting level
    time, value = vectors(time, value)
    if len(enabled) == 0 or len(disabled) == 0:
        raise WaveformError("need at least one enabled and one disabled window")
    swings = []
    for start, stop in enabled:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"enabled window {start:g} to {stop:g} s holds fewer than two samples")
        swings.append(np.ptp(value[inside]))
    level = max(abs(average(time, value, start, stop)) for start, stop in disabled)
    if not level > 0:
        raise WaveformError("the disabled level is zero, so the stage is not resting on one side")
    return float(min(swings) / (2 * level))


def subcircuit_nodes(text, name):
    # ports, and every name on the cell's own lines
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.I)
    starts = [index for index, line in enumerate(lines) if header.match(line + " ")]
    if len(starts) != 1:
        raise WaveformError(f"the netlist defines subcircuit {name} {len(starts)} times")
    ports = lines[starts[0]].split()[2:]
    ports = [port for port in ports if "=" not in port]
    nodes = set(ports)
    for line in lines[starts[0] + 1:]:
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if re.match(r"\.ends\b", line, re.I):
            return ports, nodes
        if not line or line.startswith("*") or line.startswith("."):
            continue
        nodes.update(token for token in line.split()[1:] if "=" not in token)
    raise WaveformError(f"subcircuit {name} has no .ends")
