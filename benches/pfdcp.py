import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.calibration import trim_search  # noqa: E402
from txpll import ngspice  # noqa: E402
from txpll.ngspice import Corner, SimulationError, run  # noqa: E402
from txpll.pump import (cycle_average, detector_span, error_label, loop_gain, median_pulse,  # noqa: E402
                        park_error_mv, records, spur_dbc, tone_amplitude, worst_mismatch_pct, zero_crossing)
from txpll.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from lockpoint import lock_point  # noqa: E402
import pdgain  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9
ENABLE = 2.5e-9
EDGE = 100e-12
FIRST = 1e-9
PARK_SPAN = 0.15

# trtol=1 in the deck places the steps on the pump's edges, so the largest step can be 40 ps; against 10 ps it moved
# the static phase error by 0.4 ps at typ and the spur by less than 0.1 dB
STEP = 40e-12
SETTLE_CYCLES = 3
LOCK_CYCLES = 5
# the average current climbs more slowly than Icp per unit error over a step of 100 ps or more, so the second run
# aims this far past the zero that Icp predicts, to bracket it
OVERSHOOT = 30e-12

# a first guess of refbuf's delay for placing the feedback edge; each run measures the offset at the pfd's pins
REFBUF_DELAY = 60e-12

# icp x r at code 4, typical corner, from `signoff sim signoff/txpll.toml pfdcp --corner typ --samples 0`
TYPICAL_ICP_R = 1.5522


def deck(template, **fields):
    return (HERE / template).read_text().format(**fields)


def subcircuit_is_empty(netlist, name):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    body = [line for line in match[1].splitlines() if line.strip() and not line.lstrip().startswith(("*", "+"))]
    return not body


def clock_wave(vdd, rises):
    points = ["0 0"]
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + PERIOD / 2:.6e} {vdd}", f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def control_levels(vdd):
    return [0.25, vdd / 2, vdd - 0.25]


def dc_figures(corner):
    vdd = corner.vdd
    levels = control_levels(vdd)
    text = deck("pfdcp_dc.sp", preamble=corner.preamble(), vdd=vdd, mid=vdd / 2,
                levels=" ".join(f"{level:.4f}" for level in levels),
                park_low=f"{vdd / 2 - PARK_SPAN:.4f}", park_high=f"{vdd / 2 + PARK_SPAN:.4f}")
    output = run(text, corner.folder, "dc")

    ups = records(output, "pump_up", 2, len(levels))
    downs = records(output, "pump_dn", 2, len(levels))
    if [u[0] for u in ups] != [d[0] for d in downs]:
        raise SimulationError("pump runs at different control voltages for up and down")
    pairs = [(u[1], d[1]) for u, d in zip(ups, downs)]
    codes = {int(round((4 * b2 + 2 * b1 + b0) / vdd)): (high > vdd / 2, up)
             for b2, b1, b0, high, up in records(output, "trim", 5, 8)}
    if sorted(codes) != list(range(8)):
        raise SimulationError(f"trim run covered codes {sorted(codes)}")
    (supply_on,), = records(output, "check_on", 1, 1)
    (check_high, supply_off), = records(output, "check_off", 2, 1)
    (park,), = records(output, "park", 1, 1)
    (resistance,), = records(output, "filter", 1, 1)
    if not resistance > 0:
        raise SimulationError(f"loop filter resistor reads {resistance} Ohm")

    code, _ = trim_search({trim: high for trim, (high, _) in codes.items()})
    up_mid, down_mid = pairs[1]
    return {
        "icp_up_ua": up_mid * 1e6,
        "icp_dn_ua": down_mid * 1e6,
        "updn_mismatch_pct": abs(worst_mismatch_pct(pairs)),
        "r_filter_kohm": resistance / 1e3,
        "icp_r_kohm_ua": (up_mid + down_mid) / 2 * resistance * 1e3,
        "icp_r_ratio": (up_mid + down_mid) / 2 * resistance / TYPICAL_ICP_R,
        "trim_code": code,
        "trim_icp_ratio": codes[code][1] / codes[4][1],
        "trim_check_off_high": float(check_high > vdd / 2),
        "trim_check_ua": (supply_on - supply_off) * 1e6,
        "park_v": park,
        "park_error_mv": park_error_mv(park, vdd, corner.temp),
    }


