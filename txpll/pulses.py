import numpy as np

from txpll.waveform import WaveformError, checked, crossings


def edges(time, value, level):
    time, value = checked(time, value)
    return np.sort(np.concatenate((crossings(time, value, level, "rise"), crossings(time, value, level, "fall"))))


def shortest_pulse(time, value, level, start, stop):
    # every pulse, high or low, whose two edges both lie inside the window
    found = edges(time, value, level)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise WaveformError(f"no whole pulse between {start:g} and {stop:g} s")
    return float(np.min(np.diff(found)))


def first_pulses(time, value, level, event, latency, count):
    # the first pulses once the output starts, which must be within the latency of the event
    found = edges(time, value, level)
    found = found[found > event]
    if found.size == 0 or found[0] > event + latency:
        raise WaveformError(f"no output edge within {latency:g} s of the event at {event:g} s")
    if found.size < count + 1:
        raise WaveformError(f"only {found.size - 1} pulses after the event at {event:g} s, expected {count}")
    return np.diff(found[:count + 1]), float(found[0] - event)


def last_pulses(time, value, level, event, latency, count):
    # the last pulses before the output stops, whose last edge must fall between the event and its latency
    found = edges(time, value, level)
    found = found[found <= event + latency]
    if found.size == 0 or found[-1] <= event:
        raise WaveformError(f"the output did not toggle between the event at {event:g} s and {latency:g} s after it")
    if found.size < count + 1:
        raise WaveformError(f"only {found.size - 1} pulses before the output stopped after {event:g} s, expected {count}")
    return np.diff(found[-count - 1:]), float(found[-1] - event)


def steady_pulses(time, value, level, windows):
    # widths of the high and the low pulses whose two edges both lie inside one of the windows
    time, value = checked(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(windows) == 0:
        raise WaveformError("need at least one window")
    highs, lows = [], []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
        up = rises[(rises >= start) & (rises <= stop)]
        down = falls[(falls >= start) & (falls <= stop)]
        found = np.sort(np.concatenate((up, down)))
        rising = np.isin(found, up)
        if found.size < 3 or np.any(rising[1:] == rising[:-1]):
            raise WaveformError(f"the window {start:g} to {stop:g} s holds no whole high and low pulse, or its edges do not alternate")
        widths = np.diff(found)
        highs.extend(widths[rising[:-1]])
        lows.extend(widths[~rising[:-1]])
    return np.array(highs), np.array(lows)
