import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import bands, ngspice, waveform  # noqa: E402

DECK = ROOT / "benches" / "vco.sp"
CODES = range(bands.BANDS)
MARGIN = 0.25
STOP = 2.4e-9
WINDOW = 0.9e-9
# the tank starts near its final swing, because from a small kick it grows with a time constant of 4 ns at ss and -40 C
KICK = 0.2
DRIFT = 1e-3
# a tank whose swing still moves reads off: at ss and -40 C one growing by a fifth across the window read 46 MHz low,
# and one falling by 4.5% read 8 MHz high
SWING_DRIFT = 0.02
RETRIES = (1, 2, 4)
STEPS_PER_CYCLE = 50
TARGET = 8.0e9
# thin-oxide mos, gate to source at most 1.65 V at 125 C (kit process specification, section 2, nmos and pmos)
OXIDE_RATING = 1.65
TAIL = "@n.xcore.xmt.nsg13_lv_nmos[ids]"
PROBES = ["outp", "outn", "supply", "tail", "vctrl"]


class BenchError(RuntimeError):
    pass


class Unsettled(BenchError):
    pass


@dataclass
class Oscillation:
    frequency: float
    swing: float
    supply_current: float
    tail_current: float
    vctrl: float
    code: int = 0
    setting: float = 0.0
    step: float = 0.0
    extra: dict = field(default_factory=dict)


def control_points(vdd):
    return np.array([MARGIN, vdd - MARGIN])


def code_levels(code, vdd):
    try:
        return {f"v{name}": level for name, level in bands.code_levels(code, vdd).items()}
    except ValueError as error:
        raise BenchError(str(error)) from None


def highest_frequency(code, vctrl):
    # a generous bound from the typical tank, so that the step gives at least 50 a cycle at every corner
    return 9.9e9 - 60e6 * code + 300e6 * vctrl


def time_step(code, vctrl):
    return 1 / (STEPS_PER_CYCLE * highest_frequency(code, vctrl))


def deck(corner, name, supply, vcm=None, control=""):
    initial = "" if vcm is None else f".ic v(outp)={vcm + KICK:.4f} v(outn)={vcm - KICK:.4f}"
    return DECK.read_text().format(name=name, header=corner.header, netlist=corner.netlist, root=ROOT, supply=f"{supply:.4f}",
                                   vctrl=f"{supply / 2:.4f}", initial=initial, control=control)


def conditions(corner, temp, supply):
    supply = corner.vdd if supply is None else float(supply)
    lines = [] if temp is None else [f"option temp={float(temp):.2f}"]
    return supply, lines


def common_mode(corner, folder, temp=None, supply=None):
    # the kick goes either side of the tank's own common mode, so the ac-coupled nodes start near their final values
    supply, lines = conditions(corner, temp, supply)
    lines += ["op", "let vcm = (v(outp) + v(outn)) / 2", "print vcm"]
    found = ngspice.values(ngspice.run(deck(corner, "vco_op", supply, control="\n".join(lines)), folder, "vco_op"))
    if "vcm" not in found or not np.isfinite(found["vcm"]):
        raise BenchError("operating point gave no tank common mode")
    return found["vcm"]


