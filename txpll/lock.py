import numpy as np


class LockError(ValueError):
    pass


def finite_edges(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise LockError(f"{name} edges must be a row of finite times")
    return values


def nearest_offsets(ref_edges, fb_edges):
    # offset of the feedback edge nearest to every reference edge; positive when fb lags
    ref_edges, fb_edges = finite_edges(ref_edges, "reference"), finite_edges(fb_edges, "fb")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise LockError("no edges to pair")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise LockError("edge times must rise")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late, early = fb_edges[after] - ref_edges, fb_edges[before] - ref_edges
    return ref_edges, np.where(np.abs(early) <= np.abs(late), early, late)


def phase_errors(ref_edges, fb_edges, period):
    ref_edges, errors = nearest_offsets(ref_edges, fb_edges)
    if np.any(np.abs(errors) > period / 2):
        raise LockError("a reference edge has no feedback edge within half a period")
    return ref_edges, errors


def lock_error(ref_edges, fb_edges, period, last=20):
    # only the last cycles are judged, so a cycle slip during acquisition is no failure
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < last:
        raise LockError(f"only {ref_edges.size} reference edges, need {last}")
    _, errors = phase_errors(ref_edges[-last:], fb_edges, period)
    return float(np.max(np.abs(errors)))


def charge_steps(time, vctrl, zero, c1, c2, ref_edges, period):
    # charge on c2 at vctrl and on c1 behind the filter resistor, from half a period before each reference edge to
    # half a period after it, since the pulses sit well within the edge's half periods; vctrl alone also carries
    # the charge moving from c2 into c1, which after a run of pulses of one sign can outweigh a small new pulse
    time = finite_edges(time, "time")
    ref_edges = finite_edges(ref_edges, "reference")
    vctrl, zero = np.asarray(vctrl, float), np.asarray(zero, float)
    for name, values in (("vctrl", vctrl), ("the filter's inner node", zero)):
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise LockError(f"{name} must be finite and as long as its time axis")
    if not all(np.isfinite(value) and value > 0 for value in (c1, c2)):
        raise LockError(f"filter capacitors {c1!r} and {c2!r} must be positive")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise LockError("time must rise")
    before, after = ref_edges - period / 2, ref_edges + period / 2
    if ref_edges.size == 0 or before[0] < time[0] or after[-1] > time[-1]:
        raise LockError("a cycle's window lies outside the run")
    stored = c2 * vctrl + c1 * zero
    return np.interp(after, time, stored) - np.interp(before, time, stored)


def cycle_faults(fb_edges, vco_edges, ref_edges, steps, ratio, period):
    # a cycle is faulty when its fb period holds other than ratio oscillator cycles, or when vctrl
    # does not move against the phase error across it (up raises vctrl and the oscillator's frequency)
    fb_edges, vco_edges = finite_edges(fb_edges, "fb"), finite_edges(vco_edges, "oscillator")
    steps = np.asarray(steps, float)
    cycles = fb_edges.size - 1
    if cycles < 1 or steps.shape != (cycles,) or not np.all(np.isfinite(steps)):
        raise LockError(f"{fb_edges.size} fb edges and {steps.size} vctrl steps: need one step for each fb cycle")
    if np.any(np.diff(vco_edges) <= 0):
        raise LockError("oscillator edge times must rise")
    ref_edges = finite_edges(ref_edges, "reference")
    judged = ref_edges[(ref_edges > fb_edges[0] - period / 2) & (ref_edges < fb_edges[cycles - 1] + period / 2)]
    _, errors = phase_errors(judged, fb_edges[:cycles], period)
    if errors.size != cycles:
        raise LockError(f"{errors.size} reference edges against {cycles} fb cycles")
    faults = []
    for index in range(cycles):
        count = np.count_nonzero((vco_edges >= fb_edges[index]) & (vco_edges < fb_edges[index + 1]))
        if count != ratio or steps[index] * errors[index] <= 0:
            faults.append(index)
    return faults
