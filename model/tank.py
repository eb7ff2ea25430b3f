import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 32
COIL = 0.55e-9
TARGET = 8.0e9
KVCO = 330e6

# band ends over codes 31..0 at mid control voltage, schematic vco bench of the first cut
CORNERS = {
    "typ": (7.293e9, 8.901e9),
    "slow": (7.166e9, 8.894e9),
    "fast": (7.385e9, 8.839e9),
}


def capacitance(frequency, inductance):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class Tank:
    inductance: float
    fixed: float
    unit: float
    varactor: float

    def capacitance(self, code, offset=0.0):
        # offset is vctrl above mid-range, and the varactor loses capacitance as it rises
        if not 0 <= code < CODES:
            raise ValueError(f"band code {code} is outside 0..{CODES - 1}")
        return self.fixed + code * self.unit - self.varactor * offset

    def frequency(self, code, offset=0.0):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(code, offset)))

    def gain(self, code, offset=0.0):
        return self.frequency(code, offset) * self.varactor / (2 * self.capacitance(code, offset))

    def step(self, code):
        return self.frequency(code - 1) - self.frequency(code)


def fit_ends(bottom, top, kvco=KVCO, at=TARGET, inductance=COIL):
    _positive(bottom=bottom, top=top, kvco=kvco, at=at, inductance=inductance)
    if top <= bottom:
        raise ValueError(f"code 0 ({top:g} Hz) must run above code {CODES - 1} ({bottom:g} Hz)")
    fixed = capacitance(top, inductance)
    unit = (capacitance(bottom, inductance) - fixed) / (CODES - 1)
    return Tank(inductance, fixed, unit, 2 * capacitance(at, inductance) * kvco / at)


def fit_step(frequency, code, step, kvco=KVCO, inductance=COIL):
    # band code at frequency, and the band above it step higher
    _positive(frequency=frequency, step=step, kvco=kvco, inductance=inductance)
    if not 1 <= code < CODES:
        raise ValueError(f"band code {code} has no band above it")
    total = capacitance(frequency, inductance)
    unit = total - capacitance(frequency + step, inductance)
    fixed = total - code * unit
    if fixed <= 0:
        raise ValueError(f"a step of {step:g} Hz at code {code} leaves no fixed capacitance")
    return Tank(inductance, fixed, unit, 2 * total * kvco / frequency)


def bench_tanks():
    tanks = {name: fit_ends(bottom, top) for name, (bottom, top) in CORNERS.items()}

    # 8 GHz on a band, and halfway between two bands
    for step in (35e6, 55e6):
        tanks[f"on_band_{step / 1e6:.0f}"] = fit_step(TARGET, 15, step)
        tanks[f"between_{step / 1e6:.0f}"] = fit_step(TARGET - step / 2, 15, step)

    # counts of exactly 513 and 511, with the faster band's code odd and even
    count = TARGET / 512
    tanks["tie_odd"] = fit_step(TARGET - count, 16, 2 * count)
    tanks["tie_even"] = fit_step(TARGET - count, 15, 2 * count)

    bottom, top = CORNERS["typ"]
    tanks["short"] = fit_ends(bottom * (TARGET - 100e6) / top, TARGET - 100e6)
    tanks["unreachable"] = fit_ends(8.3e9, 8.3e9 * top / bottom)
    return tanks


def write_table(folder, name, tank):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bands = [round(tank.frequency(code)) for code in range(CODES)]
    gains = [round(tank.gain(code)) for code in range(CODES)]
    (folder / f"{name}.band.hex").write_text("".join(f"{value:016x}\n" for value in bands))
    (folder / f"{name}.gain.hex").write_text("".join(f"{value:016x}\n" for value in gains))
    return bands, gains


def write_bench_tables(folder):
    tanks = bench_tanks()
    for name, tank in tanks.items():
        write_table(folder, name, tank)
    return tanks


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tank.py FOLDER")
    for name, tank in write_bench_tables(sys.argv[1]).items():
        print(f"{name}: {tank.frequency(CODES - 1) / 1e9:.4f} to {tank.frequency(0) / 1e9:.4f} GHz, "
              f"gain at code 15 {tank.gain(15) / 1e6:.1f} MHz/V")
