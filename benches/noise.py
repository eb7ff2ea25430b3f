import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import noise as model  # noqa: E402
from txpll import ngspice, waveform  # noqa: E402
from tank_runs import code_levels, highest_frequency, deck as tank_deck  # noqa: E402

BENCHES = ROOT / "benches"
FREF = 250e6
DIVIDE = 32
SWEEP = dict(points=10, start=1e3, stop=1e9)
EDGE_SWEEP = dict(points=10, start=1e3, stop=1e11)
TANK_SWEEP = dict(points=5, start=1e3, stop=1e9)

# at lock both sources reach the filter only while up and dn overlap in the phase detector's reset pulse,
# measured with ref and fb in phase at the detector; otherwise both are steered to the dummy node
RESET_PERIODS = 3
RESET_STEP = 5e-12
FB_EDGE = 40e-12

# charge kicks on the tank: 10 fC moves a node about 1 % of its swing
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 3e-12
KICK_SETTLE = 2.5e-9
KICK_SPACING_CYCLES = 3
KICK_RECOVERY = 0.15e-9
BACKGROUND_DEGREE = 5
BIAS_POINTS = 8
HARMONICS = 4
# the kicks' ramps are breakpoints, so the step need not resolve them: 100 steps a cycle gave the oscillator's jitter
# at typ as 0.1011 ps against 0.0999 ps with 200, in 54 s against 84 s
STEPS_PER_CYCLE = 100

REFERENCE_PERIODS = 3
REFERENCE_EDGE = 100e-12
REFERENCE_STEP = 2e-12

# stages of the edge blocks, each with the nodes held and the node whose edge it makes
STAGES = [
    ("reference_buffer", "refbuf", {}, "first"),
    ("reference_buffer", "refbuf", {"first": "trip"}, "second"),
    ("reference_buffer", "refbuf", {"second": "trip"}, "third"),
    ("reference_buffer", "refbuf", {"third": "trip"}, "ref"),
    ("dividers", "div2_cml", {"inp": "tank", "inn": "tank"}, ("outp", "outn")),
    ("dividers", "cml2cmos", {"inp": "half", "inn": "half"}, "pp"),
    ("dividers", "cml2cmos", {"ap": "trip"}, "bp"),
    ("dividers", "cml2cmos", {"dp": "trip"}, "cp"),
    ("dividers", "cml2cmos", {"cp": "trip"}, "out"),
    ("dividers", "div16_tspc", {"in": "high", "s1y": "trip"}, "q1"),
    ("dividers", "div16_tspc", {"q1": "trip"}, "c2"),
    ("dividers", "div16_tspc", {"c2": "high", "s2y": "trip"}, "q2"),
    ("dividers", "div16_tspc", {"q2": "trip"}, "c3"),
    ("dividers", "div16_tspc", {"c3": "high", "s3y": "trip"}, "q3"),
    ("dividers", "div16_tspc", {"q3": "trip"}, "c4"),
    ("dividers", "div16_tspc", {"c4": "high", "s4y": "trip"}, "q4"),
    ("dividers", "div16_tspc", {"q4": "trip"}, "ob"),
    ("dividers", "div16_tspc", {"ob": "trip"}, "out"),
]

PORTS = {
    "refbuf": ["ref_in", "ref", "gap", "clear_gap", "vdd", "vss"],
    "div2_cml": ["inp", "inn", "outp", "outn", "ibias", "vdd", "vss"],
    "cml2cmos": ["inp", "inn", "out", "vdd", "vss"],
    "div16_tspc": ["in", "out", "vdd", "vss"],
}

# where each block sits in the reference run and in the oscillator run
PLACES = {
    "refbuf": ("xrefbuf", {"ref_in": "ref_in", "ref": "ref", "gap": "gap", "clear_gap": "clear_gap"}),
    "div2_cml": ("xdiv", {"inp": "outp", "inn": "outn", "outp": "divp", "outn": "divn"}),
    "cml2cmos": ("xconv", {"inp": "divp", "inn": "divn", "out": "divided"}),
    "div16_tspc": ("xdiv16", {"in": "divided", "out": "fb"}),
}


class BenchError(RuntimeError):
    pass


def fill(name, **values):
    return (BENCHES / name).read_text().format(**values)


def spectrum(path):
    data = np.loadtxt(path, ndmin=2) if path.exists() else np.empty((0, 2))
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no noise spectrum")
    return data[:, 0], data[:, 1] ** 2


# pump

