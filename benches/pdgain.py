import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import ngspice  # noqa: E402
from txpll.ngspice import SimulationError  # noqa: E402
from txpll.pump import detector_slope, phase_points, records  # noqa: E402
from txpll.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9
EDGE = 100e-12
FIRST = 1e-9
ENABLE = 2.5e-9
MEAN_UNTIL = 0.4e-9

# phase errors at the pfd pins, fb less ref, swept upward in equal steps so that every point follows the same
# step; the run starts one step below the first point
ERRORS = np.arange(-50e-12, 51e-12, 25e-12)
SETTLE_CYCLES = 1
DELAY_CYCLES = 2

# the excursion of a fractional mode, run on its own so that its coarser step leaves the points near zero alone
SPAN = np.arange(-350e-12, 351e-12, 50e-12)

# the replica amplifier on the pump's dummy node rings for some ten cycles after the pfd is enabled; with two warm
# cycles the ringing read pd_gain 0.005 to 0.009 high at typ and fast and moved the first points of the span by up to
# 2 fC
WARM_CYCLES = 10

# trtol=1 lets the simulator place its own steps on the edges, so the largest step can stay at 40 ps
STEP = 40e-12

# the swept points must reach this close to the sweep's ends at the pins
SLACK = 10e-12
# up and down with the switch held on, against each other
MATCH = 0.2


@dataclass
class PhaseDetectorGain:
    ratio: float
    icp_effective: float
    icp_dc: float
    errors: np.ndarray
    currents: np.ndarray
    cpu_s: float


def reference_wave(vdd, rises):
    # the source rests at its mean level before the first edge, so that refbuf's coupling capacitor starts
    # with its steady charge and the reference edges do not drift through the sweep
    points = [f"0 {vdd / 2:.4f}", f"{MEAN_UNTIL:.4e} {vdd / 2:.4f}", f"{MEAN_UNTIL + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points + edges(vdd, rises)) + ")"


def feedback_wave(vdd, rises):
    return "pwl(" + " ".join(["0 0"] + edges(vdd, rises)) + ")"


def edges(vdd, rises):
    points = []
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd:.4f}", f"{t + PERIOD / 2:.6e} {vdd:.4f}",
                   f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return points


def trim_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1):.4f}" for bit in range(3)]


def check_cases(cases, vdd):
    cases = [tuple(case) for case in cases]
    if not cases:
        raise ValueError("no cases given")
    labels = [case[0] for case in cases]
    if len(set(labels)) != len(labels):
        raise ValueError(f"case labels repeat: {labels}")
    for label, vctrl, trim, lines in cases:
        if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl) and 0 < vctrl < vdd):
            raise ValueError(f"{label}: control voltage {vctrl!r} lies outside the supply")
        if trim not in range(8):
            raise ValueError(f"{label}: trim code {trim!r} is not 0 to 7")
        if isinstance(lines, str) or not all(isinstance(line, str) for line in lines):
            raise ValueError(f"{label}: extra control lines must be a list of strings")
    # a case's alterparam stays in force for the cases after it, so the cases without lines run first
    return sorted(cases, key=lambda case: bool(case[3]))


def case_lines(case, vdd):
    _, vctrl, trim, lines = case
    return list(lines) + [f"alter vhold dc = {vctrl:.4f}"] + trim_lines(trim, vdd)


