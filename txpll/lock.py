import numpy as np


class LockError(ValueError):
    pass


def nearest_offsets(ref_edges, fb_edges):
    # offset of the feedback edge nearest to every reference edge; positive when fb lags
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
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


def cycle_faults(fb_edges, vco_edges, ref_edges, up_widths, dn_widths, ratio, period):
    # a cycle is faulty when its fb period holds other than ratio oscillator cycles,
    # or when the pump's net correction does not push against the phase error
    fb_edges, vco_edges = np.asarray(fb_edges, float), np.asarray(vco_edges, float)
    up_widths, dn_widths = np.asarray(up_widths, float), np.asarray(dn_widths, float)
    cycles = fb_edges.size - 1
    if cycles < 1 or up_widths.size < cycles or dn_widths.size < cycles:
        raise LockError(f"{fb_edges.size} fb edges, {up_widths.size} up and {dn_widths.size} dn pulses: too few to judge")
    ref_edges = np.asarray(ref_edges, float)
    judged = ref_edges[(ref_edges > fb_edges[0] - period / 2) & (ref_edges < fb_edges[cycles - 1] + period / 2)]
    _, errors = phase_errors(judged, fb_edges[:cycles], period)
    if errors.size != cycles:
        raise LockError(f"{errors.size} reference edges against {cycles} fb cycles")
    faults = []
    for index in range(cycles):
        count = np.count_nonzero((vco_edges >= fb_edges[index]) & (vco_edges < fb_edges[index + 1]))
        correction = up_widths[index] - dn_widths[index]
        if count != ratio or correction * errors[index] <= 0:
            faults.append(index)
    return faults
