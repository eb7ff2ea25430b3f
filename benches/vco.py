import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from txpll import bands, ngspice, waveform  # noqa: E402

CODES = range(bands.BANDS)
STOP = 5e-9
WINDOW = 1.2e-9
MAX_STEP = 2.5e-12
KICK = 0.05
DRIFT = 1e-3
WORKERS = 2
TARGET = 8.0e9
TAIL = "@n.xcore.xmt.nsg13_lv_nmos[ids]"


class BenchError(RuntimeError):
    pass


def drawn(cell):
    path = ROOT / "circuits" / f"{cell}.spice"
    return path.exists() and "sg13" in path.read_text()


def outbuf_include(corner):
    # outbuf is not a cell of this bench, so its schematic is read from circuits when the netlist lacks it
    if re.search(r"^\s*\.subckt\s+outbuf\b", corner.netlist.read_text(), re.I | re.M):
        return []
    return [f".include {ROOT / 'circuits' / 'outbuf.spice'}"]


def control_points(vdd):
    return np.array([0.25, vdd / 2, vdd - 0.25])


def circuit(corner, code, vctrl):
    lines = ["* supplies", "vvco supply_vco 0 {vdd}", "vaux supply_aux 0 {vdd}", "vtx supply_tx 0 {vdd}", ""]

    lines += ["* bias"]
    if drawn("bias_cgm"):
        lines += ["xbias supply_aux ibias_cp ibias_vco ibias_cml ibias_buf supply_aux 0 bias_cgm",
                  "xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    else:
        print("note: bias_cgm holds no circuit, ideal 20 uA references stand in", file=sys.stderr)
        lines += [f"i{name} supply_aux {name} 20u" for name in ("ibias_vco", "ibias_cml", "ibias_buf")]
    lines.append("")

    # the loop filter's series resistor feeds the control node from the pump side
    lines += ["* control voltage", f"vctl control_source 0 {vctrl:.4f}", "rctl control_source vctrl 6.7k", ""]

    lines += ["* band code"]
    lines += [f"{source} {source[1:]} 0 {level:.4f}" for source, level in code_levels(code, corner.vdd).items()] + [""]

    lines += ["* tank", "xcore outp outn vctrl ibias_vco supply_vco 0 vco_core",
              "xbank outp outn t0 t1 t2 t3 t4 t5 t6 b0 b1 supply_vco 0 cdac_bank", "xcoil outp outn coil", ""]

    lines += ["* tank loads"]
    if drawn("div2_cml") and drawn("outbuf"):
        lines += ["xdiv outp outn divp divn ibias_cml supply_aux 0 div2_cml",
                  "xconv divp divn divided supply_aux 0 cml2cmos" if drawn("cml2cmos") else "xcw_divp divp 0 cparasitic c=10f",
                  "xcw_divided divided 0 cparasitic c=5f",
                  "xbuf outp outn supply_aux bufp bufn ibias_buf supply_aux 0 outbuf",
                  *outbuf_include(corner),
                  f".include {ROOT / 'benches' / 'txload.spice'}", "xtx bufp bufn supply_tx 0 txload"]
    else:
        # each side carries two 8 um input gates and 10 fF of wire until the divider and buffer exist
        for side in ("outp", "outn"):
            for index in range(2):
                lines.append(f"xg_{side}{index} 0 {side} 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u")
            lines.append(f"xcw_{side} {side} 0 cparasitic c=10f")
    return "\n".join(lines) + "\n"


def common_mode(corner):
    deck = f"""vco operating point
{corner.preamble()}
{circuit(corner, 16, corner.vdd / 2)}
.control
op
let vcm = (v(outp) + v(outn)) / 2
print vcm
.endc
.end
"""
    found = ngspice.values(ngspice.run(deck, corner.folder / "vco_op", "vco_op"))
    if "vcm" not in found:
        raise BenchError("operating point gave no tank common mode")
    return found["vcm"]


def code_levels(code, vdd):
    thermometer, b1, b0 = code // 4, (code >> 1) & 1, code & 1
    levels = {f"vt{index}": vdd if index < thermometer else 0.0 for index in range(7)}
    return levels | {"vb1": vdd * b1, "vb0": vdd * b0}


def sweep(corner, vcm, name, cases):
    # one ngspice run steps through its cases with alter, so the models load once a worker
    folder = corner.folder / name
    steps = []
    for index, (code, vctrl) in enumerate(cases):
        levels = code_levels(code, corner.vdd) | {"vctl": vctrl}
        steps += [f"alter {source} dc = {level:.4f}" for source, level in levels.items()]
        steps += [f"tran {MAX_STEP:.3e} {STOP:.3e} 0 {MAX_STEP:.3e}", f"let itail = {TAIL}",
                  f"wrdata tank_{index:02d}.txt v(outp) v(outn) i(vvco) itail", "destroy all"]
    # a differential kick around the tank's own common mode keeps the coupled bias nodes near their final values
    deck = f"""vco bands {name}
{corner.preamble()}
{circuit(corner, 0, corner.vdd / 2)}
.ic v(outp)={vcm + KICK:.4f} v(outn)={vcm - KICK:.4f}
.option method=trap
.control
save v(outp) v(outn) i(vvco) {TAIL}
{chr(10).join(steps)}
.endc
.end
"""
    ngspice.run(deck, folder, name)
    return [measure(folder / f"tank_{index:02d}.txt", f"{name} band {code} at {vctrl:.3f} V")
            for index, (code, vctrl) in enumerate(cases)]


def measure(path, label):
    data = waveform.read_wrdata(path, ["outp", "outn", "supply", "tail"])
    time = data["time"]
    if time[-1] < STOP * 0.999:
        raise BenchError(f"{label} stopped at {time[-1]:g} s")
    start, middle = STOP - WINDOW, STOP - WINDOW / 2
    frequency = waveform.differential_frequency(time, data["outp"], data["outn"], start)
    before = time <= middle
    early = waveform.differential_frequency(time[before], data["outp"][before], data["outn"][before], start, least_cycles=3)
    late = waveform.differential_frequency(time, data["outp"], data["outn"], middle, least_cycles=3)
    if abs(late - early) > DRIFT * frequency:
        raise BenchError(f"{label} has not settled: {early / 1e9:.4f} GHz then {late / 1e9:.4f} GHz")
    inside = time >= start
    swing = np.ptp(data["outp"][inside] - data["outn"][inside]) / 2
    supply = -waveform.average(time, data["supply"], start, STOP)
    tail = waveform.average(time, data["tail"], start, STOP)
    return frequency, swing, supply, tail


def divider_margin(corner, fmax):
    try:
        import dividers
    except ImportError:
        return None
    highest = dividers.highest_input_ghz(corner, corner.folder / "dividers") * 1e9
    return 100 * (highest / fmax - 1)


def main():
    corner = ngspice.Corner()
    vctrl = control_points(corner.vdd)
    vcm = common_mode(corner)

    cases = [(code, value) for code in CODES for value in vctrl]
    shares = [cases[worker::WORKERS] for worker in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(lambda worker: sweep(corner, vcm, f"vco_sweep_{worker}", shares[worker]), range(WORKERS)))
    results = [None] * len(cases)
    for worker, part in enumerate(parts):
        results[worker::WORKERS] = part
    table = np.array([result[0] for result in results]).reshape(len(CODES), vctrl.size)
    np.savetxt(corner.folder / "bands.csv", np.column_stack([list(CODES), table]), fmt="%.6e", delimiter=",",
               header="code," + ",".join(f"{value:.3f}" for value in vctrl))

    fmin, fmax = bands.frequency_range(table, vctrl)
    # overlap of two adjacent bands is the top of the lower band less the bottom of the upper one, over the larger span
    overlap = bands.least_overlap(table, vctrl)
    step, span = bands.steps(table, vctrl), bands.spans(table, vctrl)
    band, lock = bands.lock_point(table, vctrl, TARGET)
    whole, lower, upper = bands.kvco(table, vctrl, band)
    _, swing, supply, tail = results[band * vctrl.size + vctrl.size // 2]
    margin = divider_margin(corner, fmax)

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {100 * overlap:.1f}")
    if margin is not None:
        print(f"divider_margin_pct = {margin:.1f}")
    for code in CODES:
        print(f"band_step_mhz_{code:02d} = {step[code] / 1e6:.2f}")
    for code in CODES:
        print(f"varactor_span_mhz_{code:02d} = {span[code] / 1e6:.2f}")
    print(f"span_over_step_min = {np.min(span / step):.2f}")
    print(f"lock_code = {band}")
    if np.isfinite(lock):
        print(f"lock_vctrl_v = {lock:.3f}")
    print(f"kvco_mhz_per_v = {whole / 1e6:.1f}")
    print(f"kvco_lower_mhz_per_v = {lower / 1e6:.1f}")
    print(f"kvco_upper_mhz_per_v = {upper / 1e6:.1f}")
    print(f"swing_v = {swing:.3f}")
    print(f"tail_ma = {tail * 1e3:.3f}")
    print(f"supply_ma = {supply * 1e3:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
