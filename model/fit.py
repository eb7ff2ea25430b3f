import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.loop import Loop, LoopError

GAIN_RANGE = (0.125, 8.0)
GRID_POINTS = 61
MIN_POINTS = 20
# a fit that misses by half the step describes another loop, or a response in the wrong unit
RESIDUAL_LIMIT = 0.5


@dataclass(frozen=True)
class GainFit:
    gain: float
    loop: Loop
    response: np.ndarray
    residual: float


def scaled(loop, gain):
    return Loop(loop.icp * gain, loop.kvco, loop.r, loop.c1, loop.c2, loop.n, loop.fref)


def fit_loop_gain(loop, times, measured, step):
    times, measured = np.asarray(times, float), np.asarray(measured, float)
    if times.ndim != 1 or measured.ndim != 1:
        raise LoopError("times and phases must be rows of numbers")
    if times.size != measured.size:
        raise LoopError(f"{times.size} times against {measured.size} phases")
    if times.size < MIN_POINTS:
        raise LoopError(f"{times.size} points after the step, need {MIN_POINTS}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(measured))):
        raise LoopError("the step response holds a value that is not finite")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise LoopError("times must rise from the step on")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step != 0):
        raise LoopError(f"step must be a nonzero number, got {step!r}")

    # the run must cover the settling, or the gain is judged on the rise alone
    span = 1 / loop.bandwidth_hz()
    if times[-1] - times[0] < span:
        raise LoopError(f"the response covers {(times[-1] - times[0]) * 1e9:.0f} ns, need {span * 1e9:.0f} ns")

    def misfit(log_gain):
        return float(np.sum((scaled(loop, math.exp(log_gain)).phase_step(times, step) - measured) ** 2))

    # coarse grid first, since a loop far off in gain rings and the misfit need not fall steadily
    grid = np.linspace(math.log(GAIN_RANGE[0]), math.log(GAIN_RANGE[1]), GRID_POINTS)
    best = int(np.argmin([misfit(value) for value in grid]))
    if best in (0, GRID_POINTS - 1):
        raise LoopError(f"the best gain lies at the edge of {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    found = optimize.minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                                     options={"xatol": 1e-6})
    if not found.success:
        raise LoopError(f"the gain fit did not converge: {found.message}")

    gain = math.exp(found.x)
    fitted = scaled(loop, gain)
    response = fitted.phase_step(times, step)
    if np.dot(measured, response) <= 0:
        raise LoopError("the response moves against the step")
    residual = float(np.max(np.abs(measured - response))) / abs(step)
    if residual > RESIDUAL_LIMIT:
        raise LoopError(f"the fitted model misses the response by {residual * 100:.0f}% of the step")
    return GainFit(gain, fitted, response, residual)