def locked_run(corner, offset, name, vlock):
    vdd = corner.vdd
    cycles = SETTLE_CYCLES + LOCK_CYCLES
    ref_rises = FIRST + np.arange(cycles + 1) * PERIOD
    stop = FIRST + cycles * PERIOD + PERIOD / 2
    text = deck("pfdcp_locked.sp", preamble=corner.preamble(), vdd=vdd, vlock=f"{vlock:.4f}", name=name,
                ref_wave=clock_wave(vdd, ref_rises), fb_wave=clock_wave(vdd, ref_rises + offset),
                enable=f"{ENABLE:.4e}", enable_done=f"{ENABLE + EDGE:.4e}", step=f"{STEP:.3e}", stop=f"{stop:.6e}")
    run(text, corner.folder, name)
    wave = read_wrdata(corner.folder / f"{name}.dat", ["current", "vctrl", "ref", "fb", "up", "dn"])
    time = wave["time"]
    ref = crossings(time, wave["ref"], vdd / 2, "rise")
    fb = crossings(time, wave["fb"], vdd / 2, "rise")
    start = FIRST + SETTLE_CYCLES * PERIOD - PERIOD / 4
    ref, fb = ref[ref > start], fb[fb > start]
    count = min(ref.size, fb.size)
    if count < LOCK_CYCLES:
        raise WaveformError(f"{name}: {ref.size} reference and {fb.size} feedback edges in the window")
    pin = float(np.mean((fb[:count] - ref[:count] + PERIOD / 2) % PERIOD - PERIOD / 2))
    window = ref[0] - PERIOD / 4
    current = cycle_average(time, wave["current"], window, PERIOD, LOCK_CYCLES)
    ripple = tone_amplitude(time, wave["vctrl"], 1 / PERIOD, window, LOCK_CYCLES)
    widths = [median_pulse(time, wave[output], vdd / 2, window, LOCK_CYCLES) for output in ("up", "dn")]
    return offset, pin, current, ripple, widths


def locked_figures(corner, icp, vlock, kvco):
    # the feedback edge moved until the pump's average current changes sign: a first run with the pins about aligned,
    # a second just past the zero that the pump's gain predicts, a third at the zero of the first two
    runs = [locked_run(corner, REFBUF_DELAY, "locked0", vlock)]
    source, pin, current, *_ = runs[0]
    target = pin - current / (icp / PERIOD) - np.sign(current) * OVERSHOOT
    runs.append(locked_run(corner, source + target - pin, "locked1", vlock))
    (_, pin0, current0, *_), (_, pin1, current1, *_) = runs
    if current1 == current0:
        raise SimulationError("the first two locked runs gave the same current")
    target = pin0 - current0 * (pin1 - pin0) / (current1 - current0)
    runs.append(locked_run(corner, source + target - pin, "locked2", vlock))

    pin_zero = zero_crossing([r[1] for r in runs], [r[2] for r in runs])
    nearest = min(runs, key=lambda r: abs(r[2]))
    return {
        "phase_error_ps": abs(pin_zero) * 1e12,
        "ripple_mv": nearest[3] * 1e3,
        "spur_dbc": spur_dbc(kvco, nearest[3], 1 / PERIOD),
        "up_pulse_ps": nearest[4][0] * 1e12,
        "dn_pulse_ps": nearest[4][1] * 1e12,
    }


def detector_figures(corner, vlock, cpu):
    before = ngspice.cpu_seconds()
    gain = pdgain.measure_cases(corner, corner.folder / "pdgain", [("lock", vlock, 4, [])])["lock"]
    cpu["pd_gain"] = ngspice.cpu_seconds() - before
    figures = {"pd_gain": gain.ratio, "icp_effective_ua": gain.icp_effective * 1e6}

    before = ngspice.cpu_seconds()
    span = pdgain.measure_cases(corner, corner.folder / "pdgain_span", [("lock", vlock, 4, [])], pdgain.SPAN)["lock"]
    cpu["pd_gain_span"] = ngspice.cpu_seconds() - before
    whole, least, greatest = detector_span(span.errors, span.currents, span.icp_dc, PERIOD)
    figures |= {"pd_gain_span": whole, "pd_gain_span_local_min": least, "pd_gain_span_local_max": greatest,
                "pd_span_pin_offset_ps": float(np.max(np.abs(span.errors - pdgain.SPAN))) * 1e12}
    for nominal, current in zip(pdgain.SPAN, span.currents):
        figures[f"charge_fc_at_{error_label(float(nominal))}"] = current * PERIOD * 1e15
    return figures


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    for block in ("refbuf", "pfd", "cpump", "bias_cgm", "loop_filter"):
        if subcircuit_is_empty(corner.netlist, block):
            raise SimulationError(f"{block} holds no devices")
    figures, cpu = {}, {}

    before = ngspice.cpu_seconds()
    lock = lock_point(corner)
    cpu["lockpoint"] = ngspice.cpu_seconds() - before
    figures |= {"lock_code": lock.code, "lock_vctrl_v": lock.vctrl, "kvco_mhz_per_v": lock.kvco / 1e6}

    # the mismatch samples judge the spur and the static phase error alone, so the detector sweeps run at the corners
    if not corner.seed:
        figures |= detector_figures(corner, lock.vctrl, cpu)

    before = ngspice.cpu_seconds()
    figures |= dc_figures(corner)
    cpu["dc"] = ngspice.cpu_seconds() - before
    icp = (figures["icp_up_ua"] + figures["icp_dn_ua"]) / 2 * 1e-6
    figures["loop_gain"] = loop_gain(icp, figures["r_filter_kohm"] * 1e3, lock.kvco)
    figures["trim_loop_gain"] = figures["loop_gain"] * figures["trim_icp_ratio"]

    before = ngspice.cpu_seconds()
    figures |= locked_figures(corner, icp, lock.vctrl, lock.kvco)
    cpu["locked"] = ngspice.cpu_seconds() - before

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError, OSError, RuntimeError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
