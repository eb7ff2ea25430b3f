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
import vco  # noqa: E402

TARGET = 8.0e9
COLD = (-40.0, 1.14)
HOT = (125.0, 1.14)
PHASES = 16
THETAS = 8
EXTRA_BANDS = 4


class ModelError(RuntimeError):
    pass


def complete(corner, name, oscillator, use, temp=None, supply=None):
    # the counted search may read a band that the simulated search passed by when a count lands on an edge, so such
    # a band is simulated at the park voltage and the model runs again
    for attempt in range(EXTRA_BANDS + 1):
        try:
            return use(oscillator), oscillator
        except MissingBand as missing:
            if attempt == EXTRA_BANDS:
                raise
            result = vco.oscillate(corner, f"{name}_band{missing.code}", [(missing.code, oscillator.park)], temp, supply)
            frequencies = oscillator.frequencies | {missing.code: result[0].frequency}
            oscillator = Oscillator(frequencies, oscillator.kvco, oscillator.park)


def drift_headroom(corner, timing, calibrated, park_calibrated, end_calibrated, other, park_other, end_other, name):
    """Lock voltage at the other temperature end with the code that the search leaves at the calibrating end."""
    temp, supply = end_other
    oscillator = Oscillator(dict(calibrated.frequencies), calibrated.kvco, park_calibrated)
    outcomes, _ = complete(corner, f"{name}_search", oscillator, lambda oscillator: search_outcomes(oscillator, timing),
                           *end_calibrated)
    voltages = {}
    for code in sorted({code for code, _ in outcomes}):
        if code == other.code:
            voltages[code] = other.vctrl
            continue
        if code in other.frequencies:
            frequency = other.frequencies[code]
        else:
            frequency = vco.oscillate(corner, f"{name}_park{code}", [(code, park_other)], temp, supply)[0].frequency
        # one run at the estimate, then the measured gain for the rest of the way
        estimate = min(max(park_other + (TARGET - frequency) / other.kvco, 0.05), supply - 0.05)
        measured = vco.oscillate(corner, f"{name}_code{code}", [(code, estimate)], temp, supply)[0].frequency
        voltages[code] = estimate + (TARGET - measured) / other.kvco
    return min(headroom(voltage, supply) for voltage in voltages.values()), voltages


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    timing = logic_timing.read()
    start_children, start_self = ngspice.cpu_seconds(), ngspice.python_seconds()

    # blocks at the corner, then the two temperature ends at the lowest supply
    park, high, filters = blocks.park_trim_filter(corner, folder / "blocks", ends=(COLD, HOT))
    trims = {case: trim_search(high[case])[0] for case in blocks.RESISTORS}
    point = blocks.lock(corner, "lock", park["corner"])
    pumps = blocks.pump_currents(corner, folder / "blocks", trims)
    parameters = blocks.parameters(corner, point, trims["corner"], pumps["corner"], filters["corner"])
    gains = blocks.split_gains(corner, "lock_splits", point)

    # an end that is the corner's own temperature and supply reuses the corner's lock point
    ends = {}
    for label, end in (("cold", COLD), ("hot", HOT)):
        if math.isclose(corner.temp, end[0]) and math.isclose(corner.vdd, end[1]):
            ends[end] = point
        else:
            ends[end] = blocks.lock(corner, f"lock_{label}", park[end], *end)
    cold, hot = ends[COLD], ends[HOT]

    # drift with the code frozen at the other end
    drift_cold_hot, cold_hot_voltages = drift_headroom(corner, timing, cold, park[COLD], COLD, hot, park[HOT], HOT,
                                                      "drift_cold_hot")
    drift_hot_cold, hot_cold_voltages = drift_headroom(corner, timing, hot, park[HOT], HOT, cold, park[COLD], COLD,
                                                      "drift_hot_cold")

    # bands the counted search can read at the corner
    oscillator = Oscillator(dict(point.frequencies), point.kvco, park["corner"])
    outcomes, oscillator = complete(corner, "lock_extra", oscillator, lambda oscillator: search_outcomes(oscillator, timing))
    cpu_measure = ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self

    # loop at the corner and at the splits
    model_start = ngspice.python_seconds()
    loop = parameters.loop()
    splits = {}
    for case in blocks.SPLITS:
        split = blocks.parameters(corner, gains[case], trims[case], pumps[case], filters[case]).loop()
        splits[case] = (split.bandwidth_hz(), split.phase_margin_deg())

    # control voltage the search can leave: every outcome of the counted windows, the kept band's own lock voltage
    voltages = calibration.lock_voltages(oscillator, timing, TARGET, measured={point.code: point.vctrl})
    worst = min(headroom(voltage, corner.vdd) for voltage in voltages.values())

    # reset to lock over the divider's phases at reset, then loss and return
    pump = calibration.Pump(parameters.icp_up, parameters.icp_dn, parameters.r, parameters.c1, parameters.c2)
    runs = [calibration.calibrate(timing, oscillator, pump, high["corner"], phase=phase)
            for phase in np.linspace(0, 2 * calibration.CYCLES_PER_COUNT, PHASES, endpoint=False)]
    failed = [run.fail for run in runs if run.cal_fail]
    if any(run.trim != trims["corner"] for run in runs):
        raise ModelError("the model's trim search disagrees with the bench's")

    # from the first missing edge the PFD holds dn, so fb is bounded by the band's frequency with vctrl at 0 V
    slowest = TARGET - point.kvco * point.vctrl
    if slowest <= 0:
        raise ModelError(f"band {point.code} would stop with vctrl at 0 V by its measured gain")
    refloss = max(calibration.reference_loss_periods(timing, calibration.DIVIDE / slowest, parity=parity) for parity in (0, 1))

    relocks = [calibration.relock_time(timing, oscillator, pump, code, theta, parity=parity)
               for code in {code for code, _ in outcomes}
               for theta in np.linspace(0, 1, THETAS, endpoint=False) for parity in (0, 1)]
    cpu_model = ngspice.python_seconds() - model_start

    print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"vctrl_headroom_v = {worst:.4f}")
    if not failed:
        print(f"lock_us = {max(run.lock for run in runs) * 1e6:.3f}")
    print(f"refloss_periods = {refloss:.2f}")
    if all(math.isfinite(value) for value in relocks):
        print(f"relock_us = {max(relocks) * 1e6:.3f}")
    for case, (bandwidth, margin) in splits.items():
        print(f"{case}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"{case}_phase_margin_deg = {margin:.2f}")
    print(f"drift_cold_hot_headroom_v = {drift_cold_hot:.4f}")
    print(f"drift_hot_cold_headroom_v = {drift_hot_cold:.4f}")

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
    for case in blocks.SPLITS:
        print(f"{case}_trim_code = {trims[case]}")
        print(f"{case}_icp_ua = {np.mean(pumps[case].at(gains[case].vctrl)) * 1e6:.2f}")
        print(f"{case}_r_filter_kohm = {filters[case].r / 1e3:.4f}")
        print(f"{case}_kvco_mhz_per_v = {gains[case].kvco / 1e6:.1f}")
        print(f"{case}_offset_mhz = {(gains[case].frequency - TARGET) / 1e6:.1f}")
    for label, end, point_end in (("cold", COLD, cold), ("hot", HOT, hot)):
        print(f"park_{label}_v = {park[end]:.4f}")
        print(f"band_code_{label} = {point_end.code}")
        print(f"vctrl_lock_{label}_v = {point_end.vctrl:.4f}")
        print(f"kvco_{label}_mhz_per_v = {point_end.kvco / 1e6:.1f}")
    for code, voltage in cold_hot_voltages.items():
        print(f"drift_cold_hot_vctrl_v_{code:02d} = {voltage:.4f}")
    for code, voltage in hot_cold_voltages.items():
        print(f"drift_hot_cold_vctrl_v_{code:02d} = {voltage:.4f}")

    import noise
    noise_start = ngspice.cpu_seconds() + ngspice.python_seconds()
    for name, value in noise.figures(corner, folder, parameters).items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"the noise budget gave {name} = {value!r}")
        print(f"{name} = {value:.4g}")
    cpu_noise = ngspice.cpu_seconds() + ngspice.python_seconds() - noise_start

    print(f"cpu_measure_s = {cpu_measure:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_noise_s = {cpu_noise:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds() - start_children + ngspice.python_seconds() - start_self:.1f}")

    if failed:
        raise ModelError(f"calibration fails in the model: {failed[0]}")
    if not all(math.isfinite(value) for value in relocks):
        raise ModelError("the loop does not relock within the lock timeout in the model")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
