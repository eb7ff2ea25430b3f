import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txpll import ngspice, waveform  # noqa: E402
from txpll.divider import division_ratio, trace_delay  # noqa: E402

RATIO = 32
GRID_GHZ = np.round(np.arange(7.0, 14.0 + 1e-9, 0.5), 3)
RESOLUTION_GHZ = 0.05
DIFFERENTIAL_SWING = 0.8
SETTLE = 1.5e-9
MEASURED_PERIODS = 4
MAX_STEP = 2.5e-12
WORKERS = 2
BLOCKS = ("div2_cml", "cml2cmos", "div16_tspc", "div2_tspc")
PROBES = {"vinp": "v(inp)", "vinn": "v(inn)", "vcmlp": "v(cmlp)", "vcmln": "v(cmln)", "vclk": "v(clk4)",
          "vc2": "v(xdiv16.c2)", "vc3": "v(xdiv16.c3)", "vc4": "v(xdiv16.c4)", "vfb": "v(fb)"}
SUPPLIES = {block: f"i(vdd_{block})" for block in BLOCKS}


class DividerError(RuntimeError):
    pass


def _subcircuit_body(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b[^\n]*\n(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not match:
        return None
    return [line for line in match[1].splitlines() if line.strip() and not line.lstrip().startswith(("*", "+"))]


def bias_is_real(netlist):
    text = Path(netlist).read_text()
    for include in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", text, re.I | re.M):
        path = Path(include)
        if path.suffix == ".spice" and path.exists():
            text += "\n" + path.read_text()
    body = _subcircuit_body(text, "bias_cgm")
    return bool(body)


def _bias_lines(corner):
    if bias_is_real(corner.netlist):
        # the three outputs the chain does not use each feed a copy of their consumer's diode
        lines = ["xbias vdd_bias ibias_cp ibias_vco ibias ibias_buf vdd_bias 0 bias_cgm",
                 "vdd_bias vdd_bias 0 {vdd}"]
        for name in ("ibias_cp", "ibias_vco", "ibias_buf"):
            lines.append(f"xm_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        return lines
    if not getattr(corner, "development", False):
        raise DividerError("bias_cgm holds no circuit, so div2_cml has no bias current")
    return ["ibias vdd_bias ibias 20u", "vdd_bias vdd_bias 0 {vdd}"]


def deck(corner, ghz, stop, initial=""):
    lines = [f"divider chain at {ghz:g} GHz", corner.preamble().rstrip(), ""]
    # the shunt only helps the operating point past the floating nodes of the tspc stages
    lines += [".option method=trap rshunt=1e10", ""]
    lines += ["* supplies"] + [f"vdd_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS] + [""]
    lines += ["* bias"] + _bias_lines(corner) + [""]
    lines += ["* tank stand-in, a differential sine through 50 ohm per side",
              f"vsrcp srcp 0 sin({{vdd/2}} {DIFFERENTIAL_SWING / 4} {ghz}g 0 0 0)",
              f"vsrcn srcn 0 sin({{vdd/2}} {DIFFERENTIAL_SWING / 4} {ghz}g 0 0 180)",
              "rsrcp srcp inp 50", "rsrcn srcn inn 50", ""]
    lines += ["* chain",
              "xcml inp inn cmlp cmln ibias vdd_div2_cml 0 div2_cml",
              "xconv cmlp cmln clk4 vdd_cml2cmos 0 cml2cmos",
              "xdiv16 clk4 fb vdd_div16_tspc 0 div16_tspc",
              "xcount fb vdd_div2_tspc cnt_clk vdd_div2_tspc 0 div2_tspc", "",
              "* loads: pfd fb input and the logic on cnt_clk",
              "xcw_pfd fb 0 cparasitic c=20f", "xcw_logic cnt_clk 0 cparasitic c=30f", ""]
    if initial:
        lines += [initial, ""]
    vectors = " ".join(list(PROBES.values()) + list(SUPPLIES.values()))
    lines += [".control", f"save {vectors}", f"tran {MAX_STEP / 5:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              f"wrdata chain.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def _window(ghz):
    output_period = RATIO * 1e-9 / ghz
    return SETTLE, SETTLE + (MEASURED_PERIODS + 2) * output_period


def simulate(corner, folder, ghz, name=None, initial=""):
    start, stop = _window(ghz)
    name = name or f"chain_{ghz * 1000:.0f}mhz"
    subfolder = Path(folder) / name
    ngspice.run(deck(corner, ghz, stop, initial), subfolder, name)
    data = waveform.read_wrdata(subfolder / "chain.txt", list(PROBES) + list(SUPPLIES))
    if data["time"][-1] < stop * 0.999:
        raise DividerError(f"{name} stopped at {data['time'][-1]:g} s")
    return data, start


def _window_edges(data, start, plus, minus=None, level=0.0, edge="rise"):
    value = data[plus] - (data[minus] if minus else 0.0)
    found = waveform.crossings(data["time"], value, level, edge)
    return found[found >= start]


def divides(corner, folder, ghz):
    data, start = simulate(corner, folder, ghz)
    level = corner.vdd / 2
    inputs = _window_edges(data, start - 1e-9, "vinp", "vinn")
    if inputs.size < 2:
        raise DividerError(f"no input clock at {ghz:g} GHz")
    checks = []
    for plus, minus, least, ratio in (("vcmlp", "vcmln", 0.0, 2), ("vfb", None, level, RATIO)):
        outputs = _window_edges(data, start, plus, minus, least)
        outputs = outputs[outputs <= inputs[-1]]
        checks.append(outputs.size > MEASURED_PERIODS and division_ratio(inputs, outputs, MEASURED_PERIODS) == ratio)
    return all(checks)


def highest_input_ghz(corner, folder):
    folder = Path(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        passed, failed = None, None
        for index in range(0, GRID_GHZ.size, WORKERS):
            batch = GRID_GHZ[index:index + WORKERS]
            results = list(pool.map(lambda ghz: divides(corner, folder, ghz), batch))
            for ghz, result in zip(batch, results):
                if not result:
                    failed = ghz
                    break
                passed = ghz
            if failed is not None:
                break
        if passed is None:
            raise DividerError(f"the chain does not divide by {RATIO} at {GRID_GHZ[0]:g} GHz")
        if failed is None:
            return float(passed)

        # refine between the last passing and the first failing grid point, two points a round
        while failed - passed > RESOLUTION_GHZ:
            points = np.round(passed + (failed - passed) * np.array([1, 2]) / 3, 4)
            results = list(pool.map(lambda ghz: divides(corner, folder, ghz), points))
            for ghz, result in zip(points, results):
                if result:
                    passed = ghz
                else:
                    failed = ghz
                    break
    return float(passed)


def operating_point(corner, folder, ghz=8.0):
    data, start = simulate(corner, folder, ghz, name=f"operating_{ghz * 1000:.0f}mhz")
    level = corner.vdd / 2

    # each tspc stage fires on its clock's rise, cml2cmos does not invert,
    # and the cml output moves after the input falls
    rising = lambda plus: _window_edges(data, 0.0, plus, None, level, "rise")
    fb = _window_edges(data, start, "vfb", None, level, "rise")
    if fb.size <= MEASURED_PERIODS:
        raise DividerError(f"only {fb.size} fb edges at {ghz:g} GHz")
    inputs = _window_edges(data, 0.0, "vinp", "vinn")
    if division_ratio(inputs, fb, MEASURED_PERIODS) != RATIO:
        raise DividerError(f"the chain does not divide by {RATIO} at {ghz:g} GHz")
    stages = [rising("vc4"), rising("vc3"), rising("vc2"), rising("vclk"),
              _window_edges(data, 0.0, "vcmlp", "vcmln", 0.0, "rise"), _window_edges(data, 0.0, "vinp", "vinn", 0.0, "fall")]
    delays = [trace_delay(edge, stages) for edge in fb]

    currents = {block: -waveform.average(data["time"], data[block], fb[0], fb[-1]) for block in BLOCKS}
    return float(np.median(delays)), currents


def chain_delay_ps(corner, folder, ghz=8.0):
    return operating_point(corner, folder, ghz)[0] * 1e12


def supply_ma(corner, folder, ghz=8.0):
    return {block: current * 1e3 for block, current in operating_point(corner, folder, ghz)[1].items()}


def development_corner(name, folder):
    # a private deck with the development header and the circuits themselves
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    cells = ("bias_cgm",) + BLOCKS
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in cells))
    vdd, temp = {"typ": (1.2, 27), "slow": (1.14, 125), "fast": (1.26, -40)}[name]
    corner = ngspice.Corner({"SIGNOFF_HEADER": str(ROOT / f"build/dev/header_{name}.spice"), "SIGNOFF_NETLIST": str(netlist),
                             "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd),
                             "SIGNOFF_TEMP": str(temp)})
    corner.development = True
    return corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--development", choices=("typ", "slow", "fast"))
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    if arguments.development:
        corner = development_corner(arguments.development, arguments.folder or ROOT / "build/work/div" / arguments.development)
    else:
        corner = ngspice.Corner()
    folder = arguments.folder or corner.folder

    delay, currents = operating_point(corner, folder)
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    for block, current in currents.items():
        print(f"{block}_ma = {current * 1e3:.3f}")
        print(f"{block}_mw = {current * corner.vdd * 1e3:.3f}")
    print(f"divider_fmax_ghz = {highest_input_ghz(corner, folder):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (DividerError, ngspice.SimulationError, waveform.WaveformError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
