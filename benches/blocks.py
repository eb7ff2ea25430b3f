import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.calibration import trim_search  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from txpll import ngspice, waveform  # noqa: E402
import lockpoint  # noqa: E402
import tank_runs  # noqa: E402
import pdgain  # noqa: E402

MARGIN = 0.25
SWEEP_STEP = 0.01
FIT_BAND = (1e4, 2e8)
FIT_LIMIT = 0.02

# sheet resistances of the kit's resistor corners, in ohms a square
SPLITS = {
    "split_a": {"rsh_rsil": 6.02, "rsh_rppd": 286.0},
    "split_b": {"rsh_rsil": 7.98, "rsh_rppd": 234.0},
}
RESISTORS = ("corner",) + tuple(SPLITS)


class BlockError(RuntimeError):
    pass


@dataclass
class Filter:
    r: float
    c1: float
    c2: float
    misfit: float


@dataclass
class Pump:
    vctrl: np.ndarray
    up: np.ndarray
    dn: np.ndarray

    def at(self, vctrl):
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise BlockError(f"lock voltage {vctrl:.3f} V lies outside the pump's sweep")
        return float(np.interp(vctrl, self.vctrl, self.up)), float(np.interp(vctrl, self.vctrl, self.dn))


def trim_levels(code, vdd):
    return {f"vtrim{bit}": vdd * ((code >> bit) & 1) for bit in range(3)}


def alter(levels):
    return [f"alter {source} dc = {level:.4f}" for source, level in levels.items()]


def resistor_lines(case):
    if case == "corner":
        return []
    return [f"alterparam {name} = {value}" for name, value in SPLITS[case].items()] + ["reset"]


def deck(name, corner, vdd, control):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return text.format(header=corner.header, netlist=corner.netlist, vdd=f"{vdd:.4f}", vhalf=f"{vdd / 2:.4f}",
                       control="\n".join(control))


