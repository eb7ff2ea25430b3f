import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txpll import bands, ngspice, waveform  # noqa: E402
from txpll.divider import division_ratio  # noqa: E402

TEMPLATE = ROOT / "benches" / "dividers.sp"
RATIO = 32
COUNT_RATIO = 2 * RATIO
# 0.83 of the inductance would give only 1/sqrt(0.83) = 1.098 times the real tank's top, short of the 10 % row
# before the coil's fixed capacitance and the smaller swing take their share. 0.78 gives 1/sqrt(0.78) = 1.13,
# which leaves the top setting above 1.1 times the real tank with a band or two to spare.
COIL_SCALE = 0.78
TOP_CODE, BOTTOM_CODE = 0, 31
STEPS_PER_CYCLE = 50
# the tank starts near its final swing, because from a 100 ps kick the scaled tank at ss and -40 C grew with
# a time constant of about 4 ns and reached full swing only 10 ns after the chain is first judged
KICK = 0.2
START_TOLERANCE = 1e-3
# a large start carries a tank that cannot start from rest through the window: at ss and -40 C band 24 lost 23 %
# of its swing between the window's halves, where bands that start move by under 1 %
SWING_DRIFT = 0.02
# the first run's step and length are set from these bounds, and every later run's from the top band measured
FIRST_BOUNDS_HZ = (9.0e9, 11.5e9)
# the converter's self-bias settles with a time constant near 2 ns at the slow corner, and a chain judged
# before that miscounts its first fb period
SETTLE = 5e-9
FB_PERIODS = 4
COUNT_PERIODS = 1
# four fb periods, and one cnt_clk period after the first fb edge, from any phase
WINDOW_CYCLES = RATIO * (FB_PERIODS + 1) + 20
BLOCKS = ("div2_cml", "cml2cmos", "div16_tspc", "div2_tspc")
VECTORS = ("tankp", "tankn", "halfp", "halfn", "half", "fb", "cnt_clk") + BLOCKS


class DividerError(RuntimeError):
    pass


@dataclass
class Run:
    code: int
    vctrl: float
    frequency: float
    fb_ratio: int | None
    count_ratio: int | None
    half_low: float
    half_high: float
    currents: dict

    @property
    def divides(self):
        return self.fb_ratio == RATIO and self.count_ratio == COUNT_RATIO


def deck(corner, code, vctrl, step, stop):
    return ngspice.fill(TEMPLATE.read_text(), {
        "code": code, "vctrl_volts": f"{vctrl:.4f}", "header": corner.header, "netlist": corner.netlist,
        "code_sources": bands.code_sources(code, corner.vdd), "coil_scale": COIL_SCALE,
        "kick": f"{KICK:.3f}", "step": f"{step:.4e}", "stop": f"{stop:.4e}"})


def edges(data, plus, minus=None, level=0.0, start=0.0):
    value = data[plus] - (data[minus] if minus else 0.0)
    found = waveform.crossings(data["time"], value, level, "rise")
    return found[found >= start]


def tank_common_mode(text, vdd):
    common = ngspice.values(text).get("tank_cm")
    if common is None or not 0 < common < vdd:
        raise DividerError(f"the operating point gave a tank common mode of {common}")
    return common


def check_start(data, common):
    plus, minus = data["tankp"][0], data["tankn"][0]
    if not all(abs(error) <= START_TOLERANCE for error in ((plus + minus) / 2 - common, plus - minus - 2 * KICK)):
        raise DividerError(f"the tank started at {plus:.4f} and {minus:.4f} V, not {KICK:g} V either side of {common:.4f} V")


def swing_change(time, differential, start):
    # the second half's swing against the first's, from start to the end of the run
    middle = (start + time[-1]) / 2
    halves = [differential[(time >= start) & (time < middle)], differential[time >= middle]]
    if min(half.size for half in halves) < 2 or not all(np.all(np.isfinite(half)) for half in halves):
        raise DividerError(f"no tank swing to compare after {start:g} s")
    first, second = (np.ptp(half) / 2 for half in halves)
    if not second > 0:
        raise DividerError(f"the tank has no swing after {middle:g} s")
    return (second - first) / second


