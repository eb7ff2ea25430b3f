import numpy as np

START = 1e4
STOP = 1e8
POINTS_PER_DECADE = 100

# the reference's own phase noise, taken as a flat -150 dBc/Hz at 250 MHz (a clean crystal oscillator's floor),
# is counted apart from the loop's own jitter
REFERENCE_FLOOR_DBC = -150.0

SOURCES = ("pump", "filter", "reference_buffer", "dividers", "oscillator")


class NoiseError(ValueError):
    pass


def grid(start=START, stop=STOP, points_per_decade=POINTS_PER_DECADE):
    return np.logspace(np.log10(start), np.log10(stop), int(round(points_per_decade * np.log10(stop / start))) + 1)


def checked(name, values, allow_zero=True):
    values = np.asarray(values, float)
    if values.size == 0:
        raise NoiseError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds values that are not finite")
    if np.any(values < 0) or (not allow_zero and np.any(values == 0)):
        raise NoiseError(f"{name} must be {'non-negative' if allow_zero else 'positive'}")
    return values


def spectrum_on(frequency, measured_frequency, density):
    # log-log interpolation of a measured density, which must cover the grid
    measured_frequency = checked("measured frequency", measured_frequency, allow_zero=False)
    density = checked("noise density", density)
    if measured_frequency.shape != density.shape or measured_frequency.size < 2:
        raise NoiseError("a measured spectrum needs two points or more with one density each")
    if np.any(np.diff(measured_frequency) <= 0):
        raise NoiseError("measured frequencies must rise")
    if frequency[0] < measured_frequency[0] * 0.999 or frequency[-1] > measured_frequency[-1] * 1.001:
        raise NoiseError(f"measured spectrum {measured_frequency[0]:g} to {measured_frequency[-1]:g} Hz "
                         f"does not cover {frequency[0]:g} to {frequency[-1]:g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(measured_frequency), np.log(floor)))


def integrate(frequency, density):
    frequency, density = np.asarray(frequency, float), checked("density", density)
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def stage_timing(output_density, input_density, input_slew, output_slew):
    """Timing noise of one switching stage, s^2/Hz, from its output noise and its input-referred noise.

    Noise slower than the stage moves its threshold, so it counts through the input slew; noise faster
    than the stage's gain can follow counts at its output node through the output slew. Each frequency
    takes the smaller of the two.
    """
    output_density = checked("output noise", output_density)
    input_density = checked("input-referred noise", input_density)
    for name, value in (("input slew", input_slew), ("output slew", output_slew)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be a positive number, got {value!r}")
    if output_density.shape != input_density.shape:
        raise NoiseError("output and input-referred noise need the same frequencies")
    return np.minimum(input_density / input_slew ** 2, output_density / output_slew ** 2)


def sampled_edge_timing(frequency, measured_frequency, timing_density, fref):
    """Timing noise of an edge sampled once a reference period, s^2/Hz one-sided.

    What lies above fref/2 folds into the band below it as a white floor.
    """
    measured_frequency = checked("measured frequency", measured_frequency, allow_zero=False)
    timing = checked("timing density", timing_density)
    if measured_frequency.shape != timing.shape:
        raise NoiseError("a timing spectrum needs one density a frequency")
    if measured_frequency[-1] < 10 * fref:
        raise NoiseError("an edge's noise must be measured well above the reference frequency")
    above = measured_frequency >= fref / 2
    folded = integrate(measured_frequency[above], timing[above]) * 2 / fref
    return spectrum_on(frequency, measured_frequency, timing) + folded


def gated_current(frequency, measured_frequency, density, duty):
    """Baseband current noise of a source that reaches the output a fraction duty of each period.

    Noise slower than the period passes with duty^2 and the white floor folds in with duty,
    so a white source gives duty times its density.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty must lie in 0 to 1, got {duty!r}")
    density = checked("current density", density)
    floor = density[-1]
    return duty ** 2 * spectrum_on(frequency, measured_frequency, density) + (duty - duty ** 2) * floor


def reference_phase(frequency, floor_dbc=REFERENCE_FLOOR_DBC):
    return np.full_like(np.asarray(frequency, float), 2 * 10 ** (floor_dbc / 10))


def output_phase(loop, frequency, source, density):
    """Output phase noise at N * fref in rad^2/Hz one-sided, for a source density in its own units.

    edge: timing noise at the phase detector, s^2/Hz
    reference: phase noise of the reference, rad^2/Hz at fref
    pump: current noise into the filter, A^2/Hz
    control: voltage noise on the control node with the pump open, V^2/Hz
    oscillator: free-running phase noise of the oscillator, rad^2/Hz
    """
    frequency = np.asarray(frequency, float)
    density = checked(f"{source} density", density)
    gain = loop.open_loop(frequency)
    closed = gain / (1 + gain)
    carrier = loop.n * loop.fref
    if source == "edge":
        return np.abs(closed) ** 2 * (2 * np.pi * carrier) ** 2 * density
    if source == "reference":
        return np.abs(loop.n * closed) ** 2 * density
    if source == "pump":
        return np.abs(2 * np.pi * loop.n / loop.icp * closed) ** 2 * density
    if source == "control":
        return (loop.kvco / frequency) ** 2 / np.abs(1 + gain) ** 2 * density
    if source == "oscillator":
        return density / np.abs(1 + gain) ** 2
    raise NoiseError(f"unknown kind of source {source!r}")


def jitter_s(loop, frequency, phase_density):
    return np.sqrt(integrate(frequency, phase_density)) / (2 * np.pi * loop.n * loop.fref)


def dbc(phase_density):
    return 10 * np.log10(np.maximum(np.asarray(phase_density, float), 1e-300) / 2)


def budget(loop, frequency, phases, reference):
    """Jitter in ps by source and in all from output phase densities on one grid."""
    missing = [name for name in SOURCES if name not in phases]
    if missing:
        raise NoiseError(f"no noise for {', '.join(missing)}")
    figures = {f"jitter_{name}_ps": jitter_s(loop, frequency, phases[name]) * 1e12 for name in SOURCES}
    total = sum(phases[name] for name in SOURCES)
    figures["jitter_ps"] = jitter_s(loop, frequency, total) * 1e12
    figures["reference_jitter_ps"] = jitter_s(loop, frequency, reference) * 1e12
    for name, value in figures.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return figures, total


def oscillator_phase(frequency, sensitivity, white, flicker_frequency, flicker, common_sensitivity):
    """Free-running phase noise of an oscillator from its sensitivity to charge on each tank node.

    sensitivity: rad per coulomb on the two tank nodes, shape (2, phases), sampled evenly over a period
    white: noise current densities near the carrier, shape (3, phases): node p, node n, and their sum
    flicker: common-mode current density at flicker_frequency, shape (phases, frequencies), its white floor removed
    common_sensitivity: rad per coulomb of charge shared equally by both nodes, shape (phases,)

    White noise diffuses the phase, S = <g^2 S_i> / (2 pi f)^2 with the cross term of the two nodes.
    Slow common-mode noise is one coherent source, modulated over the cycle as the tail's is,
    so it enters through the mean of the sensitivity times its amplitude.
    """
    sensitivity = checked_signed("sensitivity", sensitivity)
    common_sensitivity = checked_signed("common-mode sensitivity", common_sensitivity)
    white = checked("white current density", white)
    flicker = checked("flicker current density", flicker)
    if sensitivity.shape[0] != 2 or white.shape != (3, sensitivity.shape[1]):
        raise NoiseError("sensitivity needs two nodes and white noise three rows on the same phases")
    plus, minus = sensitivity
    cross = (white[2] - white[0] - white[1]) / 2
    diffusion = np.mean(plus ** 2 * white[0] + minus ** 2 * white[1] + 2 * plus * minus * cross)
    omega = 2 * np.pi * np.asarray(frequency, float)
    phase = max(diffusion, 0.0) / omega ** 2
    if flicker.shape != (common_sensitivity.size, np.size(flicker_frequency)):
        raise NoiseError("flicker noise needs one row a phase and one column a frequency")
    coherent = np.mean(common_sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    phase = phase + spectrum_on(frequency, flicker_frequency, coherent) / omega ** 2
    return phase


def kick_steps(edges, kicks, recovery, degree):
    """Lasting shift of the edge times at each kick, with a smooth drift of the given degree removed.

    Edges within recovery after a kick are left out, while the oscillator settles.
    """
    edges, kicks = checked_signed("edge times", edges), checked_signed("kick times", kicks)
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("edge times must rise")
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + recovery))
    index = np.arange(edges.size)
    scaled = index / index[-1] * 2 - 1
    columns = [np.polynomial.legendre.legval(scaled, np.eye(degree + 1)[order]) for order in range(degree + 1)]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the kick steps cannot be told from the drift")
    residual = matrix @ solution - edges[keep]
    return solution[-kicks.size:], float(np.std(residual))


def harmonic_fit(phase, values, harmonics, at):
    """Least-squares Fourier series through samples of a periodic function, evaluated at the given phases."""
    phase, values, at = checked_signed("phase", phase), checked_signed("values", values), np.asarray(at, float)
    if phase.shape != values.shape or phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} samples cannot fix {2 * harmonics + 1} Fourier terms")

    def basis(angle):
        return np.column_stack([np.ones_like(angle)] + [f(k * angle) for k in range(1, harmonics + 1) for f in (np.cos, np.sin)])

    solution, _, rank, _ = np.linalg.lstsq(basis(phase), values, rcond=None)
    if rank < 2 * harmonics + 1:
        raise NoiseError("the samples do not spread over the period")
    return basis(at) @ solution


def checked_signed(name, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or not finite")
    return values


def write_csv(path, frequency, phases):
    names = list(phases)
    table = np.column_stack([frequency] + [dbc(phases[name]) for name in names])
    np.savetxt(path, table, delimiter=",", fmt="%.6e", header="frequency_hz," + ",".join(f"{name}_dbc" for name in names),
               comments="")


def read_csv(path):
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        header = open(path).readline().strip().split(",")
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if len(header) != table.shape[1] or header[0] != "frequency_hz" or table.shape[0] < 2:
        raise NoiseError(f"{path} does not hold a frequency column and one column a source")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds values that are not finite")
    return table[:, 0], {name.removesuffix("_dbc"): table[:, index] for index, name in enumerate(header) if index}
