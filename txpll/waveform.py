import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    # ngspice wrdata writes a time column before every vector
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path} holds {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path} has a time axis that does not rise")
    return {"time": time} | {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("waveform has a time axis that does not rise")
    return time, value


def crossings(time, value, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal-length vectors of two points or more")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, least_cycles=4):
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise WaveformError(f"only {edges.size} rising edges after {start:g} s, need {least_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, plus, minus, start=0.0, least_cycles=4):
    return frequency(time, np.asarray(plus) - np.asarray(minus), 0.0, start, least_cycles)


def pulse_widths(time, value, level, high=True):
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    first, second = (rises, falls) if high else (falls, rises)
    widths = []
    for begin in first:
        later = second[second > begin]
        if later.size:
            widths.append(later[0] - begin)
    return np.array(widths)


def average(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def supply_power(time, current, vdd, start, stop):
    # ngspice reports a source's current flowing into its plus node, so a supply delivers -i
    return -vdd * average(time, current, start, stop)


def value_at(time, value, at):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    found = float(np.interp(at, time, value))
    if not np.isfinite(found):
        raise WaveformError(f"the value at {at:g} s is not finite")
    return found