def simulate(corner, folder, code, vctrl, bounds):
    lowest, bound = bounds
    step = 1 / (STEPS_PER_CYCLE * bound)
    stop = SETTLE + WINDOW_CYCLES / lowest
    name = f"chain_code{code:02d}"
    subfolder = Path(folder) / name
    common = tank_common_mode(ngspice.run(deck(corner, code, vctrl, step, stop), subfolder, name), corner.vdd)
    data = waveform.read_wrdata(subfolder / "chain.txt", list(VECTORS))
    if data["time"][-1] < stop * 0.999:
        raise DividerError(f"{name} stopped at {data['time'][-1]:g} s")
    check_start(data, common)

    level = corner.vdd / 2
    # the tank is at full swing half a nanosecond before the chain's outputs are judged
    tank = edges(data, "tankp", "tankn", start=SETTLE - 0.5e-9)
    settled = tank[tank >= SETTLE]
    if settled.size < COUNT_RATIO:
        raise DividerError(f"the tank gave {settled.size} cycles after {SETTLE:g} s in band {code}")
    frequency = (settled.size - 1) / (settled[-1] - settled[0])
    if frequency > bound:
        raise DividerError(f"band {code} runs at {frequency / 1e9:.3f} GHz, above the {bound / 1e9:.3f} GHz the step was set for")
    change = swing_change(data["time"], data["tankp"] - data["tankn"], SETTLE)
    if not abs(change) <= SWING_DRIFT:
        raise DividerError(f"the tank's swing in band {code} moved by {100 * change:.1f}% across the window")

    # cnt_clk is judged from the first fb edge on, so an edge left over from the start cannot stretch its first period
    fb = edges(data, "fb", None, level, SETTLE)
    fb = fb[fb <= tank[-1]]
    count = edges(data, "cnt_clk", None, level, fb[0] if fb.size else SETTLE)
    count = count[count <= tank[-1]]
    ratios = [division_ratio(tank, found, least) if found.size > least else None
              for found, least in ((fb, FB_PERIODS), (count, COUNT_PERIODS))]

    inside = data["time"] >= SETTLE
    currents = {block: -waveform.average(data["time"], data[block], SETTLE, data["time"][-1]) for block in BLOCKS}
    return Run(code, vctrl, frequency, *ratios, float(data["half"][inside].min()), float(data["half"][inside].max()), currents)


def search(corner, folder, report=None):
    top = corner.vdd - 0.25
    first = simulate(corner, folder, TOP_CODE, top, FIRST_BOUNDS_HZ)
    runs = [first]
    if report:
        report(first)
    if first.divides:
        return first, runs

    # bisect over the bands at the top of the control range, code 0 failing
    failing, passing, best = TOP_CODE, BOTTOM_CODE + 1, None
    while passing - failing > 1:
        code = (failing + passing) // 2
        run = simulate(corner, folder, code, top, (0.8 * first.frequency, 1.02 * first.frequency))
        runs.append(run)
        if report:
            report(run)
        if run.divides:
            passing, best = code, run
        else:
            failing = code
    if best is None:
        raise DividerError(f"the chain does not divide by {RATIO} in any band at {top:.2f} V")
    return best, runs


def highest_input_hz(corner, folder):
    return search(corner, folder)[0].frequency


def describe(run):
    return (f"band {run.code:2d} at {run.vctrl:.3f} V: {run.frequency / 1e9:.3f} GHz, fb /{run.fb_ratio}, "
            f"cnt_clk /{run.count_ratio}, converter output {run.half_low:.2f} to {run.half_high:.2f} V")


def development_corner(name, folder):
    # a private deck with the development header and the circuits themselves
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    cells = ("bias_cgm", "vco_core", "cdac_bank", "tank_wire", "loop_filter", "div2_buffer") + BLOCKS
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in cells))
    vdd, temp = {"typ": (1.2, 27), "slow": (1.14, 125), "fast": (1.26, -40)}[name]
    return ngspice.Corner({"SIGNOFF_HEADER": str(ROOT / f"build/dev/header_{name}.spice"), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd),
                           "SIGNOFF_TEMP": str(temp)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--development", choices=("typ", "slow", "fast"))
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    if arguments.development:
        corner = development_corner(arguments.development, arguments.folder or ROOT / "build/work/dividers" / arguments.development)
    else:
        corner = ngspice.Corner()
    folder = arguments.folder or corner.folder

    best, runs = search(corner, folder, lambda run: print(describe(run), file=sys.stderr))
    print(f"divider_fmax_ghz = {best.frequency / 1e9:.3f}")
    print(f"divider_runs = {len(runs)}")
    for block, current in best.currents.items():
        print(f"{block}_mw = {current * corner.vdd * 1e3:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DividerError, ngspice.SimulationError, waveform.WaveformError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
