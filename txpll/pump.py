import math

import numpy as np

from model.loop import DESIGN
from txpll.waveform import WaveformError, average, crossings


def whole_cycles(time, start, period, cycles=None):
    time = np.asarray(time, float)
    if not (np.isfinite(period) and period > 0):
        raise WaveformError(f"period {period!r} must be a positive number")
    if time.size < 2 or not np.all(np.isfinite(time)):
        raise WaveformError("time must be a finite vector of two points or more")
    room = int(math.floor((time[-1] - start) / period * (1 + 1e-9)))
    cycles = room if cycles is None else cycles
    if start < time[0] or not 1 <= cycles <= room or int(cycles) != cycles:
        raise WaveformError(f"no {cycles} whole cycles of {period:g} s between {start:g} s and {time[-1]:g} s")
    return start, start + cycles * period


def cycle_average(time, current, start, period, cycles=None):
    current = np.asarray(current, float)
    if current.shape != np.shape(time) or not np.all(np.isfinite(current)):
        raise WaveformError("current must be a finite vector as long as time")
    begin, stop = whole_cycles(time, start, period, cycles)
    return average(time, current, begin, stop)


def phase_points(time, current, ref_edges, fb_edges, expected, period):
    """Phase error at the pins (fb less ref) and the average current over the reference cycle that holds it,
    for each expected reference edge. The cycle runs from a quarter period before the reference edge."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    errors, currents = [], []
    for t in np.asarray(expected, float):
        ref = ref_edges[(ref_edges >= t - period / 4) & (ref_edges < t + period / 4)]
        if ref.size != 1:
            raise WaveformError(f"{ref.size} reference edges near {t:g} s, expected one")
        fb = fb_edges[np.abs(fb_edges - ref[0]) < period / 4]
        if fb.size != 1:
            raise WaveformError(f"{fb.size} feedback edges near the reference edge at {ref[0]:g} s, expected one")
        errors.append(fb[0] - ref[0])
        currents.append(cycle_average(time, current, ref[0] - period / 4, period, 1))
    return np.array(errors), np.array(currents)


def detector_slope(errors, currents, least_points=5):
    # least-squares slope of the cycle-average pump current against the phase error, in A/s
    errors, currents = np.asarray(errors, float), np.asarray(currents, float)
    if errors.ndim != 1 or errors.shape != currents.shape:
        raise ValueError("errors and currents must be vectors of one length")
    if errors.size < least_points:
        raise ValueError(f"{errors.size} points, at least {least_points} are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(currents))):
        raise ValueError("errors and currents must be finite")
    if np.unique(errors).size < least_points:
        raise ValueError("the phase errors must differ")
    slope, _ = np.polyfit(errors, currents, 1)
    return float(slope)


def detector_span(errors, currents, icp, period):
    """Least-squares charge per unit phase error over Icp, and the least and greatest of the same between
    neighbouring points."""
    errors, currents = np.asarray(errors, float), np.asarray(currents, float)
    if not (isinstance(icp, (int, float)) and math.isfinite(icp) and icp > 0):
        raise ValueError(f"icp must be a positive number, got {icp!r}")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ValueError(f"period must be a positive number, got {period!r}")
    gain = detector_slope(errors, currents) * period / icp
    if np.unique(errors).size != errors.size:
        raise ValueError("two points share a phase error")
    order = np.argsort(errors)
    local = np.diff(currents[order]) / np.diff(errors[order]) * period / icp
    return gain, float(local.min()), float(local.max())


def error_label(error):
    # a phase error as part of a figure's name: m350ps, 0ps, p50ps
    if not (isinstance(error, (int, float)) and math.isfinite(error)):
        raise ValueError(f"phase error must be a finite number, got {error!r}")
    picoseconds = round(error * 1e12)
    if abs(error * 1e12 - picoseconds) > 1e-3:
        raise ValueError(f"phase error {error!r} s is not a whole number of picoseconds")
    sign = "m" if picoseconds < 0 else "p" if picoseconds > 0 else ""
    return f"{sign}{abs(picoseconds)}ps"


def median_pulse(time, value, level, start, least):
    # median width of the high pulses that rise after start and fall within the run
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise WaveformError("pulse waveform is missing or garbled")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < least:
        raise WaveformError(f"{len(widths)} whole pulses after {start:g} s, at least {least} expected")
    return float(np.median(widths))


def mismatch_pct(up, down):
    if not all(np.isfinite(x) and x > 0 for x in (up, down)):
        raise ValueError(f"pump currents must be positive numbers, got {up!r} and {down!r}")
    return 100.0 * (up - down) / ((up + down) / 2)


def worst_mismatch_pct(pairs):
    # signed mismatch of the pair with the largest magnitude, up minus down
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no pump currents given")
    return max((mismatch_pct(up, down) for up, down in pairs), key=abs)


def tone_amplitude(time, value, frequency, start, cycles):
    # amplitude of the sine at one frequency over whole cycles, fitted together with a straight line
    # (weighted by the simulator's own steps) because vctrl drifts while the loop is not settled
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise WaveformError("value must be a finite vector as long as time")
    if not (np.isfinite(frequency) and frequency > 0) or int(cycles) != cycles or cycles < 1:
        raise WaveformError("frequency must be positive and cycles a positive whole number")
    stop = start + cycles / frequency
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [min(stop, time[-1])]))
    samples = np.interp(grid, time, value)
    step = np.diff(grid)
    weight = np.sqrt(np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)))
    fit = np.linalg.lstsq(basis * weight[:, None], samples * weight, rcond=None)[0]
    return math.hypot(fit[2], fit[3])


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz):
    for name, x in (("kvco", kvco_hz_per_v), ("ripple", ripple_v), ("reference", reference_hz)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive number, got {x!r}")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def zero_crossing(offsets, currents):
    # offset at which the average current crosses zero, by linear interpolation between the bracketing runs
    points = sorted(zip(offsets, currents))
    if len(points) < 2 or not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise ValueError("need two or more finite runs")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            return x0
        if y0 * y1 < 0:
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    if points[-1][1] == 0:
        return points[-1][0]
    raise ValueError("the average current does not change sign over the runs")


NOMINAL_LOOP_GAIN = DESIGN["icp"] * DESIGN["r"] * DESIGN["kvco"]
PARK_SLOPE = 0.7e-3
PARK_ZERO_C = 42.0


def loop_gain(icp, resistance, kvco):
    # icp x r x kvco over the plan's 260 uA x 6.7 kOhm x 300 MHz/V
    for name, x in (("icp", icp), ("resistance", resistance), ("kvco", kvco)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive number, got {x!r}")
    return icp * resistance * kvco / NOMINAL_LOOP_GAIN


def park_error_mv(park, vdd, temp):
    # park voltage less vdd/2 and the temperature term, in mV
    for name, x in (("park", park), ("vdd", vdd), ("temp", temp)):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise ValueError(f"{name} must be a finite number, got {x!r}")
    if not 0 < park < vdd:
        raise ValueError(f"park voltage {park} V lies outside the supply {vdd} V")
    return (park - vdd / 2 - PARK_SLOPE * (temp - PARK_ZERO_C)) * 1e3


def records(text, tag, fields, count):
    # the numbers of every echo line that starts with tag, which must appear count times with fields numbers each
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            numbers = tuple(float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"garbled {tag} line: {line.strip()!r}") from None
        if len(numbers) != fields or not all(math.isfinite(x) for x in numbers):
            raise ValueError(f"garbled {tag} line: {line.strip()!r}")
        found.append(numbers)
    if len(found) != count:
        raise ValueError(f"{len(found)} {tag} lines where {count} were expected")
    return found
