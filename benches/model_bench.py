import contextlib
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import calibration, logic_timing  # noqa: E402
from model.calibration import MissingBand, Oscillator, headroom, search_outcomes, trim_search  # noqa: E402
from txpll import ngspice  # noqa: E402
import blocks  # noqa: E402
import lockpoint  # noqa: E402
import noise  # noqa: E402
import pdgain  # noqa: E402
import tank_runs  # noqa: E402

TARGET = 8.0e9
COLD = (-40.0, 1.14)
HOT = (125.0, 1.14)
PHASES = 16
THETAS = 8
EXTRA_BANDS = 4
BANDWIDTH = (3.0, 5.0)
LABELS = {COLD: "cold", HOT: "hot"}


class ModelError(RuntimeError):
    pass


class Sessions:
    """One tank session for each temperature and supply, opened at its first use and kept, so that each condition's
    common mode and models load once. An end at the corner's own temperature and supply is the corner."""

    def __init__(self, corner, stack):
        self.corner, self.stack, self.opened = corner, stack, {}

    def key(self, end):
        if end is None or (math.isclose(self.corner.temp, end[0]) and math.isclose(self.corner.vdd, end[1])):
            return None
        return end

    def at(self, name, end=None):
        key = self.key(end)
        if key not in self.opened:
            self.opened[key] = self.stack.enter_context(
                tank_runs.Session(self.corner, self.corner.folder / name, name, *(key or (None, None))))
        return self.opened[key]


def complete(oscillator, use, measure):
    # the counted search may read a band that the simulated search passed by when a count lands on an edge, so such
    # a band is simulated at the park voltage and the search runs again
    for attempt in range(EXTRA_BANDS + 1):
        try:
            return use(oscillator), oscillator
        except MissingBand as missing:
            if attempt == EXTRA_BANDS:
                raise ModelError(f"the search still reads unmeasured bands after {EXTRA_BANDS} more: {missing}") from None
            frequencies = oscillator.frequencies | {missing.code: measure(missing.code, oscillator.park)}
            oscillator = Oscillator(frequencies, oscillator.kvco, oscillator.park)


def frequency_of(session):
    return lambda code, park: session.oscillate(code, park).frequency


def drift_locks(timing, calibrated, park_calibrated, calibrating, other, park_other, running):
    """Lock voltage and gain at the other temperature end of every code that the search at the calibrating end can
    leave, each end's runs in its own session."""
    oscillator = Oscillator(dict(calibrated.frequencies), calibrated.kvco, park_calibrated)
    outcomes, _ = complete(oscillator, lambda searched: search_outcomes(searched, timing), frequency_of(calibrating))
    locks = {}
    codes = sorted({code for code, _ in outcomes})
    if other.code in codes:
        locks[other.code] = lockpoint.Gain(other.code, other.vctrl, other.kvco, TARGET)
    for code in sorted(set(codes) - set(locks)):
        frequency = other.frequencies[code] if code in other.frequencies else running.oscillate(code, park_other).frequency
        estimate = park_other + (TARGET - frequency) / other.kvco
        locks[code] = lockpoint.gain_at_lock(running, code, estimate)
    return locks


def split_locks(session, timing, oscillator, code):
    """Lock voltage and gain of every code that the search can leave with each split's resistors. A split moves
    bias_cgm's rsil and with it the oscillator's tail current, and so every band by about the same offset, which is
    measured on the corner's band at the park voltage. The splits' resistors hold to the end of the session."""
    found = {}
    for case in blocks.SPLITS:
        session.send(blocks.resistor_lines(case) + [f"save v(outp) v(outn) i(vvco) {tank_runs.TAIL} v(vctrl)"])
        offset = session.oscillate(code, oscillator.park).frequency - oscillator.at_park(code)
        frequencies = {band: value + offset for band, value in oscillator.frequencies.items()}
        split = Oscillator(frequencies, oscillator.kvco, oscillator.park)
        outcomes, split = complete(split, lambda searched: search_outcomes(searched, timing), frequency_of(session))
        found[case] = {kept: lockpoint.gain_at_lock(session, kept, split.lock_voltage(kept, TARGET))
                       for kept in sorted({kept for kept, _ in outcomes})}
    return found


