import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txpll import bands, ngspice, waveform  # noqa: E402
from txpll.pulses import edges, first_pulses, last_pulses, shortest_pulse, steady_pulses  # noqa: E402
from txpll.retiming import (event_phases, handoff_margin, place_event, refine_worst, settle_time,  # noqa: E402
                            subcircuit_nodes, swing_ratio)

CIRCUIT = ROOT / "benches" / "outbuf.sp"
CONTROL = ROOT / "benches" / "outbuf_run.sp"
TARGET = 8.0e9
# two bands far apart, and the band for 8 GHz between them from 1/f^2, which is linear in the bank's capacitance
SEARCH_CODES = (8, 24)
SEARCH_STOP = 3e-9
SEARCH_SETTLE = 2e-9
SEARCH_HIGHEST = 1.15 * TARGET
STEPS_PER_CYCLE = 40
# the band runs start the tank at this fraction of vdd, and the chosen band at the common mode they measured
TANK_START = 0.6

# every run starts from the same operating point, so its tank follows the warm-up's until its first event, and any
# start-up left in the nodes the tank drives through its 3.5 ns couplings is the same in every run. The first event
# waits until the tank has settled and those nodes have had 2.5 ns more, and 5 ns at least; slow devices at -40 C
# settle the tank only after 3.7 ns. ngspice's snsave and snload would save the warm-up in each run, but a run
# resumed at the slow corner lost a third of the tank's swing within a nanosecond, which the same deck run whole does not
WARM = 5e-9
WARM_LIMIT = 8e-9
COUPLED_SETTLE = 2.5e-9
SETTLE_TOLERANCE = 0.02
# the warm-up steps for the interpolated band frequency with this much room, and every pulse run inherits its step
STEP_MARGIN = 1.1
# a few tank edges before the first event, on which the runs are compared
LEAD = 0.3e-9

OFFSETS = 12
# the enable resolves at 4 GHz through two flops and a flop at 8 GHz, so the output follows en within about 0.9 ns
LATENCY = 1.0e-9
ENABLED = 1.0e-9
DISABLED = 1.25e-9
EDGE_PULSES = 3
# periods after the last output edge before the disabled stages count as settled
REST = 1
EDGE = 30e-12
# the logic's two inverters delay en by about this much in the grid run, which the bisection then measures
LOGIC_DELAY = 0.1e-9
RESOLUTION = 1e-12
SAME_START = 1e-12

STAGES = (("drive", "drive_p", "drive_n"), ("predrive", "predrive_p", "predrive_n"), ("out", "outp", "outn"))
REQUIRED_STAGES = ("drive", "out")
# the master of the 8 GHz flop tracks while clock8_p is high, so it closes where clock8_n - clock8_p rises
HANDOFF = (("sync", "sync_p", "sync_n"), ("master_closing", "clock8_n", "clock8_p"))
TANK_PROBES = (("tankp", "v(tankp)"), ("tankn", "v(tankn)"))


class BenchError(RuntimeError):
    pass


@dataclass
class Band:
    code: int
    vctrl: float
    tank_cm: float


@dataclass
class PulseRun:
    period: float
    rises: np.ndarray
    enable_phases: np.ndarray
    disable_phases: np.ndarray
    enable_widths: np.ndarray
    disable_widths: np.ndarray
    shortest: float
    steady_high: np.ndarray
    steady_low: np.ndarray
    enable_latency: float
    disable_latency: float
    enable_delay: float
    disable_delay: float
    first_event: float
    placement: float
    setup: float
    hold: float
    swing: float
    power: float
    ratios: dict


def probe_names(nodes, ports):
    # the deck names outbuf's output nets as its ports, and reaches every other node inside the instance
    return [(node, f"v({node})" if node in ports else f"v(xbuf.{node})") for node in nodes]


def vector_list(probes):
    return " ".join(vector for _, vector in probes)


def circuit(corner, band, enable, control):
    return ngspice.fill(CIRCUIT.read_text(), {
        "code": band.code, "vctrl_volts": f"{band.vctrl:.4f}", "tank_cm": f"{band.tank_cm:.4f}",
        "header": corner.header, "netlist": corner.netlist, "txload": ROOT / "benches" / "txload.spice",
        "code_sources": bands.code_sources(band.code, corner.vdd), "enable_pwl": enable, "control": control})


def read_run(folder, name, probes, start, stop, step):
    data = waveform.read_wrdata(folder / "outbuf.txt", [key for key, _ in probes])
    if data["time"][0] > start + 2 * step or data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} ran from {data['time'][0]:g} to {data['time'][-1]:g} s, not {start:g} to {stop:g} s")
    return data


