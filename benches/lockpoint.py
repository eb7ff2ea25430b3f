import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import bands, ngspice  # noqa: E402
import tank_runs  # noqa: E402

TARGET = 8.0e9
OFFSET = 0.025
KVCO_GUESS = 330e6
EDGE = 0.05
TRIES = 3


class LockError(RuntimeError):
    pass


@dataclass
class LockPoint:
    code: int
    vctrl: float
    kvco: float
    frequencies: dict = field(default_factory=dict)
    frequency: float = 0.0
    swing: float = 0.0
    supply_current: float = 0.0
    tail_current: float = 0.0
    runs: int = 0
    cpu_s: float = 0.0
    curve: list = field(default_factory=list)


def finite(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise LockError(f"values are not finite numbers: {values}")


def band_search(frequency, target):
    # successive approximation from the reset code 16, code 0 the highest band, then the two bands either side of
    # the target compared, with a window for the one not yet visited; the nearer wins and a tie goes to the neighbour
    finite(target)
    measured = {}

    def at(code):
        if code not in measured:
            value = frequency(code)
            finite(value)
            if value <= 0:
                raise LockError(f"band {code} gave {value} Hz")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) > target:
            code |= bit
    if code == bands.BANDS - 1:
        return code, measured
    pair = (code, code + 1)
    neighbour = pair[0] if pair[0] not in measured else pair[1]
    other = pair[1] if neighbour == pair[0] else pair[0]
    at(neighbour)
    return nearer(measured, other, neighbour, target), measured


def nearer(measured, code, neighbour, target):
    if abs(measured[neighbour] - target) <= abs(measured[code] - target):
        return neighbour
    return code


def crossing(low, high, target):
    # control voltage where the line through two (vctrl, frequency) points meets the target
    (v1, f1), (v2, f2) = low, high
    finite(v1, f1, v2, f2, target)
    if v2 == v1 or f2 == f1:
        raise LockError(f"no slope between {v1:.4f} V and {v2:.4f} V")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def slope(low, high):
    (v1, f1), (v2, f2) = low, high
    finite(v1, f1, v2, f2)
    if v2 <= v1:
        raise LockError(f"control voltages {v1:.4f} V and {v2:.4f} V do not rise")
    value = (f2 - f1) / (v2 - v1)
    if value <= 0:
        raise LockError(f"frequency falls from {f1 / 1e9:.4f} to {f2 / 1e9:.4f} GHz as vctrl rises")
    return value


def inside(voltage, supply):
    if not EDGE <= voltage <= supply - EDGE:
        raise LockError(f"lock voltage {voltage:.3f} V lies outside {EDGE} V to {supply - EDGE:.2f} V")
    return voltage


@dataclass
class Gain:
    code: int
    vctrl: float
    kvco: float
    frequency: float


def pair_at_lock(session, code, centre, target, place):
    """The pair +-25 mV about centre, then about its crossing again while that lies more than 12.5 mV from the
    pair's centre. place turns a crossing into the next centre, or fails it."""
    for _ in range(TRIES):
        low, high = (session.oscillate(code, centre + sign * OFFSET) for sign in (-1, 1))
        points = (low.vctrl, low.frequency), (high.vctrl, high.frequency)
        gain, voltage = slope(*points), crossing(*points, target)
        if abs(place(voltage) - centre) <= OFFSET / 2:
            return voltage, gain, low, high
        centre = place(voltage)
    raise LockError(f"band {code}: the lock voltage moved by more than {OFFSET / 2 * 1e3:.1f} mV in {TRIES} tries")


def gain_at_lock(session, code, estimate, target=TARGET):
    """Lock voltage and gain from the pair about the estimate. A crossing beyond the control range is extrapolated
    from the pair at the range's end, so that the headroom shows it."""
    lowest, highest = EDGE + OFFSET, session.supply - EDGE - OFFSET
    clamp = lambda voltage: min(max(voltage, lowest), highest)
    voltage, gain, _, _ = pair_at_lock(session, code, clamp(estimate), target, clamp)
    return Gain(code, voltage, gain, target)


def locate(session, target=TARGET, vctrl=None):
    start, count = session.cpu_seconds(), session.count
    search = session.supply / 2 if vctrl is None else float(vctrl)
    results = {}

    def search_frequency(code):
        results[code] = session.oscillate(code, search)
        return results[code].frequency

    code, frequencies = band_search(search_frequency, target)
    found = results[code]

    # one run at the estimate, then the pair at the lock voltage +-25 mV
    guess = inside(found.vctrl + (target - found.frequency) / KVCO_GUESS, session.supply)
    first = session.oscillate(code, guess)
    centre = inside(crossing((found.vctrl, found.frequency), (first.vctrl, first.frequency), target), session.supply)
    lock, gain, low, high = pair_at_lock(session, code, centre, target, lambda voltage: inside(voltage, session.supply))

    weight = (lock - low.vctrl) / (high.vctrl - low.vctrl)
    mean = lambda name: float((1 - weight) * getattr(low, name) + weight * getattr(high, name))
    return LockPoint(code, float(lock), float(gain), {code: float(value) for code, value in frequencies.items()}, float(target),
                     mean("swing"), mean("supply_current"), mean("tail_current"), session.count - count,
                     session.cpu_seconds() - start, [low, high])


def lock_point(corner, name="lock", temp=None, supply=None, target=TARGET, vctrl=None):
    start = ngspice.cpu_seconds()
    with tank_runs.Session(corner, corner.folder / name, name, temp, supply) as session:
        found = locate(session, target, vctrl)
    found.cpu_s = ngspice.cpu_seconds() - start
    return found