def worst_loop(loops):
    # the bandwidth nearest an edge of its window, and the least phase margin
    bandwidth = min((loop.bandwidth_hz() for loop in loops), key=lambda value: window_margin(value / 1e6))
    return bandwidth, min(loop.phase_margin_deg() for loop in loops)


def window_margin(bandwidth):
    return min(bandwidth - BANDWIDTH[0], BANDWIDTH[1] - bandwidth)


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    timing = logic_timing.read()
    start_children, start_self = ngspice.cpu_seconds(), ngspice.python_seconds()

    # blocks at the corner, then the two temperature ends at the lowest supply
    park, high, filters = blocks.park_trim_filter(corner, folder / "blocks", ends=(COLD, HOT), cases=("corner",))
    trims = {"corner": trim_search(high["corner"])[0]}
    drifts = {"drift_cold_hot": (COLD, HOT), "drift_hot_cold": (HOT, COLD)}
    with contextlib.ExitStack() as stack:
        sessions = Sessions(corner, stack)
        at = lambda end: sessions.at(f"lock_{LABELS[end]}", end)
        point = blocks.lock(sessions.at("lock"), "lock", park["corner"])
        vcm = sessions.at("lock").vcm
        ends = {end: point if sessions.key(end) is None else blocks.lock(at(end), f"lock_{LABELS[end]}", park[end])
                for end in (COLD, HOT)}

        # drift with the code and the trim frozen at the calibrating end
        locks = {name: drift_locks(timing, ends[calibrating], park[calibrating], at(calibrating), ends[other],
                                   park[other], at(other))
                 for name, (calibrating, other) in drifts.items()}

        # bands the counted search can read at the corner
        oscillator = Oscillator(dict(point.frequencies), point.kvco, park["corner"])
        outcomes, oscillator = complete(oscillator, lambda searched: search_outcomes(searched, timing),
                                        frequency_of(sessions.at("lock")))

    drift_trims = {name: trim_search(high[calibrating])[0] for name, (calibrating, _) in drifts.items()}
    pumps = blocks.pump_currents(corner, folder / "blocks", drift_trims | trims,
                                 conditions={name: other for name, (_, other) in drifts.items()})

    # charge per unit phase error at the lock voltage
    detector = pdgain.measure_cases(corner, folder / "pd_gain", [("corner", point.vctrl, trims["corner"], [])])["corner"]
    parameters = blocks.parameters(corner, point, trims["corner"], pumps["corner"], filters["corner"], detector.ratio)

    cpu_measure = ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self

    # loop at the corner and at every lock voltage of the drift cases
    model_start = ngspice.python_seconds()
    loop = parameters.loop()
    # a lock voltage outside the pump's range leaves no loop there, and its headroom row fails
    drift_loops = {}
    for name, (_, other) in drifts.items():
        for code, gain in locks[name].items():
            try:
                end_loop = blocks.parameters(corner, gain, drift_trims[name], pumps[name], filters[other],
                                             detector.ratio, *other).loop()
            except blocks.BlockError as outside:
                print(f"{name} band {code}: {outside}", file=sys.stderr)
                drift_loops[name, code] = None
                continue
            drift_loops[name, code] = (end_loop.bandwidth_hz(), end_loop.phase_margin_deg())
    drift_headroom = {name: min(headroom(gain.vctrl, drifts[name][1][1]) for gain in locks[name].values())
                      for name in drifts}

    # control voltage the search can leave: every outcome of the counted windows, the kept band's own lock voltage
    voltages = calibration.lock_voltages(oscillator, timing, TARGET, measured={point.code: point.vctrl})
    worst = min(headroom(voltage, corner.vdd) for voltage in voltages.values())

    # reset to lock over the divider's phases at reset, then loss and return, at both ends of the wide flag's window
    pump = calibration.Pump(parameters.icp_up * parameters.pd_gain, parameters.icp_dn * parameters.pd_gain,
                            parameters.r, parameters.c1, parameters.c2)
    lock_times, failed, relocks, repeats = {}, [], {}, {}
    phases = np.linspace(0, 2 * calibration.CYCLES_PER_COUNT, PHASES, endpoint=False)
    for window in calibration.WINDOW_ENDS:
        runs = [calibration.calibrate(timing, oscillator, pump, high["corner"], phase=phase, window=window)
                for phase in phases]
        failed += [run.fail for run in runs if run.cal_fail]
        if any(run.trim != trims["corner"] for run in runs):
            raise ModelError("the model's trim search disagrees with the bench's")
        if not failed:
            lock_times[window] = max(run.lock for run in runs)

        # any one search window measured twice, as after a missing reference edge
        repeated = calibration.lock_one_repeat(timing, oscillator, pump, high["corner"], phases, window=window)
        if repeated.cal_fail:
            failed.append(f"with one window repeated: {repeated.fail}")
        else:
            repeats[window] = repeated.lock
        times = [calibration.relock_time(timing, oscillator, pump, code, theta, parity=parity, window=window)
                 for code in {code for code, _ in outcomes}
                 for theta in np.linspace(0, 1, THETAS, endpoint=False) for parity in (0, 1)]
        relocks[window] = max(times) if all(math.isfinite(time) for time in times) else math.nan

    # from the first missing edge the PFD holds dn, so fb is bounded by the band's frequency with vctrl at 0 V
    slowest = TARGET - point.kvco * point.vctrl
    if slowest <= 0:
        raise ModelError(f"band {point.code} would stop with vctrl at 0 V by its measured gain")
    refloss = max(calibration.reference_loss_periods(timing, calibration.DIVIDE / slowest, parity=parity) for parity in (0, 1))
    cpu_model = ngspice.python_seconds() - model_start

    print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"vctrl_headroom_v = {worst:.4f}")
    if not failed:
        print(f"lock_us = {max(lock_times.values()) * 1e6:.3f}")
        print(f"lock_us_one_repeat = {max(repeats.values()) * 1e6:.3f}")
    print(f"refloss_periods = {refloss:.2f}")
    if all(math.isfinite(value) for value in relocks.values()):
        print(f"relock_us = {max(relocks.values()) * 1e6:.3f}")
    for window in calibration.WINDOW_ENDS:
        label = f"{window * 1e12:.0f}ps"
        if window in lock_times:
            print(f"lock_us_window_{label} = {lock_times[window] * 1e6:.3f}")
        if math.isfinite(relocks[window]):
            print(f"relock_us_window_{label} = {relocks[window] * 1e6:.3f}")
    for name in drifts:
        print(f"{name}_headroom_v = {drift_headroom[name]:.4f}")
        cases_of = {code: figures for (case, code), figures in drift_loops.items() if case == name}
        if None in cases_of.values():
            continue
        worst_code = min(cases_of, key=lambda code: window_margin(cases_of[code][0] / 1e6))
        print(f"{name}_bandwidth_mhz = {cases_of[worst_code][0] / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {min(margin for _, margin in cases_of.values()):.2f}")

    print(f"pd_gain = {parameters.pd_gain:.4f}")
    print(f"icp_effective_ua = {parameters.icp_effective * 1e6:.2f}")
    print(f"icp_ua = {parameters.icp * 1e6:.2f}")
    print(f"icp_up_ua = {parameters.icp_up * 1e6:.2f}")
    print(f"icp_dn_ua = {parameters.icp_dn * 1e6:.2f}")
    print(f"trim_code = {parameters.trim}")
    print(f"r_filter_kohm = {parameters.r / 1e3:.4f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2 * 1e12:.4f}")
    print(f"kvco_mhz_per_v = {parameters.kvco / 1e6:.1f}")
    print(f"vctrl_lock_v = {parameters.vctrl:.4f}")
    print(f"park_v = {park['corner']:.4f}")
    print(f"band_code = {parameters.code}")
    print(f"loop_gain = {loop.loop_gain():.3f}")
    print(f"peaking_db = {loop.peaking_db():.2f}")
    for label, end in (("cold", COLD), ("hot", HOT)):
        print(f"park_{label}_v = {park[end]:.4f}")
        print(f"band_code_{label} = {ends[end].code}")
        print(f"vctrl_lock_{label}_v = {ends[end].vctrl:.4f}")
        print(f"kvco_{label}_mhz_per_v = {ends[end].kvco / 1e6:.1f}")
    for name in drifts:
        print(f"{name}_trim_code = {drift_trims[name]}")
        for code, gain in locks[name].items():
            print(f"{name}_vctrl_v_{code:02d} = {gain.vctrl:.4f}")
            print(f"{name}_kvco_mhz_per_v_{code:02d} = {gain.kvco / 1e6:.1f}")
            if drift_loops[name, code] is not None:
                bandwidth, margin = drift_loops[name, code]
                print(f"{name}_bandwidth_mhz_{code:02d} = {bandwidth / 1e6:.3f}")
                print(f"{name}_phase_margin_deg_{code:02d} = {margin:.2f}")

    noise_start = ngspice.cpu_seconds() + ngspice.python_seconds()
    for name, value in noise.figures(corner, folder, parameters, vcm).items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"the noise budget gave {name} = {value!r}")
        print(f"{name} = {value:.4g}")
    cpu_noise = ngspice.cpu_seconds() + ngspice.python_seconds() - noise_start

    print(f"cpu_pd_gain_s = {detector.cpu_s:.1f}")
    print(f"cpu_measure_s = {cpu_measure:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_noise_s = {cpu_noise:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self:.1f}")

    if failed:
        raise ModelError(f"calibration fails in the model: {failed[0]}")
    if not all(math.isfinite(value) for value in relocks.values()):
        raise ModelError("the loop does not relock within the lock timeout in the model")
    return 0