class Session:
    """one ngspice process fed case by case through a pipe, so the models load once"""

    def __init__(self, corner, folder, name, temp=None, supply=None, probes=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name, self.count = name, 0
        self.supply, lines = conditions(corner, temp, supply)
        vcm = common_mode(corner, self.folder, temp, supply)
        lines.append(f"save v(outp) v(outn) i(vvco) {TAIL} v(vctrl) {' '.join(probes)}")
        (self.folder / f"{name}.sp").write_text(deck(corner, name, self.supply, vcm, "\n".join(lines)))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

    def send(self, lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice left session {self.name}; see {self.log.name}") from None

    def wait(self, marker):
        # ngspice writes the marker after the lines before it, and a crash ends the process
        while not marker.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice left session {self.name}; see {self.log.name}")
            time.sleep(0.02)

    def oscillate(self, code, vctrl, probes=(), names=()):
        # a slow start, seen at ss and -40 C, gets runs of twice and four times the length before it counts as a failure
        for scale in RETRIES[:-1]:
            try:
                return self.run(code, vctrl, probes, names, scale * STOP)
            except Unsettled:
                pass
        return self.run(code, vctrl, probes, names, RETRIES[-1] * STOP)

    def run(self, code, vctrl, probes, names, stop):
        index, self.count = self.count, self.count + 1
        path, marker = self.folder / f"{self.name}_{index:02d}.txt", self.folder / f"{self.name}_{index:02d}.done"
        for stale in (path, marker):
            stale.unlink(missing_ok=True)
        step = time_step(code, vctrl)
        levels = code_levels(code, self.supply) | {"vctl": vctrl}
        lines = ["destroy all"] + [f"alter {source} dc = {level:.4f}" for source, level in levels.items()]
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"let itail = {TAIL}",
                  f"wrdata {path.name} v(outp) v(outn) i(vvco) itail v(vctrl) {' '.join(probes)}", f"echo done > {marker.name}"]
        self.send(lines)
        self.wait(marker)
        result = measure(path, f"{self.name} band {code} at {vctrl:.3f} V", PROBES + list(names), step, stop)
        result.code, result.setting = code, vctrl
        return result

    def cpu_seconds(self):
        # the live process's own time, since the children's account fills only when it ends
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise BenchError(f"cannot read the cpu time of session {self.name}") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.send(["quit"])
                self.process.stdin.close()
            except (BenchError, OSError):
                pass
            self.process.wait()
        self.log.close()
        text = (self.folder / f"{self.name}.log").read_text()
        errors = [line.strip() for line in text.splitlines() if ngspice.ERROR.search(line)]
        if errors:
            raise BenchError(f"session {self.name}: {errors[0]}; see {self.log.name}")


def measure(path, label, names=PROBES, step=None, stop=STOP):
    data = waveform.read_wrdata(path, names)
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"{label} stopped at {time[-1]:g} s")
    start, middle = stop - WINDOW, stop - WINDOW / 2
    frequency = waveform.differential_frequency(time, data["outp"], data["outn"], start)
    before = time <= middle
    early = waveform.differential_frequency(time[before], data["outp"][before], data["outn"][before], start, least_cycles=2)
    late = waveform.differential_frequency(time, data["outp"], data["outn"], middle, least_cycles=2)
    if abs(late - early) > DRIFT * frequency:
        raise Unsettled(f"{label} has not settled in {stop * 1e9:.1f} ns: {early / 1e9:.4f} GHz then {late / 1e9:.4f} GHz")
    differential = data["outp"] - data["outn"]
    first = np.ptp(differential[(time >= start) & before]) / 2
    second = np.ptp(differential[time >= middle]) / 2
    if abs(second - first) > SWING_DRIFT * second:
        raise Unsettled(f"{label} has not settled in {stop * 1e9:.1f} ns: its swing went from {first:.3f} V to {second:.3f} V")
    if step is not None and step * frequency * STEPS_PER_CYCLE > 1:
        raise BenchError(f"{label} ran {1 / (step * frequency):.0f} steps a cycle, fewer than {STEPS_PER_CYCLE}")
    inside = time >= start
    swing = np.ptp(data["outp"][inside] - data["outn"][inside]) / 2
    supply = -waveform.average(time, data["supply"], start, stop)
    tail = waveform.average(time, data["tail"], start, stop)
    vctrl = waveform.average(time, data["vctrl"], start, stop)
    extra = {name: data[name][inside] for name in names}
    return Oscillation(frequency, swing, supply, tail, vctrl, step=step or 0.0, extra=extra)


def oscillate(corner, name, cases, temp=None, supply=None):
    with Session(corner, corner.folder / name, name, temp, supply) as session:
        return [session.oscillate(code, vctrl) for code, vctrl in cases]


def kvco_sweep(session, table, ends):
    # a band whose outer midpoints lie on one side of the target is not swept further, since its frequency rises with vctrl
    midpoints = bands.sweep_midpoints(session.supply)
    points = bands.sweep_points(midpoints)
    outer = bands.sweep_points(midpoints[[0, -1]])
    rows = []
    for code in bands.bands_reaching(table, ends, TARGET):
        runs = [session.oscillate(code, value) for value in outer]
        first = bands.band_slopes(code, *zip(*[(run.setting, run.vctrl, run.frequency) for run in runs]), midpoints[[0, -1]])
        if not bands.reaches(first, TARGET):
            continue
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
    import dividers
    highest = dividers.highest_input_hz(corner, corner.folder / "dividers")
    if not np.isfinite(highest) or highest <= 0:
        raise BenchError(f"divider search gave {highest}")
    return 100 * (highest / fmax - 1)


def main():
    import lockpoint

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
    import blocks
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
