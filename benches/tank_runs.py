import os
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
        self.vcm = vcm = common_mode(corner, self.folder, temp, supply)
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