def splits():
    """Bandwidth and phase margin after the trim search with each split's resistors, at every code that the search
    can leave with them."""
    corner = ngspice.Corner()
    folder = corner.folder
    timing = logic_timing.read()
    start_children, start_self = ngspice.cpu_seconds(), ngspice.python_seconds()

    park, high, filters = blocks.park_trim_filter(corner, folder / "blocks")
    trims = {case: trim_search(high[case])[0] for case in blocks.RESISTORS}
    with tank_runs.Session(corner, folder / "lock", "lock") as session:
        point = blocks.lock(session, "lock", park["corner"])
        oscillator = Oscillator(dict(point.frequencies), point.kvco, park["corner"])
        _, oscillator = complete(oscillator, lambda searched: search_outcomes(searched, timing), frequency_of(session))
        found = split_locks(session, timing, oscillator, point.code)
    pumps = blocks.pump_currents(corner, folder / "blocks", trims)

    # the splits move Icp but not the pump's timing, so they share the corner's ratio to the dc current
    detector = pdgain.measure_cases(corner, folder / "pd_gain", [("corner", point.vctrl, trims["corner"], [])])["corner"]
    cpu_measure = ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self

    loops = {case: {code: blocks.parameters(corner, gain, trims[case], pumps[case], filters[case], detector.ratio).loop()
                    for code, gain in gains.items()}
             for case, gains in found.items()}
    for case, kept in loops.items():
        bandwidth, margin = worst_loop(kept.values())
        print(f"{case}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"{case}_phase_margin_deg = {margin:.2f}")
    print(f"band_code = {point.code}")
    print(f"trim_code = {trims['corner']}")
    print(f"pd_gain = {detector.ratio:.4f}")
    for case in blocks.SPLITS:
        print(f"{case}_trim_code = {trims[case]}")
        print(f"{case}_r_filter_kohm = {filters[case].r / 1e3:.4f}")
        for code, gain in found[case].items():
            print(f"{case}_vctrl_v_{code:02d} = {gain.vctrl:.4f}")
            print(f"{case}_kvco_mhz_per_v_{code:02d} = {gain.kvco / 1e6:.1f}")
            print(f"{case}_icp_ua_{code:02d} = {np.mean(pumps[case].at(gain.vctrl)) * 1e6:.2f}")
            print(f"{case}_bandwidth_mhz_{code:02d} = {loops[case][code].bandwidth_hz() / 1e6:.3f}")
    print(f"cpu_pd_gain_s = {detector.cpu_s:.1f}")
    print(f"cpu_measure_s = {cpu_measure:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