def dc_run(corner, folder, cases):
    """Delay of each source's edge to its pfd pin, then Icp with each switch held on, for every case."""
    vdd = corner.vdd
    rises = FIRST + np.arange(DELAY_CYCLES) * PERIOD
    stop = rises[-1] + PERIOD / 8
    control = [f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", "wrdata pdgain_delay.dat v(ref) v(fb)"]
    for index, case in enumerate(cases):
        control += case_lines(case, vdd)
        control += [f"alter vup dc = {vdd:.4f}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd:.4f}",
                    "op", "let held = i(vhold)", f'echo "held_up {index} $&held"',
                    "alter vup dc = 0", f"alter vupb dc = {vdd:.4f}", f"alter vdn dc = {vdd:.4f}", "alter vdnb dc = 0",
                    "op", "let held = -i(vhold)", f'echo "held_down {index} $&held"']
    text = (HERE / "pdgain_dc.sp").read_text().format(
        preamble=corner.preamble(), vdd=f"{vdd:.4f}", mid=f"{vdd / 2:.4f}", ref_wave=reference_wave(vdd, rises),
        control="\n".join(control))
    output = ngspice.run(text, folder, "pdgain_dc")

    wave = read_wrdata(folder / "pdgain_delay.dat", ["ref", "fb"])
    delays = []
    for name in ("ref", "fb"):
        pins = crossings(wave["time"], wave[name], vdd / 2, "rise")
        last = pins[(pins > rises[-1]) & (pins < stop)]
        if last.size != 1:
            raise WaveformError(f"{last.size} {name} edges at the pin after the source's edge at {rises[-1]:g} s")
        delays.append(last[0] - rises[-1])
    # with the pins in phase, fb's source edge lags the reference source's by refbuf's extra delay
    delay = float(delays[0] - delays[1])

    ups = dict(records(output, "held_up", 2, len(cases)))
    downs = dict(records(output, "held_down", 2, len(cases)))
    if set(ups) != set(range(len(cases))) or set(downs) != set(ups):
        raise SimulationError(f"pump run printed cases {sorted(ups)} and {sorted(downs)}")
    currents = {}
    for index, case in enumerate(cases):
        currents[case[0]] = held_current(case[0], ups[index], downs[index])
    return delay, currents


def held_current(label, up, down):
    # a pair further apart than the pump's match is a run that read the wrong node, never a pump to divide by
    if not (up > 0 and down > 0):
        raise SimulationError(f"{label}: pump gave up {up} A and down {down} A with the switch held on")
    mean = (up + down) / 2
    if abs(up - down) > MATCH * mean:
        raise SimulationError(f"{label}: up {up * 1e6:.2f} uA and down {down * 1e6:.2f} uA differ by more than "
                              f"{MATCH:.0%}")
    return mean


def schedule(delay, errors=ERRORS):
    # source edges of ref and fb for the warm-up and the points, and the reference edges of the averaged cycles
    offsets = [errors[0] - (errors[1] - errors[0])] * WARM_CYCLES
    measured = []
    for error in errors:
        offsets += [error] * SETTLE_CYCLES
        measured.append(len(offsets))
        offsets.append(error)
    ref = FIRST + np.arange(len(offsets)) * PERIOD
    fb = ref + delay + np.array(offsets)
    return ref, fb, ref[measured]


def transient_run(corner, folder, cases, delay, errors=ERRORS):
    vdd = corner.vdd
    ref, fb, measured = schedule(delay, errors)
    stop = ref[-1] + PERIOD
    control = []
    for index, case in enumerate(cases):
        control += case_lines(case, vdd)
        control += [f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", f"wrdata pdgain_{index}.dat i(vhold) v(ref) v(fb)"]
    text = (HERE / "pdgain.sp").read_text().format(
        preamble=corner.preamble(), vdd=f"{vdd:.4f}", mid=f"{vdd / 2:.4f}",
        ref_wave=reference_wave(vdd, ref), fb_wave=feedback_wave(vdd, fb),
        enable=f"{ENABLE:.4e}", enable_done=f"{ENABLE + EDGE:.4e}", control="\n".join(control))
    ngspice.run(text, folder, "pdgain")

    points = {}
    for index, case in enumerate(cases):
        wave = read_wrdata(folder / f"pdgain_{index}.dat", ["current", "ref", "fb"])
        time = wave["time"]
        ref_pins = crossings(time, wave["ref"], vdd / 2, "rise")
        fb_pins = crossings(time, wave["fb"], vdd / 2, "rise")
        pins, currents = phase_points(time, wave["current"], ref_pins, fb_pins, measured, PERIOD)
        if pins.min() > errors[0] + SLACK or pins.max() < errors[-1] - SLACK:
            raise WaveformError(f"{case[0]}: the points span only {pins.min() * 1e12:.1f} to "
                                f"{pins.max() * 1e12:.1f} ps at the pins")
        points[case[0]] = (pins, currents)
    return points


def measure_cases(corner, folder, cases, errors=ERRORS):
    """Charge per unit phase error over Icp for each case (label, vctrl, trim code, extra control lines), from one
    DC run and one transient run for all cases together, at the phase errors given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ordered = check_cases(cases, corner.vdd)

    before = ngspice.cpu_seconds()
    delay, icp = dc_run(corner, folder, ordered)
    points = transient_run(corner, folder, ordered, delay, np.asarray(errors, float))
    # the runs are shared, so each case carries an equal part of their time
    share = (ngspice.cpu_seconds() - before) / len(ordered)

    gains = {}
    for label, *_ in ordered:
        errors, currents = points[label]
        effective = detector_slope(errors, currents) * PERIOD
        gains[label] = PhaseDetectorGain(effective / icp[label], effective, icp[label], errors, currents, share)
    return gains

