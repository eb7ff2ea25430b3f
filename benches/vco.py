import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import bands, ngspice  # noqa: E402
from tank_runs import BenchError, Session  # noqa: E402
import blocks  # noqa: E402
import dividers  # noqa: E402
import lockpoint  # noqa: E402

CODES = range(bands.BANDS)
MARGIN = 0.25
TARGET = 8.0e9
# thin-oxide mos, gate to source at most 1.65 V at 125 C (kit process specification, section 2, nmos and pmos)
OXIDE_RATING = 1.65


def control_points(vdd):
    return np.array([MARGIN, vdd - MARGIN])


def kvco_sweep(session, table, ends):
    # a band whose outer midpoints lie on one side of the target is not swept further, since its frequency rises with
    # vctrl. The outer pair nearer the band's crossing in the table runs first, and alone ends a band that it puts
    # beyond the target.
    midpoints = bands.sweep_midpoints(session.supply)
    points = bands.sweep_points(midpoints)
    outer = bands.sweep_points(midpoints[[0, -1]])
    rows = []
    for code in bands.bands_reaching(table, ends, TARGET):
        crossing = np.interp(TARGET, np.sort(table[code]), np.asarray(ends)[np.argsort(table[code])])
        sides = [0, -1] if crossing - midpoints[0] <= midpoints[-1] - crossing else [-1, 0]
        runs = []
        for side in sides:
            runs += [session.oscillate(code, value) for value in bands.sweep_points(midpoints[[side]])]
            measured = bands.band_slopes(code, *zip(*[(run.setting, run.vctrl, run.frequency) for run in runs]),
                                         np.sort(midpoints[sides[:len(runs) // 2]]))
            beyond = measured.frequencies[0] > TARGET if side == 0 else measured.frequencies[-1] < TARGET
            if beyond:
                break
        else:
            runs += [session.oscillate(code, value) for value in points if not np.any(np.isclose(outer, value))]
            rows += [(code, run.setting, run.vctrl, run.frequency) for run in runs]
    return bands.kvco_sweep(rows, midpoints, TARGET)


def write_sweep(path, sweep):
    rows = [(code, *values) for code, slopes in sorted(sweep.bands.items())
            for values in zip(slopes.settings, slopes.midpoints, slopes.frequencies, slopes.kvco, *slopes.low.T, *slopes.high.T)]
    np.savetxt(path, np.array(rows), fmt=["%d"] + ["%.6e"] * 8, delimiter=",",
               header="code,setting,vctrl,frequency,kvco,vctrl_low,frequency_low,vctrl_high,frequency_high")


def bank_body(netlist):
    text = Path(netlist).read_text()
    start = re.search(r"^\.subckt\s+cdac_bank\s", text, re.M | re.I)
    if start is None:
        raise BenchError(f"no cdac_bank in {netlist}")
    end = re.search(r"^\.ends", text[start.end():], re.M | re.I)
    return text[start.end():start.end() + end.start()] if end else text[start.end():]


def switch_plates(netlist, unit, line):
    # the schematic names a unit's plates; in the flat extracted bank, a switch on the line joins two capacitor plates
    body = bank_body(netlist)
    if re.search(rf"^\s*{re.escape(unit)}\s", body, re.M | re.I):
        return f"xbank.{unit}.a", f"xbank.{unit}.b"
    devices = [line_.split() for line_ in body.splitlines() if line_[:1].lower() == "x"]
    plates = {fields[2].lower() for fields in devices if len(fields) > 3 and fields[3].lower() == "cap_cmim"}
    for fields in devices:
        if len(fields) > 5 and fields[5].lower() == "sg13_lv_nmos" and fields[2].lower() == line:
            drain, source = fields[1].lower(), fields[3].lower()
            if drain in plates and source in plates:
                return f"xbank.{drain}", f"xbank.{source}"
    raise BenchError(f"the bank netlist has no unit {unit} and no switch on {line} between two capacitor plates")


def oxide_probes(netlist):
    # switch of a thermometer unit and of both binary units: gate on its control line, drain and source on the two plates
    switches = {f"switch_{line}": (line, *switch_plates(netlist, unit, line))
                for unit, line in (("xt0u0", "t0"), ("xb1u0", "b1"), ("xb0u0", "b0"))}
    # varactor segments: gate on the coupled node, source and drain tied to vctrl
    varactors = {f"varactor_{side}{segment}": (f"xcore.g{side}{segment}", "vctrl", "vctrl")
                 for side in "pn" for segment in (1, 2, 3)}
    return switches | varactors


def oxide_voltage(result, devices):
    worst = 0.0
    for name, (gate, drain, source) in devices.items():
        for terminal in (drain, source):
            across = np.abs(result.extra[gate] - result.extra[terminal])
            if across.size == 0 or not np.all(np.isfinite(across)):
                raise BenchError(f"no oxide voltage for {name} in band {result.code}")
            worst = max(worst, float(across.max()))
    return worst


def divider_margin(corner, fmax):
    highest = dividers.highest_input_hz(corner, corner.folder / "dividers")
    if not np.isfinite(highest) or highest <= 0:
        raise BenchError(f"divider search gave {highest}")
    return 100 * (highest / fmax - 1)


def main():
    corner = ngspice.Corner()
    vctrl = control_points(corner.vdd)
    devices = oxide_probes(corner.netlist)
    nodes = sorted({node for terminals in devices.values() for node in terminals} - {"vctrl"})
    vectors = [f"v({node})" for node in nodes]
    cpu = {}

    start = ngspice.cpu_seconds()
    with Session(corner, corner.folder / "vco_bands", "vco_bands", probes=vectors) as session:
        cpu["operating_point"] = ngspice.cpu_seconds() - start
        part = session.cpu_seconds()
        results = {}
        for code in CODES:
            for value in vctrl:
                # the bank all off and all on carry the oxide probes
                probes = (vectors, nodes) if code in (0, bands.BANDS - 1) else ((), ())
                results[code, value] = session.oscillate(code, value, *probes)
        cpu["bands"] = session.cpu_seconds() - part
        table = np.array([[results[code, value].frequency for value in vctrl] for code in CODES])

        part, count = session.cpu_seconds(), session.count
        sweep = kvco_sweep(session, table, vctrl)
        cpu["kvco_sweep"], sweep_runs = session.cpu_seconds() - part, session.count - count
        lock = lockpoint.locate(session, TARGET)
        cpu["lock"] = lock.cpu_s

    np.savetxt(corner.folder / "bands.csv", np.column_stack([list(CODES), table]), fmt="%.6e", delimiter=",",
               header="code," + ",".join(f"{value:.3f}" for value in vctrl))
    curve = [(point.vctrl, point.frequency) for point in lock.curve]
    np.savetxt(corner.folder / "lock.csv", np.array(curve), fmt="%.6e", delimiter=",",
               header=f"vctrl,frequency,code {lock.code}")
    write_sweep(corner.folder / "kvco_sweep.csv", sweep)
    fmin, fmax = bands.frequency_range(table, vctrl)
    overlap = bands.least_overlap(table, vctrl)
    step, span = bands.steps(table, vctrl), bands.spans(table, vctrl)
    at_target = bands.steps_at(table, vctrl, TARGET)
    switches = {name: terminals for name, terminals in devices.items() if name.startswith("switch")}
    varactors = {name: terminals for name, terminals in devices.items() if name.startswith("varactor")}
    ends = [(code, value) for code in (0, bands.BANDS - 1) for value in vctrl]
    oxide = {"oxide_bank_off_v": max(oxide_voltage(results[0, value], switches) for value in vctrl),
             "oxide_bank_on_v": max(oxide_voltage(results[bands.BANDS - 1, value], switches) for value in vctrl),
             "oxide_varactor_v": max(oxide_voltage(results[case], varactors) for case in ends)}

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {100 * overlap:.1f}")
    for code in CODES:
        print(f"band_step_mhz_{code:02d} = {step[code] / 1e6:.2f}")
    for code in CODES:
        print(f"varactor_span_mhz_{code:02d} = {span[code] / 1e6:.2f}")
    print(f"span_over_step_min = {np.min(span / step):.2f}")
    worst = np.unravel_index(np.argmax(at_target), at_target.shape)
    print(f"step_8ghz_max_mhz = {at_target.max() / 1e6:.2f}")
    print(f"step_8ghz_min_mhz = {at_target.min() / 1e6:.2f}")
    print(f"step_8ghz_max_code = {worst[0]}")
    print(f"lock_code = {lock.code}")
    print(f"lock_vctrl_v = {lock.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {lock.kvco / 1e6:.1f}")
    print(f"lock_runs = {lock.runs}")
    for name, (value, code, voltage) in (("min", sweep.lowest), ("max", sweep.highest)):
        print(f"kvco_sweep_{name}_mhz_per_v = {value / 1e6:.1f}")
        print(f"kvco_sweep_{name}_code = {code}")
        print(f"kvco_sweep_{name}_v = {voltage:.3f}")
    for code, slopes in sorted(sweep.bands.items()):
        print(f"kvco_sweep_min_mhz_per_v_{code:02d} = {slopes.kvco.min() / 1e6:.1f}")
        print(f"kvco_sweep_max_mhz_per_v_{code:02d} = {slopes.kvco.max() / 1e6:.1f}")
    print(f"kvco_sweep_bands = {len(sweep.bands)}")
    print(f"kvco_sweep_first_code = {min(sweep.bands)}")
    print(f"kvco_sweep_last_code = {max(sweep.bands)}")
    print(f"kvco_sweep_runs = {sweep_runs}")
    print(f"swing_v = {lock.swing:.3f}")
    print(f"tail_ma = {lock.tail_current * 1e3:.3f}")
    print(f"supply_ma = {lock.supply_current * 1e3:.3f}")
    for name, value in oxide.items():
        print(f"{name} = {value:.3f}")
    print(f"oxide_max_v = {max(oxide.values()):.3f}")
    print(f"oxide_rating_v = {OXIDE_RATING:.2f}")
    sys.stdout.flush()

    # the loop at the sweep's lowest and highest kvco, with the pump and filter measured here at the lock point
    part = ngspice.cpu_seconds() + ngspice.python_seconds()
    parameters = blocks.loop_parameters(corner, corner.folder / "loop", lock)
    for name, (value, _, _) in (("min", sweep.lowest), ("max", sweep.highest)):
        loop = parameters.loop(kvco=value)
        print(f"kvco_sweep_{name}_bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
        print(f"kvco_sweep_{name}_phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"loop_icp_effective_ua = {parameters.icp_effective * 1e6:.2f}")
    cpu["loop"] = ngspice.cpu_seconds() + ngspice.python_seconds() - part
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    sys.stdout.flush()

    # the divider search runs last, after the oscillator's own figures are out
    part = ngspice.cpu_seconds()
    margin = divider_margin(corner, fmax)
    print(f"cpu_divider_search_s = {ngspice.cpu_seconds() - part:.1f}")
    print(f"divider_margin_pct = {margin:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds() + ngspice.python_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
