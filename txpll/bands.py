from dataclasses import dataclass

import numpy as np

BANDS = 32
# the kvco sweep: slopes over +-25 mV at midpoints from 0.35 V to vdd - 0.35 V
SWEEP_MARGIN = 0.35
SLOPE_OFFSET = 0.025


class BandTableError(ValueError):
    pass


def check_table(table, vctrl):
    try:
        table = np.asarray(table, float)
        vctrl = np.asarray(vctrl, float)
    except (TypeError, ValueError) as error:
        raise BandTableError(f"band table is not numeric: {error}") from None
    if vctrl.ndim != 1 or vctrl.size < 2 or table.shape != (BANDS, vctrl.size):
        raise BandTableError(f"band table is {table.shape}, expected ({BANDS}, n) for n >= 2 control points, got {vctrl.size}")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(vctrl))):
        raise BandTableError("band table holds values that are not finite")
    if np.any(table <= 0):
        raise BandTableError("band table holds a frequency that is not positive")
    if np.any(np.diff(vctrl) <= 0):
        raise BandTableError("control voltages must rise")
    return table, vctrl


def frequency_range(table, vctrl):
    table, _ = check_table(table, vctrl)
    return float(table.min()), float(table.max())


def spans(table, vctrl):
    # span of a band: its frequency at the top of the control range less that at the bottom
    table, _ = check_table(table, vctrl)
    span = table[:, -1] - table[:, 0]
    if np.any(span <= 0):
        raise BandTableError(f"band {int(np.argmin(span))} does not rise with the control voltage")
    return span


def steps(table, vctrl):
    # step of band k: its frequency less that of band k + 1, averaged over the control points;
    # the last band takes the step from band 30
    table, _ = check_table(table, vctrl)
    step = (table[:-1] - table[1:]).mean(axis=1)
    if np.any(step <= 0):
        raise BandTableError(f"band {int(np.argmin(step)) + 1} is not below band {int(np.argmin(step))}")
    return np.append(step, step[-1])


def steps_at(table, vctrl, target):
    # step between each pair of adjacent codes at each control point, scaled to the target frequency;
    # the tank's step is 2 pi^2 L dC f^3, so the f^3 scaling makes every pair comparable at one frequency
    table, _ = check_table(table, vctrl)
    if not (np.isfinite(target) and target > 0):
        raise BandTableError(f"target frequency {target!r} is not positive")
    step = table[:-1] - table[1:]
    if np.any(step <= 0):
        raise BandTableError(f"band {int(np.argmin(step.min(axis=1))) + 1} is not below band {int(np.argmin(step.min(axis=1)))}")
    middle = np.sqrt(table[:-1] * table[1:])
    return step * (target / middle) ** 3


def overlaps(table, vctrl):
    # overlap of bands k and k + 1: top of the lower band less the bottom of the upper band, over the larger of their two spans
    table, _ = check_table(table, vctrl)
    span = spans(table, vctrl)
    shared = table[1:, -1] - table[:-1, 0]
    return shared / np.maximum(span[:-1], span[1:])


def least_overlap(table, vctrl):
    return float(overlaps(table, vctrl).min())


def code_levels(code, vdd):
    # level of each control line: code = 4 x (t lines high, t0 first) + 2 b1 + b0
    if code != int(code) or not 0 <= code < BANDS:
        raise ValueError(f"band code {code!r} is outside 0 to {BANDS - 1}")
    thermometer, b1, b0 = int(code) // 4, (int(code) >> 1) & 1, int(code) & 1
    levels = {f"t{index}": vdd if index < thermometer else 0.0 for index in range(7)}
    return levels | {"b1": vdd * b1, "b0": vdd * b0}


def code_sources(code, vdd):
    return "\n".join(f"v{name} {name} 0 {level:.4f}" for name, level in code_levels(code, vdd).items())


def bands_reaching(table, vctrl, target):
    # codes whose frequency at the control points spans the target
    table, _ = check_table(table, vctrl)
    if not (np.isfinite(target) and target > 0):
        raise BandTableError(f"target frequency {target!r} is not positive")
    return [code for code, row in enumerate(table) if row.min() <= target <= row.max()]