def fetch(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise BlockError(f"the run printed no {name}")
    return found[name]


# park voltage, trim comparisons and filter

def park_trim_filter(corner, folder, ends=(), cases=RESISTORS):
    """One DC and AC run: park voltages, trim comparisons and the filter at the corner's resistor cases, and the
    same at each (temp, supply) of ends with the corner's resistors."""
    vdd = corner.vdd
    lines = ["op", "let park_corner = v(vctrl)", "print park_corner"]
    for index, (temp, supply) in enumerate(ends):
        lines += [f"option temp={temp:.2f}", f"alter vsupply dc = {supply:.4f}",
                  *alter({"vpark": supply, "vupb": supply, "vdnb": supply} | trim_levels(4, supply)),
                  "op", f"let park_end{index} = v(vctrl)", f"print park_end{index}"]
        lines += alter({"vcheck": supply})
        for code in range(8):
            lines += alter(trim_levels(code, supply))
            lines += ["op", f"let high_end{index}_{code} = v(trim_high)", f"print high_end{index}_{code}"]
        lines += ["ac dec 20 1e4 1e9", "let zr = real(v(probe))", "let zi = imag(v(probe))",
                  f"wrdata filter_end{index}.txt zr zi", *alter({"vcheck": 0.0})]
    for case in cases:
        lines += resistor_lines(case)
        lines += [f"option temp={corner.temp:.2f}",
                  *alter({"vsupply": vdd, "vpark": vdd, "vupb": vdd, "vdnb": vdd, "vcheck": vdd})]
        for code in range(8):
            lines += alter(trim_levels(code, vdd))
            lines += ["op", f"let high_{case}_{code} = v(trim_high)", f"print high_{case}_{code}"]
        lines += ["ac dec 20 1e4 1e9", "let zr = real(v(probe))", "let zi = imag(v(probe))",
                  f"wrdata filter_{case}.txt zr zi"]
    found = ngspice.values(ngspice.run(deck("blocks_trim", corner, vdd, lines), folder, "blocks_trim"))

    park = {"corner": fetch(found, "park_corner")}
    high, filters = {}, {}
    for index, end in enumerate(ends):
        park[end] = fetch(found, f"park_end{index}")
        high[end] = {code: comparison(fetch(found, f"high_end{index}_{code}"), end[1], f"{end} code {code}")
                     for code in range(8)}
        filters[end] = fit_filter(folder / f"filter_end{index}.txt")
    for case in cases:
        high[case] = {code: comparison(fetch(found, f"high_{case}_{code}"), vdd, f"{case} code {code}") for code in range(8)}
        filters[case] = fit_filter(folder / f"filter_{case}.txt")
    return park, high, filters


def comparison(level, vdd, label):
    # a result between the rails is a comparator that has not decided, which the logic would read either way
    if level > 0.8 * vdd:
        return True
    if level < 0.2 * vdd:
        return False
    raise BlockError(f"trim_high at {label} sits at {level:.3f} V, between the logic levels")


def fit_filter(path):
    data = waveform.read_wrdata(path, ["re", "im"])
    frequency = data["time"]
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if inside.sum() < 10:
        raise BlockError(f"{path} holds too few points in the fitted band")
    s = 2j * np.pi * frequency[inside]
    measured = 1 / (data["re"][inside] + 1j * data["im"][inside])

    def model(values):
        r, c1, c2 = np.exp(values)
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(values):
        error = (model(values) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    start = np.log([6.7e3, 28e-12, 1.6e-12])
    fit = optimize.least_squares(residual, start, x_scale=1.0)
    misfit = float(np.max(np.abs(model(fit.x) - measured) / np.abs(measured)))
    if not fit.success or misfit > FIT_LIMIT:
        raise BlockError(f"{path}: R, C1 and C2 fit the filter only to {100 * misfit:.1f}%")
    r, c1, c2 = np.exp(fit.x)
    return Filter(float(r), float(c1), float(c2), misfit)


# pump currents

def pump_currents(corner, folder, trims, conditions=None):
    """DC sweeps of vctrl with up, then dn, held on, at the trim code chosen for each case. A case is a resistor
    case, or a key of conditions, which gives its (temp, supply) with the corner's resistors."""
    conditions = conditions or {}
    lines = []
    # an alterparam holds until the end of the run, so the splits come last
    for case, trim in sorted(trims.items(), key=lambda item: item[0] in SPLITS):
        temp, vdd = conditions.get(case, (corner.temp, corner.vdd))
        sweep = f"dc vhold {MARGIN:.4f} {vdd - MARGIN + 1e-6:.4f} {SWEEP_STEP}"
        lines += resistor_lines(case) if case in SPLITS else []
        lines += [f"option temp={temp:.2f}", *alter({"vsupply": vdd}), *alter(trim_levels(trim, vdd))]
        lines += alter({"vup": vdd, "vupb": 0.0, "vdn": 0.0, "vdnb": vdd}) + [sweep, f"wrdata up_{case}.txt i(vhold)"]
        lines += alter({"vup": 0.0, "vupb": vdd, "vdn": vdd, "vdnb": 0.0}) + [sweep, f"wrdata dn_{case}.txt i(vhold)"]
    ngspice.run(deck("blocks_pump", corner, corner.vdd, lines), folder, "blocks_pump")
    pumps = {}
    for case in trims:
        up = waveform.read_wrdata(folder / f"up_{case}.txt", ["current"])
        dn = waveform.read_wrdata(folder / f"dn_{case}.txt", ["current"])
        if not np.array_equal(up["time"], dn["time"]):
            raise BlockError(f"{case}: the up and dn sweeps differ")
        # the held source takes what the pump delivers, so up flows into it and dn out of it
        pumps[case] = Pump(up["time"], up["current"], -dn["current"])
        if np.any(pumps[case].up <= 0) or np.any(pumps[case].dn <= 0):
            raise BlockError(f"{case}: the pump delivers a current of the wrong sign in the control range")
    return pumps


# lock point

def lock(session, name, vctrl):
    point = lockpoint.locate(session, vctrl=vctrl)
    for attribute in ("vctrl", "kvco"):
        value = getattr(point, attribute)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BlockError(f"lock point {name} gave {attribute} = {value!r}")
    if point.kvco <= 0:
        raise BlockError(f"lock point {name} gave a gain of {point.kvco:g} Hz/V")
    return point


def parameters(corner, point, trim, pump, filter_, pd_gain=1.0, temp=None, vdd=None):
    up, dn = pump.at(point.vctrl)
    return LoopParameters(icp=(up + dn) / 2, icp_up=up, icp_dn=dn, kvco=point.kvco, r=filter_.r, c1=filter_.c1,
                          c2=filter_.c2, vctrl=point.vctrl, code=point.code, trim=trim,
                          vdd=corner.vdd if vdd is None else vdd, temp=corner.temp if temp is None else temp,
                          pd_gain=pd_gain)


def loop_parameters(corner, folder, point=None):
    """Loop parameters at the corner's lock point, found here unless given."""
    folder = Path(folder)
    park, high, filters = park_trim_filter(corner, folder, cases=("corner",))
    trim, _ = trim_search(high["corner"])
    if point is None:
        with tank_runs.Session(corner, corner.folder / "lock", "lock") as session:
            point = lock(session, "lock", park["corner"])
    pumps = pump_currents(corner, folder, {"corner": trim})
    gain = pdgain.measure_cases(corner, folder / "pd_gain", [("corner", point.vctrl, trim, [])])["corner"]
    return parameters(corner, point, trim, pumps["corner"], filters["corner"], gain.ratio)
