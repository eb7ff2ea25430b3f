import numpy as np

from txpll.waveform import WaveformError, crossings


def shortest_pulse(time, value, level, start, stop):
    # every pulse, high or low, whose two edges both lie inside the window
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time axis does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    edges = np.sort(np.concatenate((crossings(time, value, level, "rise"), crossings(time, value, level, "fall"))))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise WaveformError(f"no whole pulse between {start:g} and {stop:g} s")
    return float(np.min(np.diff(edges)))


def shortest_pulse_after(time, value, level, events, window):
    # shortest pulse in the window that follows each event, one figure an event
    events = np.atleast_1d(np.asarray(events, float))
    if events.size == 0 or not window > 0:
        raise WaveformError("need at least one event and a positive window")
    return np.array([shortest_pulse(time, value, level, event, event + window) for event in events])