def pump_noise(corner, folder, parameters):
    bits = [(parameters.trim >> bit) & 1 for bit in range(3)]
    deck = fill("noise_pump.sp", header=corner.header, netlist=corner.netlist, vdd=f"{parameters.vdd:.4f}",
                vctrl=f"{parameters.vctrl:.4f}", **{f"trim{bit}": f"{parameters.vdd * value:.4f}" for bit, value in enumerate(bits)},
                **SWEEP)
    ngspice.run(deck, folder, "pump")
    frequency, idle = spectrum(folder / "pump_off.txt")
    _, on = spectrum(folder / "pump_on.txt")
    return frequency, idle, on


def clock(vdd, rises, edge):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd:.4f}", f"{rise + 0.5 / FREF:.6e} {vdd:.4f}",
                   f"{rise + 0.5 / FREF + edge:.6e} 0"]
    return f"pwl({' '.join(points)})"


def reference_rises(periods):
    return (np.arange(periods) + 0.25) / FREF


def reset_on_time(corner, folder, parameters, delay):
    rises = reference_rises(RESET_PERIODS)
    bits = [(parameters.trim >> bit) & 1 for bit in range(3)]
    enable = rises[0] + 0.5 / FREF
    deck = fill("noise_reset.sp", header=corner.header, netlist=corner.netlist, vdd=f"{corner.vdd:.4f}",
                vctrl=f"{parameters.vctrl:.4f}", ref_clock=clock(corner.vdd, rises, REFERENCE_EDGE),
                fb_clock=clock(corner.vdd, rises + delay - FB_EDGE / 2, FB_EDGE), enable=f"{enable:.4e}",
                enable_done=f"{enable + REFERENCE_EDGE:.4e}", step=f"{RESET_STEP:.3e}", stop=f"{RESET_PERIODS / FREF:.4e}",
                **{f"trim{bit}": f"{corner.vdd * value:.4f}" for bit, value in enumerate(bits)})
    ngspice.run(deck, folder, "reset")
    data = waveform.read_wrdata(folder / "reset.txt", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        found = waveform.pulse_widths(data["time"], data[name], corner.vdd / 2)
        starts = waveform.crossings(data["time"], data[name], corner.vdd / 2, "rise")
        found = found[starts[:found.size] > enable + 0.5 / FREF]
        if found.size < 2 or not np.all(found < 0.5 / FREF):
            raise BenchError(f"the phase detector gave no reset pulses on {name} in phase")
        widths.append(float(np.median(found)))
    return float(np.mean(widths))


def filter_noise(corner, folder, parameters):
    deck = fill("noise_filter.sp", header=corner.header, netlist=corner.netlist, vctrl=f"{parameters.vctrl:.4f}", **SWEEP)
    ngspice.run(deck, folder, "filter")
    return spectrum(folder / "filter.txt")


# oscillator

def oscillator_deck(corner, parameters, vcm, inserted, control):
    levels = code_levels(parameters.code, corner.vdd) | {"vctl": parameters.vctrl}
    lines = [f"alter {source} dc = {level:.4f}" for source, level in levels.items()] + control
    text = tank_deck(corner, "noise", corner.vdd, vcm, "\n".join(lines))
    if "\n.control\n" not in text:
        raise BenchError("the oscillator deck has no control section to insert before")
    return text.replace("\n.control\n", f"\n{inserted}\n.control\n", 1)


def kick_times(period):
    # kicks alternate in sign and step through the period out of order, so that neither
    # a mean sensitivity nor a smooth one looks like a frequency drift
    order = (np.arange(KICKS) * 7) % KICKS
    return KICK_SETTLE + np.arange(KICKS) * KICK_SPACING_CYCLES * period + order * period / KICKS, (-1.0) ** np.arange(KICKS)


def kick_source(times, signs):
    amplitude = KICK_CHARGE / (2 * KICK_WIDTH / 3)
    points = ["0 0"]
    for time, sign in zip(times, signs):
        ramp = KICK_WIDTH / 3
        points += [f"{time:.6e} 0", f"{time + ramp:.6e} {sign * amplitude:.6e}",
                   f"{time + 2 * ramp:.6e} {sign * amplitude:.6e}", f"{time + 3 * ramp:.6e} 0"]
    return " ".join(points)


def nodes(output):
    return output if isinstance(output, tuple) else (output,)


def stage_input(block, holds):
    trips = [node for node, level in holds.items() if level == "trip"]
    if trips:
        return trips[0]
    return "ref_in" if block == "refbuf" else ("inp", "inn")


def probes(blocks):
    names = []
    for _, block, holds, output in STAGES:
        if block in blocks:
            names += [run_node(block, node) for node in nodes(output) + nodes(stage_input(block, holds))]
    return list(dict.fromkeys(names))


def run_node(block, node):
    instance, ports = PLACES[block]
    return ports[node] if node in ports else f"{instance}.{node}"


def kicked_oscillator(corner, folder, parameters, vcm):
    period = 1 / (DIVIDE * FREF)
    times, signs = kick_times(period)
    stop = times[-1] + KICK_SPACING_CYCLES * period + 0.2e-9
    step = 1 / (STEPS_PER_CYCLE * highest_frequency(parameters.code, parameters.vctrl))
    names = list(dict.fromkeys(["outp", "outn"] + probes({"div2_cml", "cml2cmos", "div16_tspc"})))
    vectors = " ".join(f"v({name})" for name in names)
    control = [f"save {vectors}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata kicks.txt {vectors}"]
    inserted = fill("noise_kicks.sp", kicks=kick_source(times, signs))
    ngspice.run(oscillator_deck(corner, parameters, vcm, inserted, control), folder, "kicks")
    data = waveform.read_wrdata(folder / "kicks.txt", names)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the kicked oscillator stopped at {data['time'][-1]:g} s")
    return data, times, signs


def sensitivity(data, times, signs):
    """Phase moved by each kick, in rad per coulomb, and the kick's phase in the cycle."""
    time = data["time"]
    edges = waveform.crossings(time, data["outp"] - data["outn"], 0.0, "rise")
    edges = edges[edges > KICK_SETTLE - 1e-9]
    if edges.size < KICKS * KICK_SPACING_CYCLES:
        raise BenchError(f"the kicked oscillator gave only {edges.size} edges")
    try:
        shifts, fit_error = model.kick_steps(edges, times, KICK_RECOVERY, BACKGROUND_DEGREE)
    except model.NoiseError as error:
        raise BenchError(f"kicked oscillator: {error}") from None
    frequency = 1 / np.median(np.diff(edges))
    if not 0.8 * DIVIDE * FREF < frequency < 1.25 * DIVIDE * FREF:
        raise BenchError(f"the kicked oscillator ran at {frequency / 1e9:.3f} GHz")

    # a later edge means a phase lag
    gain = -2 * np.pi * frequency * shifts / (signs * KICK_CHARGE)
    middle = times + KICK_WIDTH / 2
    previous = np.array([edges[edges <= moment][-1] for moment in middle])
    phase = 2 * np.pi * ((middle - previous) * frequency % 1)
    return phase, gain, frequency, fit_error


def tank_noise(corner, folder, parameters, data, frequency):
    # bias points along the last cycle of the kicked run, phase zero at the rising differential crossing;
    # nodes behind coupling capacitors (varactor gates, bank plates, loads' inputs) sit at their own bias
    # in these operating points, so only devices on the tank nodes see the cycle
    time = data["time"]
    edges = waveform.crossings(time, data["outp"] - data["outn"], 0.0, "rise")
    start = edges[-2]
    moments = start + np.arange(BIAS_POINTS) / BIAS_POINTS / frequency
    held = [(np.interp(moment, time, data["outp"]), np.interp(moment, time, data["outn"])) for moment in moments]

    control = []
    for point, (plus, minus) in enumerate(held):
        control += [f"alter vholdp dc = {plus:.5f}", f"alter vholdn dc = {minus:.5f}"]
        for sense in ("p", "n", "sum"):
            control += [f"noise v(sense_{sense}) vholdp lin 2 {frequency:.6e} {frequency * 1.001:.6e}", "setplot previous",
                        f"wrdata white_{sense}_{point}.txt onoise_spectrum"]
        control += [f"noise v(sense_sum) vholdp dec {TANK_SWEEP['points']} {TANK_SWEEP['start']:.3e} {TANK_SWEEP['stop']:.3e}",
                    "setplot previous", f"wrdata slow_{point}.txt onoise_spectrum"]
    inserted = fill("noise_tank.sp", vdd_half=f"{corner.vdd / 2:.4f}")
    ngspice.run(oscillator_deck(corner, parameters, None, inserted, control), folder, "tank")

    white = np.array([[spectrum(folder / f"white_{sense}_{point}.txt")[1][0] for point in range(BIAS_POINTS)]
                      for sense in ("p", "n", "sum")])
    slow = [spectrum(folder / f"slow_{point}.txt") for point in range(BIAS_POINTS)]
    slow_frequency = slow[0][0]
    # the top of the sweep stands for the white floor, so what lies above it is flicker
    flicker = np.array([np.maximum(density - density[-1], 0.0) for _, density in slow])
    return white, slow_frequency, flicker


def oscillator(corner, folder, parameters, frequency_grid, vcm):
    data, times, signs = kicked_oscillator(corner, folder, parameters, vcm)
    phase, gain, carrier, fit_error = sensitivity(data, times, signs)
    white, slow_frequency, flicker = tank_noise(corner, folder, parameters, data, carrier)

    points = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    # a few harmonics smooth the kicks' own scatter, which matters most to the small common-mode part;
    # the tank is symmetric, so a kick on outn acts as one on outp half a cycle later
    plus = model.harmonic_fit(phase, gain, HARMONICS, points)
    minus = model.harmonic_fit(phase, gain, HARMONICS, points + np.pi)
    free = model.oscillator_phase(frequency_grid, np.array([plus, minus]), white, slow_frequency, flicker, (plus + minus) / 2)
    details = dict(carrier=carrier, phase=phase, gain=gain, fit_error=fit_error)
    return free, data, details


# edges

def stage_node(index, block, node):
    # a source named on a flattened node (xs3.first) is joined to the copy's own internal node
    return f"s{index}_{node}" if node in PORTS[block] else f"xs{index}.{node}"


def stage_lines(index, block, holds, output, levels):
    ports = {port: stage_node(index, block, port) for port in PORTS[block]}
    ports |= {"vdd": "supply", "vss": "0", "ibias": "ibias_cml"}
    lines = [f"xs{index} {' '.join(ports[port] for port in PORTS[block])} {block}"]
    if holds.get("inp") in ("tank", "half"):
        # one source drives the pair differentially, so the noise analysis refers to the differential input
        lines += [f"vs{index}_common s{index}_common 0 dc {levels[holds['inp']]:.4f}",
                  f"vs{index}_inp {stage_node(index, block, 'inp')} s{index}_common dc 0 ac 1",
                  f"vs{index}_inn {stage_node(index, block, 'inn')} s{index}_common dc 0"]
    for node, level in holds.items():
        if node not in ("inp", "inn"):
            value = levels[level] if level != "trip" else levels["high"] / 2
            lines.append(f"vs{index}_{node} {stage_node(index, block, node)} 0 dc {value:.4f}{' ac 1' if level == 'trip' else ''}")
    loaded = all(node in PORTS[block] for node in nodes(output))
    lines += load_lines(index, block) if loaded else [f"xcw_s{index}_{node} {stage_node(index, block, node)} 0 cparasitic c=5f"
                                                     for node in PORTS[block] if node not in holds and node not in ("vdd", "vss", "ibias", "clear_gap")]
    # inputs left free keep their bias through the block itself
    free = levels["high"] if block == "div16_tspc" else levels["half"]
    lines += [f"vs{index}_{node} {stage_node(index, block, node)} 0 dc {free:.4f}"
              for node in PORTS[block] if node.startswith("in") and node not in holds and block != "refbuf"]
    if block == "refbuf" and "ref_in" not in holds:
        lines += [f"vs{index}_ref_in s{index}_ref_src 0 dc {levels['high'] / 2:.4f} ac 1",
                  f"rs{index}_ref_in s{index}_ref_src s{index}_ref_in 50 noisy=0"]
    if block == "refbuf":
        lines += [f"vs{index}_clear_gap s{index}_clear_src 0 dc 0",
                  f"rs{index}_clear_gap s{index}_clear_src {stage_node(index, block, 'clear_gap')} 200 noisy=0"]
    return lines


def load_lines(index, block):
    node = lambda name: stage_node(index, block, name)
    if block == "refbuf":
        return [f"xl{index}_pfd {node('ref')} 0 0 0 l{index}_up l{index}_upb l{index}_dn l{index}_dnb l{index}_wide supply 0 pfd",
                f"xl{index}_div {node('ref')} supply l{index}_clk supply 0 div2_tspc", f"xcw_s{index}_ref {node('ref')} 0 cparasitic c=8f",
                f"xcw_s{index}_gap {node('gap')} 0 cparasitic c=5f"]
    if block == "div2_cml":
        return [f"xl{index}_conv {node('outp')} {node('outn')} l{index}_half supply 0 cml2cmos",
                f"xcw_s{index}_outp {node('outp')} 0 cparasitic c=5f", f"xcw_s{index}_outn {node('outn')} 0 cparasitic c=5f"]
    if block == "cml2cmos":
        return [f"xl{index}_div {node('out')} l{index}_fb supply 0 div16_tspc", f"xcw_s{index}_out {node('out')} 0 cparasitic c=5f"]
    return [f"xl{index}_pfd 0 {node('out')} 0 0 l{index}_up l{index}_upb l{index}_dn l{index}_dnb l{index}_wide supply 0 pfd",
            f"xl{index}_div {node('out')} supply l{index}_cnt supply 0 div2_tspc", f"xcw_s{index}_out {node('out')} 0 cparasitic c=10f"]


def edge_noise(corner, folder, levels):
    # one small deck a stage, because a dc sweep of every copy at once is many times slower
    half = levels["high"] / 2
    spectra = []
    for index, (_, block, holds, output) in enumerate(STAGES):
        probe = ",".join(stage_node(index, block, node) for node in nodes(output))
        control = []
        for node in [node for node, level in holds.items() if level == "trip"]:
            source, watched = f"vs{index}_{node}", stage_node(index, block, nodes(output)[0])
            control += [f"dc {source} 0 {levels['high']:.4f} 0.04", f"meas dc coarse when v({watched})={half:.4f}",
                        "let low = coarse - 0.04", "let high = coarse + 0.04",
                        f"dc {source} $&low $&high 0.004", f"meas dc trip when v({watched})={half:.4f}",
                        f"alter {source} dc = $&trip"]
        source = f"vs{index}_{nodes(stage_input(block, holds))[0]}"
        control += ["op", f"let level = v({probe})", "print level",
                    f"noise v({probe}) {source} dec {EDGE_SWEEP['points']} {EDGE_SWEEP['start']:.3e} {EDGE_SWEEP['stop']:.3e}",
                    "setplot previous", f"wrdata edge_{index}.txt onoise_spectrum inoise_spectrum"]
        bias = fill("noise_bias.sp") if "ibias" in PORTS[block] else ""
        deck = fill("noise_edges.sp", header=corner.header, netlist=corner.netlist, vdd=f"{corner.vdd:.4f}", bias=bias,
                    stage="\n".join(stage_lines(index, block, holds, output, levels)), control="\n".join(control))
        found = ngspice.values(ngspice.run(deck, folder, f"edge_{index}"))
        # a stage held at its trip point must sit near mid-supply, else the held node is not its input
        if "trip" in holds.values() and not abs(found.get("level", np.nan) - half) < 0.05:
            raise BenchError(f"stage {index} of {block} sits at {found.get('level', np.nan):.3f} V, not at its switching point")
        spectra.append(output_and_input(folder / f"edge_{index}.txt"))
    return spectra


def output_and_input(path):
    data = np.loadtxt(path, ndmin=2) if path.exists() else np.empty((0, 4))
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no output and input noise spectra")
    return data[:, 0], data[:, 1] ** 2, data[:, 3] ** 2


def slew(time, value, level, start):
    # the slower of the rising and falling edges through the level
    derivative = np.gradient(value, time)
    slopes = []
    for edge in ("rise", "fall"):
        found = waveform.crossings(time, value, level, edge)
        found = found[found > start]
        if found.size < 1:
            raise BenchError(f"no {edge} edge through {level:.3f} V to measure a slew")
        slopes.append(np.median(np.abs(np.interp(found, time, derivative))))
    return min(slopes)


def reference_run(corner, folder):
    rises = reference_rises(REFERENCE_PERIODS)
    names = probes({"refbuf"})
    deck = fill("noise_reference.sp", header=corner.header, netlist=corner.netlist, vdd=f"{corner.vdd:.4f}",
                clock=clock(corner.vdd, rises, REFERENCE_EDGE), step=f"{REFERENCE_STEP:.3e}",
                stop=f"{REFERENCE_PERIODS / FREF:.4e}", probes=" ".join(f"v({name})" for name in names))
    ngspice.run(deck, folder, "reference")
    data = waveform.read_wrdata(folder / "reference.txt", names)
    # the buffer's delay from the start of the source's edge, on the last edge, after its input coupling has settled
    edges = waveform.crossings(data["time"], data["ref"], corner.vdd / 2, "rise")
    if edges.size < 1:
        raise BenchError("the reference buffer gave no rising edge")
    delay = edges[-1] - rises[rises < edges[-1]][-1]
    return data, float(delay)


def node_slew(data, block, node):
    start = data["time"][-1] / 8
    if isinstance(node, tuple):
        value, level = data[run_node(block, node[0])] - data[run_node(block, node[1])], 0.0
    else:
        # the middle of the node's own swing, since an analog node need not swing rail to rail
        value = data[run_node(block, node)]
        late = value[data["time"] > start]
        level = (late.max() + late.min()) / 2
    return slew(data["time"], value, level, start)


def edge_timing(spectra, runs, frequency_grid):
    timing, per_edge, stages = {}, {}, []
    for (name, block, holds, output), (measured, output_density, input_density) in zip(STAGES, spectra):
        into = node_slew(runs[block], block, stage_input(block, holds))
        out = node_slew(runs[block], block, output)
        density = model.stage_timing(output_density, input_density, into, out)
        stages.append(np.sqrt(model.integrate(measured, density)))
        timing[name] = timing.get(name, 0.0) + density
    sampled = {}
    for name, density in timing.items():
        sampled[name] = model.sampled_edge_timing(frequency_grid, measured, density, FREF)
        per_edge[name] = np.sqrt(model.integrate(measured, density))
    return sampled, per_edge, stages


def figures(corner, folder, parameters, vcm):
    """The noise budget at the lock point. The kicked run starts from vcm, the tank's common mode at the corner."""
    folder = Path(folder)
    work = folder / "noise"
    work.mkdir(parents=True, exist_ok=True)
    loop = parameters.loop(n=DIVIDE, fref=FREF)
    grid = model.grid()
    cpu, last = {}, children_cpu()

    def spent(part):
        nonlocal last
        now = children_cpu()
        cpu[part], last = now - last, now

    reference, delay = reference_run(corner, work)
    on_time = reset_on_time(corner, work, parameters, delay)
    measured, idle, on = pump_noise(corner, work, parameters)
    pump = model.spectrum_on(grid, measured, idle) + model.gated_current(grid, measured, on, on_time * FREF)
    spent("pump")

    filter_frequency, control = filter_noise(corner, work, parameters)
    spent("filter")

    free, oscillator_run, details = oscillator(corner, work, parameters, grid, vcm)
    spent("oscillator")

    levels = {"high": corner.vdd, "tank": float(np.mean(oscillator_run["outp"] + oscillator_run["outn"]) / 2),
              "half": float(np.mean(oscillator_run["divp"] + oscillator_run["divn"]) / 2)}
    spectra = edge_noise(corner, work, levels)
    runs = {"refbuf": reference, "div2_cml": oscillator_run, "cml2cmos": oscillator_run, "div16_tspc": oscillator_run}
    edges, per_edge, stages = edge_timing(spectra, runs, grid)
    with open(work / "edges.csv", "w") as table:
        table.write("stage,block,node,jitter_fs\n")
        for index, ((_, block, _, output), value) in enumerate(zip(STAGES, stages)):
            table.write(f"{index},{block},{'/'.join(nodes(output))},{value * 1e15:.2f}\n")
    spent("edges")

    phases = {"pump": model.output_phase(loop, grid, "pump", pump),
              "filter": model.output_phase(loop, grid, "control", model.spectrum_on(grid, filter_frequency, control)),
              "reference_buffer": model.output_phase(loop, grid, "edge", edges["reference_buffer"]),
              "dividers": model.output_phase(loop, grid, "edge", edges["dividers"]),
              "oscillator": model.output_phase(loop, grid, "oscillator", free)}
    reference_phase = model.output_phase(loop, grid, "reference", model.reference_phase(grid))
    result, total = model.budget(loop, grid, phases, reference_phase)
    model.write_csv(folder / "phase_noise.csv", grid, phases | {"total": total, "reference": reference_phase,
                                                                 "free_oscillator": free})

    result["reset_on_time_ps"] = on_time * 1e12
    result["reference_buffer_edge_fs"] = per_edge["reference_buffer"] * 1e15
    result["divider_edge_fs"] = per_edge["dividers"] * 1e15
    result["oscillator_free_1mhz_dbc"] = float(model.dbc(np.interp(1e6, grid, free)))
    result["oscillator_sensitivity_mrad_per_fc"] = float(np.sqrt(np.mean(details["gain"] ** 2))) * 1e-12
    result["kick_fit_fs"] = details["fit_error"] * 1e15
    for part, seconds in cpu.items():
        result[f"cpu_noise_{part}_s"] = seconds
    return result


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
