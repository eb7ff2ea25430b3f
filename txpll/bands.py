import numpy as np

BANDS = 32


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
