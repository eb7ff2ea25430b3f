import numpy as np

BANDS = 32


class BandTableError(ValueError):
    pass


def check_table(table, vctrl):
    table = np.asarray(table, float)
    vctrl = np.asarray(vctrl, float)
    if table.ndim != 2 or table.shape != (BANDS, vctrl.size) or vctrl.size < 3:
        raise BandTableError(f"band table is {table.shape}, expected ({BANDS}, {vctrl.size}) with three control points or more")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(vctrl))):
        raise BandTableError("band table holds values that are not finite")
    if np.any(table <= 0):
        raise BandTableError("band table holds a frequency that is not positive")
    if np.any(np.diff(vctrl) <= 0):
        raise BandTableError("control voltages must rise")
    return table, vctrl


def frequency_range(table, vctrl):
    table, _ = check_table(table, vctrl)
    return table.min(), table.max()


def spans(table, vctrl):
    # span of a band: its frequency at the top of the control range less that at the bottom
    table, _ = check_table(table, vctrl)
    span = table[:, -1] - table[:, 0]
    if np.any(span <= 0):
        raise BandTableError(f"band {int(np.argmin(span))} does not rise with the control voltage")
    return span


def steps(table, vctrl):
    # step of band k: its mid-range frequency less that of band k + 1; the last band takes the step from band 30
    table, _ = check_table(table, vctrl)
    middle = table[:, table.shape[1] // 2]
    step = middle[:-1] - middle[1:]
    if np.any(step <= 0):
        raise BandTableError(f"band {int(np.argmin(step)) + 1} is not below band {int(np.argmin(step))}")
    return np.append(step, step[-1])


def overlaps(table, vctrl):
    # overlap of bands k and k + 1: top of the lower band less the bottom of the upper band, over the larger of their two spans
    table, _ = check_table(table, vctrl)
    span = spans(table, vctrl)
    shared = table[1:, -1] - table[:-1, 0]
    return shared / np.maximum(span[:-1], span[1:])


def least_overlap(table, vctrl):
    return overlaps(table, vctrl).min()


def lock_point(table, vctrl, target):
    # band whose mid-range frequency lies nearest the target, and the control voltage that reaches it there
    table, vctrl = check_table(table, vctrl)
    middle = table[:, table.shape[1] // 2]
    band = int(np.argmin(np.abs(middle - target)))
    row = table[band]
    if np.any(np.diff(row) <= 0):
        raise BandTableError(f"band {band} does not rise with the control voltage")
    return band, float(np.interp(target, row, vctrl, left=np.nan, right=np.nan))


def kvco(table, vctrl, band):
    # slope over the whole control range, and over its lower and upper halves
    table, vctrl = check_table(table, vctrl)
    row, middle = table[band], table.shape[1] // 2
    whole = (row[-1] - row[0]) / (vctrl[-1] - vctrl[0])
    lower = (row[middle] - row[0]) / (vctrl[middle] - vctrl[0])
    upper = (row[-1] - row[middle]) / (vctrl[-1] - vctrl[middle])
    return whole, lower, upper