def sweep_midpoints(vdd, margin=SWEEP_MARGIN, offset=SLOPE_OFFSET):
    # every 2 offset from the margin up, and vdd - margin itself where that grid misses it
    low, high = margin, vdd - margin
    if not (np.isfinite(vdd) and high > low):
        raise BandTableError(f"no sweep range inside {margin} V of a {vdd!r} V supply")
    count = int(np.floor((high - low) / (2 * offset) + 1e-6))
    midpoints = low + 2 * offset * np.arange(count + 1)
    if high - midpoints[-1] > 1e-6:
        midpoints = np.append(midpoints, high)
    return np.round(midpoints, 6)


def sweep_points(midpoints, offset=SLOPE_OFFSET):
    midpoints = np.asarray(midpoints, float)
    return np.unique(np.round(np.concatenate([midpoints - offset, midpoints + offset]), 6))


@dataclass
class BandSlopes:
    code: int
    settings: np.ndarray
    midpoints: np.ndarray
    frequencies: np.ndarray
    kvco: np.ndarray
    low: np.ndarray
    high: np.ndarray


@dataclass
class KvcoSweep:
    bands: dict
    lowest: tuple
    highest: tuple


def check_points(points):
    try:
        points = np.asarray(points, float)
    except (TypeError, ValueError) as error:
        raise BandTableError(f"sweep table is not numeric: {error}") from None
    if points.ndim != 2 or points.shape[1] != 4 or points.shape[0] == 0:
        raise BandTableError(f"sweep table is {points.shape}, expected rows of code, setting, vctrl and frequency")
    if not np.all(np.isfinite(points)):
        raise BandTableError("sweep table holds values that are not finite")
    codes = points[:, 0]
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= BANDS)):
        raise BandTableError(f"sweep table holds a code outside 0 to {BANDS - 1}")
    if np.any(points[:, 3] <= 0):
        raise BandTableError("sweep table holds a frequency that is not positive")
    return points


def band_slopes(code, setting, vctrl, frequency, midpoints, offset=SLOPE_OFFSET):
    # runs pair by their settings, since the tank lifts the measured vctrl by several mV, more than the grid's
    # closest pair of settings allows; the slope and its midpoint then use the measured vctrl
    setting, vctrl, frequency = (np.asarray(values, float) for values in (setting, vctrl, frequency))
    midpoints = np.asarray(midpoints, float)

    def run(voltage):
        found = np.flatnonzero(np.abs(setting - voltage) < 1e-4)
        if found.size != 1:
            raise BandTableError(f"band {code} has {found.size} runs at {voltage:.3f} V, expected one")
        return found[0]

    low = np.array([run(middle - offset) for middle in midpoints])
    high = np.array([run(middle + offset) for middle in midpoints])
    width = vctrl[high] - vctrl[low]
    if np.any(width <= 0):
        raise BandTableError(f"band {code}: the measured vctrl does not rise across a pair")
    kvco = (frequency[high] - frequency[low]) / width
    return BandSlopes(int(code), midpoints, (vctrl[low] + vctrl[high]) / 2, (frequency[low] + frequency[high]) / 2, kvco,
                      np.column_stack([vctrl[low], frequency[low]]), np.column_stack([vctrl[high], frequency[high]]))


def reaches(slopes, target):
    return bool(slopes.frequencies.min() <= target <= slopes.frequencies.max())


def kvco_sweep(points, midpoints, target, offset=SLOPE_OFFSET):
    # rows of code, setting, measured vctrl and frequency; only the bands that reach the target between the outer
    # midpoints count
    points = check_points(points)
    if not (np.isfinite(target) and target > 0):
        raise BandTableError(f"target frequency {target!r} is not positive")
    found = {}
    for code in np.unique(points[:, 0]).astype(int):
        rows = points[points[:, 0] == code]
        slopes = band_slopes(code, rows[:, 1], rows[:, 2], rows[:, 3], midpoints, offset)
        if reaches(slopes, target):
            found[int(code)] = slopes
    if not found:
        raise BandTableError(f"no swept band reaches {target / 1e9:.3f} GHz between {min(midpoints):.3f} and "
                             f"{max(midpoints):.3f} V")
    cases = [(float(value), code, float(middle)) for code, slopes in found.items()
             for value, middle in zip(slopes.kvco, slopes.midpoints)]
    return KvcoSweep(found, min(cases, key=lambda case: case[0]), max(cases, key=lambda case: case[0]))
