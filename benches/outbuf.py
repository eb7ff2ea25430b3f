import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txpll import bands, ngspice, waveform  # noqa: E402
from txpll.pulses import shortest_pulse_after  # noqa: E402

TEMPLATE = ROOT / "benches" / "outbuf.sp"
TARGET = 8.0e9
# two bands far apart, and the band for 8 GHz between them from 1/f^2, which is linear in the bank's capacitance
SEARCH_CODES = (8, 24)
SEARCH_STOP = 3e-9
SEARCH_SETTLE = 1.5e-9
STEPS_PER_CYCLE = 50
OFFSETS = 12
SETTLE = 3e-9
SLOT = 2e-9
WINDOW = 1e-9
EDGE = 30e-12
QUIET = 0.6e-9


class BenchError(RuntimeError):
    pass


def simulate(corner, name, code, vctrl, enable_pwl, stop, highest):
    step = 1 / (STEPS_PER_CYCLE * highest)
    deck = ngspice.fill(TEMPLATE.read_text(), {
        "code": code, "vctrl_volts": f"{vctrl:.4f}", "header": corner.header, "netlist": corner.netlist,
        "txload": ROOT / "benches" / "txload.spice", "code_sources": bands.code_sources(code, corner.vdd),
        "enable_pwl": enable_pwl, "step": f"{step:.4e}", "stop": f"{stop:.4e}"})
    folder = corner.folder / name
    ngspice.run(deck, folder, name)
    data = waveform.read_wrdata(folder / "outbuf.txt", ["tankp", "tankn", "outp", "outn", "en", "current"])
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def tank_frequency(data, start, highest):
    frequency = waveform.differential_frequency(data["time"], data["tankp"], data["tankn"], start)
    if frequency > highest:
        raise BenchError(f"the tank runs at {frequency / 1e9:.3f} GHz, above the {highest / 1e9:.3f} GHz the step was set for")
    return frequency


def band_for_target(corner, vctrl):
    found = {}
    for code in SEARCH_CODES:
        data = simulate(corner, f"band_{code:02d}", code, vctrl, "dc 0", SEARCH_STOP, 10e9)
        found[code] = tank_frequency(data, SEARCH_SETTLE, 10e9)
    codes = np.array(list(found))
    inverse_square = 1 / np.array(list(found.values())) ** 2
    slope = (inverse_square[1] - inverse_square[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise BenchError(f"the tank does not slow down with the band code: {found}")
    exact = codes[0] + (1 / TARGET ** 2 - inverse_square[0]) / slope
    code = int(np.clip(np.rint(exact), 0, 31))
    return code, 1 / np.sqrt(inverse_square[0] + slope * (code - codes[0])), found


def event_times(period):
    # each slot is a whole number of periods long, and each enable and disable comes an extra
    # twelfth of a period later than the one before, so the events cover one period
    slot = np.round(SLOT / period) * period
    step = period / OFFSETS
    enables = SETTLE + np.arange(OFFSETS) * (slot + step)
    disables = enables + np.round(WINDOW / period) * period + step / 2
    return enables, disables


def enable_pwl(vdd, enables, disables):
    # the logic's two output inverters follow this source, so it rises with en
    points = ["0 0"]
    for rise, fall in zip(enables, disables):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def main():
    corner = ngspice.Corner()
    vctrl = corner.vdd / 2
    code, estimate, found = band_for_target(corner, vctrl)
    search_cpu = ngspice.cpu_seconds()

    period = 1 / estimate
    enables, disables = event_times(period)
    stop = disables[-1] + SLOT - WINDOW
    highest = 1.15 * estimate
    data = simulate(corner, "outbuf", code, vctrl, enable_pwl(corner.vdd, enables, disables), stop, highest)
    time, difference = data["time"], data["outp"] - data["outn"]
    tank = tank_frequency(data, SETTLE / 2, highest)
    unit = 1 / tank

    # en must reach the block, and the output must toggle while enabled and stand still while disabled
    en_rises = waveform.crossings(time, data["en"], corner.vdd / 2, "rise")
    if en_rises.size != OFFSETS:
        raise BenchError(f"en rose {en_rises.size} times, expected {OFFSETS}")
    zeros = np.concatenate([waveform.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")])
    for rise, fall in zip(enables, disables):
        toggles = np.count_nonzero((zeros > rise + QUIET) & (zeros < fall))
        expected = 2 * (fall - rise - QUIET) / unit
        if abs(toggles - expected) > 3:
            raise BenchError(f"the output crossed zero {toggles} times while enabled at {rise:g} s, expected about {expected:.0f}")
        if np.any((zeros > fall + QUIET) & (zeros < fall + SLOT - WINDOW)):
            raise BenchError(f"the output still toggles {QUIET:g} s after the disable at {fall:g} s")

    widths_enable = shortest_pulse_after(time, difference, 0.0, enables, WINDOW)
    widths_disable = shortest_pulse_after(time, difference, 0.0, disables, QUIET)
    swings = [np.ptp(difference[(time > rise + WINDOW / 2) & (time < fall)]) for rise, fall in zip(enables, disables)]
    power = waveform.supply_power(time, data["current"], corner.vdd, SETTLE, time[-1])

    print(f"min_pulse_ui = {min(widths_enable.min(), widths_disable.min()) / unit:.4f}")
    print(f"min_enable_pulse_ui = {widths_enable.min() / unit:.4f}")
    print(f"min_disable_pulse_ui = {widths_disable.min() / unit:.4f}")
    print(f"swing_mv = {1e3 * min(swings):.1f}")
    print(f"power_mw = {1e3 * power:.3f}")
    print(f"tank_ghz = {tank / 1e9:.4f}")
    print(f"band_code = {code}")
    for band, frequency in found.items():
        print(f"band_{band:02d}_ghz = {frequency / 1e9:.4f}")
    print(f"cpu_band_search_s = {search_cpu:.1f}")
    print(f"cpu_pulse_run_s = {ngspice.cpu_seconds() - search_cpu:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