def run(corner, name, band, enable, stop, highest, probes, start=0.0):
    # from the operating point, with the output kept from start on
    folder = corner.folder / name
    step = 1 / (STEPS_PER_CYCLE * highest)
    control = ngspice.fill(CONTROL.read_text(), {
        "probes": vector_list(probes), "step": f"{step:.4e}", "stop": f"{stop:.6e}", "start": f"{start:.6e}"})
    ngspice.run(circuit(corner, band, enable, control), folder, name)
    return read_run(folder, name, probes, start, stop, step)


def tank_frequency(data, start, highest):
    frequency = waveform.differential_frequency(data["time"], data["tankp"], data["tankn"], start)
    if frequency > highest:
        raise BenchError(f"the tank runs at {frequency / 1e9:.3f} GHz, above the {highest / 1e9:.3f} GHz the step was set for")
    return frequency


def tank_common_mode(data, start):
    inside = data["time"] >= start
    return float(np.mean(data["tankp"][inside] + data["tankn"][inside]) / 2)


def tank_rises(data, start):
    rises = waveform.crossings(data["time"], data["tankp"] - data["tankn"], 0.0, "rise")
    return rises[rises >= start]


def band_for_target(corner, vctrl):
    found, common = {}, {}
    for code in SEARCH_CODES:
        band = Band(code, vctrl, TANK_START * corner.vdd)
        data = run(corner, f"band_{code:02d}", band, "dc 0", SEARCH_STOP, SEARCH_HIGHEST, TANK_PROBES)
        found[code] = tank_frequency(data, SEARCH_SETTLE, SEARCH_HIGHEST)
        common[code] = tank_common_mode(data, SEARCH_SETTLE)
    codes = np.array(list(found))
    inverse_square = 1 / np.array(list(found.values())) ** 2
    slope = (inverse_square[1] - inverse_square[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise BenchError(f"the tank does not slow down with the band code: {found}")
    exact = codes[0] + (1 / TARGET ** 2 - inverse_square[0]) / slope
    code = int(np.clip(np.rint(exact), 0, 31))
    band = Band(code, vctrl, float(np.interp(code, codes, [common[band] for band in SEARCH_CODES])))
    return band, 1 / np.sqrt(inverse_square[0] + slope * (code - codes[0])), found


def enable_pwl(vdd, rises, falls):
    # the logic's two output inverters follow this source, so it rises with en
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def output_slots(time, out, unit, en_rises, en_falls, run_end):
    # first and last pulses, settled windows, and the output toggling only while enabled
    zeros = edges(time, out, 0.0)
    if np.any(zeros < en_rises[0]):
        raise BenchError("the output toggles before the first enable")
    slot_ends = list(en_rises[1:]) + [run_end]
    slots = []
    for rise, fall, end in zip(en_rises, en_falls, slot_ends):
        first, enable_latency = first_pulses(time, out, 0.0, rise, LATENCY, EDGE_PULSES)
        last, disable_latency = last_pulses(time, out, 0.0, fall, LATENCY, EDGE_PULSES)
        start, stop = rise + enable_latency, fall + disable_latency
        if np.any((zeros > stop) & (zeros < end)):
            raise BenchError(f"the output still toggles {LATENCY:g} s after the disable at {fall:g} s")
        toggles = np.count_nonzero((zeros >= start) & (zeros <= stop))
        expected = 2 * (stop - start) / unit + 1
        if abs(toggles - expected) > 2:
            raise BenchError(f"the output crossed zero {toggles} times while enabled at {rise:g} s, expected about {expected:.0f}")
        on = (start + EDGE_PULSES * unit / 2, stop - EDGE_PULSES * unit / 2)
        off = (stop + REST * unit, end)
        if on[1] - on[0] < unit or off[1] - off[0] < unit:
            raise BenchError(f"the slot at {rise:g} s leaves less than a period settled while enabled or disabled")
        slots.append((first.min(), last.min(), enable_latency, disable_latency, on, off, shortest_pulse(time, out, 0.0, rise, end)))
    return slots


def placement_error(slots, enable_phases, disable_phases):
    error = np.abs(np.column_stack((enable_phases, disable_phases)) - np.array(slots, float)) % 1.0
    return float(np.max(np.minimum(error, 1.0 - error)))


def pulse_run(corner, name, band, highest, warm, clock, slots, delays, stages, ports):
    rises, period = clock
    targets = []
    start = warm + LEAD
    for enable_phase, disable_phase in slots:
        enable = place_event(rises, period, start, enable_phase)
        disable = place_event(rises, period, enable + ENABLED, disable_phase)
        targets.append((enable, disable))
        start = disable + DISABLED
    sources = [(enable - delays[0], disable - delays[1]) for enable, disable in targets]

    nodes = [node for _, plus, minus in HANDOFF + stages for node in (plus, minus)]
    probes = TANK_PROBES + (("en", "v(en)"), ("current", "i(vbuf)")) + tuple(probe_names(nodes, ports))
    data = run(corner, name, band, enable_pwl(corner.vdd, *zip(*sources)), start, highest, probes, warm)
    time, tank = data["time"], data["tankp"] - data["tankn"]
    unit = 1 / tank_frequency(data, time[0], highest)

    # en at outbuf's pin, and each event against the tank in this run
    en_rises = waveform.crossings(time, data["en"], corner.vdd / 2, "rise")
    en_falls = waveform.crossings(time, data["en"], corner.vdd / 2, "fall")
    if en_rises.size != len(slots) or en_falls.size != len(slots):
        raise BenchError(f"{name}: en rose {en_rises.size} and fell {en_falls.size} times, expected {len(slots)}")
    if not np.all(en_rises < en_falls) or not np.all(en_falls[:-1] < en_rises[1:]):
        raise BenchError(f"{name}: en's edges are out of order")
    enable_phases = event_phases(time, tank, en_rises, unit)
    disable_phases = event_phases(time, tank, en_falls, unit)

    # first and last pulses, and the shortest pulse anywhere in each slot
    out = data["outp"] - data["outn"]
    first, last, enable_latency, disable_latency, on, off, shortest = zip(*output_slots(time, out, unit, en_rises, en_falls, time[-1]))
    steady_high, steady_low = steady_pulses(time, out, 0.0, on)

    # hand-off from the 4 GHz synchroniser into the master of the 8 GHz flop
    (_, data_plus, data_minus), (_, clock_plus, clock_minus) = HANDOFF
    setup, hold, count = handoff_margin(time, data[data_plus] - data[data_minus], data[clock_plus] - data[clock_minus],
                                        en_rises[0], time[-1])
    if count < 2 * len(slots):
        raise BenchError(f"{name}: the synchroniser's output changed {count} times for {2 * len(slots)} events")

    # swing of each stage while enabled against its resting level while disabled
    ratios = {stage: swing_ratio(time, data[plus] - data[minus], on, off) for stage, plus, minus in stages}
    swing = min(np.ptp(out[(time >= start) & (time <= end)]) for start, end in on)

    return PulseRun(
        period=unit, rises=tank_rises(data, time[0]), enable_phases=enable_phases, disable_phases=disable_phases,
        enable_widths=np.array(first) / unit, disable_widths=np.array(last) / unit, shortest=min(shortest) / unit,
        steady_high=steady_high / unit, steady_low=steady_low / unit,
        enable_latency=max(enable_latency), disable_latency=max(disable_latency),
        enable_delay=float(np.mean(en_rises - [source for source, _ in sources])),
        disable_delay=float(np.mean(en_falls - [source for _, source in sources])),
        first_event=float(en_rises[0]), placement=placement_error(slots, enable_phases, disable_phases) * unit,
        setup=setup, hold=hold, swing=swing,
        power=waveform.supply_power(time, data["current"], corner.vdd, time[0], time[-1]), ratios=ratios)


def edge_shift(run, reference):
    # both runs start from one operating point, so their tanks agree until the first event of either
    before = min(run.first_event, reference.first_event)
    count = min(np.count_nonzero(run.rises < before), np.count_nonzero(reference.rises < before))
    if count < 1:
        raise BenchError("no tank edge before the first event to compare the runs by")
    return float(np.max(np.abs(run.rises[:count] - reference.rises[:count])))


def outbuf_stages(corner):
    ports, nodes = subcircuit_nodes(corner.netlist.read_text(), "outbuf")
    missing = [node for _, plus, minus in HANDOFF for node in (plus, minus) if node not in nodes]
    if missing:
        raise BenchError(f"outbuf has no node {', '.join(missing)}")
    stages = tuple(stage for stage in STAGES if stage[1] in nodes and stage[2] in nodes)
    absent = [name for name in REQUIRED_STAGES if name not in [stage[0] for stage in stages]]
    if absent:
        raise BenchError(f"outbuf has no {' or '.join(absent)} stage")
    return stages, ports


def main():
    corner = ngspice.Corner()
    stages, ports = outbuf_stages(corner)
    band, estimate, found = band_for_target(corner, corner.vdd / 2)
    search_cpu = ngspice.cpu_seconds()

    # warm-up of the chosen band, whose settling, period and edges place the grid
    highest = STEP_MARGIN * estimate
    for length in (WARM, WARM_LIMIT):
        data = run(corner, "warm_up", band, "dc 0", length, highest, TANK_PROBES)
        settled = settle_time(data["time"], data["tankp"] - data["tankn"], SETTLE_TOLERANCE)
        warm = max(WARM, settled + COUPLED_SETTLE)
        if settled + COUPLED_SETTLE <= length:
            break
    else:
        raise BenchError(f"the tank settled only at {settled:g} s, too late for the {WARM_LIMIT:g} s warm-up")
    period = 1 / tank_frequency(data, settled, highest)
    warm_cpu = ngspice.cpu_seconds()

    # grid of phases over one period
    grid_slots = [(k / OFFSETS, (k + 0.5) / OFFSETS) for k in range(OFFSETS)]
    grid = pulse_run(corner, "grid", band, highest, warm, (tank_rises(data, settled), period), grid_slots,
                     (LOGIC_DELAY, LOGIC_DELAY), stages, ports)
    grid_cpu = ngspice.cpu_seconds()

    # bisection of the worst enable and disable, one slot a candidate pair, placed on the grid run's own edges
    # while the runs keep the grid's tank waveform, and on its period alone otherwise
    runs = [grid]
    shifts = []

    def evaluate(candidates):
        (enable_low, enable_high), (disable_low, disable_high) = candidates
        same = all(shift < SAME_START for shift in shifts)
        clock = (grid.rises, grid.period) if same else (grid.rises[:1], grid.period)
        result = pulse_run(corner, f"bisection_{len(runs)}", band, highest, warm, clock,
                           [(enable_low, disable_low), (enable_high, disable_high)],
                           (grid.enable_delay, grid.disable_delay), stages, ports)
        runs.append(result)
        shifts.append(edge_shift(result, grid))
        return [tuple(zip(result.enable_phases, result.enable_widths)),
                tuple(zip(result.disable_phases, result.disable_widths))]

    worst = int(np.argmin(grid.enable_widths)), int(np.argmin(grid.disable_widths))
    starts = [(grid.enable_phases[worst[0]], grid.enable_widths[worst[0]]),
              (grid.disable_phases[worst[1]], grid.disable_widths[worst[1]])]
    (worst_enable, worst_disable), bisections = refine_worst(evaluate, starts, 1 / OFFSETS, grid.period, RESOLUTION)

    setup = min(run.setup for run in runs)
    hold = min(run.hold for run in runs)
    print(f"min_pulse_ui = {min(run.shortest for run in runs):.4f}")
    print(f"min_enable_pulse_ui = {worst_enable[1]:.4f}")
    print(f"min_disable_pulse_ui = {worst_disable[1]:.4f}")
    steady = np.concatenate([pulses for run in runs for pulses in (run.steady_high, run.steady_low)])
    print(f"steady_shortest_ui = {steady.min():.4f}")
    print(f"steady_longest_ui = {steady.max():.4f}")
    print(f"steady_high_ui = {np.median(np.concatenate([run.steady_high for run in runs])):.4f}")
    print(f"steady_low_ui = {np.median(np.concatenate([run.steady_low for run in runs])):.4f}")
    print(f"worst_enable_phase_ui = {worst_enable[0]:.4f}")
    print(f"worst_disable_phase_ui = {worst_disable[0]:.4f}")
    print(f"bisection_runs = {bisections}")
    print(f"handoff_setup_ps = {1e12 * setup:.1f}")
    print(f"handoff_hold_ps = {1e12 * hold:.1f}")
    print(f"handoff_margin_ps = {1e12 * min(setup, hold):.1f}")
    for stage, _, _ in stages:
        print(f"{stage}_swing_ratio = {min(run.ratios[stage] for run in runs):.3f}")
    print(f"enable_latency_ps = {1e12 * max(run.enable_latency for run in runs):.0f}")
    print(f"disable_latency_ps = {1e12 * max(run.disable_latency for run in runs):.0f}")
    print(f"tank_settle_ns = {1e9 * settled:.2f}")
    print(f"first_event_ns = {1e9 * grid.first_event:.2f}")
    print(f"tank_edge_shift_ps = {1e12 * max(shifts):.2f}")
    print(f"placement_error_ps = {1e12 * max(run.placement for run in runs[1:]):.2f}")
    print(f"swing_mv = {1e3 * min(run.swing for run in runs):.1f}")
    print(f"power_mw = {1e3 * grid.power:.3f}")
    print(f"tank_ghz = {1e-9 / grid.period:.4f}")
    print(f"band_code = {band.code}")
    for code, frequency in found.items():
        print(f"band_{code:02d}_ghz = {frequency / 1e9:.4f}")
    print(f"cpu_band_search_s = {search_cpu:.1f}")
    print(f"cpu_period_s = {warm_cpu - search_cpu:.1f}")
    print(f"cpu_grid_s = {grid_cpu - warm_cpu:.1f}")
    print(f"cpu_bisection_s = {ngspice.cpu_seconds() - grid_cpu:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
