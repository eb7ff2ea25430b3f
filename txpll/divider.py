import numpy as np

from txpll.waveform import WaveformError


def _edges(name, edges):
    edges = np.asarray(edges, float)
    if edges.ndim != 1:
        raise WaveformError(f"{name} edges must be a vector of times")
    if not np.all(np.isfinite(edges)):
        raise WaveformError(f"{name} edges hold values that are not finite")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} edges do not rise in time")
    return edges


def cycles_between(input_edges, output_edges):
    # input cycles between successive output edges, each output edge placed between its two
    # neighbouring input edges, so an output edge that coincides with an input edge cannot flip a count
    input_edges, output_edges = _edges("input", input_edges), _edges("output", output_edges)
    if output_edges.size < 2:
        raise WaveformError(f"{output_edges.size} output edges, need two or more")
    if input_edges.size < 2 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise WaveformError("the input edges do not span the output edges")
    spacing = np.diff(input_edges)
    if np.any(np.abs(spacing / np.median(spacing) - 1) > 0.25):
        raise WaveformError("the input edges are not evenly spaced")
    return np.diff(np.interp(output_edges, input_edges, np.arange(input_edges.size)))


def division_ratio(input_edges, output_edges, least_periods=4):
    # none when the output periods do not all hold the same whole number of input cycles
    output_edges = _edges("output", output_edges)
    if output_edges.size < least_periods + 1:
        raise WaveformError(f"{output_edges.size} output edges, need {least_periods + 1}")
    cycles = cycles_between(input_edges, output_edges)
    ratio = np.rint(cycles[0])
    if ratio < 1 or np.any(np.abs(cycles - ratio) > 0.25):
        return None
    return int(ratio)


def trace_delay(output_edge, stages):
    # stages lists each stage's trigger edges from the output back to the input, and each
    # stage's delay must be shorter than the spacing of its trigger edges or the trace aliases
    time = float(output_edge)
    if not np.isfinite(time):
        raise WaveformError("the output edge is not finite")
    for index, edges in enumerate(stages):
        edges = _edges(f"stage {index}", edges)
        earlier = edges[edges < time]
        if not earlier.size:
            raise WaveformError(f"no stage {index} edge before {time:g} s")
        time = earlier[-1]
    return float(output_edge) - time
