import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.fit import fit_loop_gain  # noqa: E402
from model.loop import LoopError  # noqa: E402
from txpll import lock, ngspice, waveform  # noqa: E402
import blocks  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 32
STEPS_PER_CYCLE = 50
STEP = 300e-12
WHOLE_RUN = 1e-6
WHOLE_DECK_LIMIT_MIN = 30
START_DELAY = 0.25

SETTLING_DECK = ROOT / "benches" / "loop_settling.sp"
SETTLED_BEFORE_STEP = 160e-9
SETTLING_STOP = 1e-6
BASELINE_CYCLES = 5

TRANSISTOR_DECK = ROOT / "benches" / "loop_transistors.sp"
CHECKED_CYCLES = 10
LEAD_CYCLE = 5
PAUSE = 13e-9
ENABLE_LEAD = 1e-9
CLEAR_LAG = 0.35e-9
TAIL = 0.25e-9
POWER_CYCLES = 4


def time_step(highest_frequency):
    return f"{1 / (STEPS_PER_CYCLE * highest_frequency):.4g}"


def band_lines(code):
    thermometer, binary = divmod(code, 4)
    lines = {f"t{index}": index < thermometer for index in range(7)}
    return lines | {"b1": bool(binary & 2), "b0": bool(binary & 1)}


def controls(parameters, timed, band=True):
    trim = int(parameters.trim)
    if not 0 <= trim <= 7:
        raise ngspice.SimulationError(f"trim code {parameters.trim} is outside 0 to 7")
    levels = {"park": False, "trim0": bool(trim & 1), "trim1": bool(trim & 2), "trim2": bool(trim & 4),
              "trim_check": False, "bias_en": True, "out_en": True}
    if band:
        levels = band_lines(int(parameters.code)) | levels
    lines = [f"v{name} {name} 0 dc {'{vdd}' if high else 0}" for name, high in levels.items()]
    return "\n".join(lines + [f"v{name} {name} 0 {source}" for name, source in timed.items()])


def model_response(parameters, times, step):
    return parameters.loop(n=RATIO, fref=FREF).phase_step(times, step)


def settling_run(corner, folder, parameters):
    # fb starts in line with ref at the pfd, and the step comes after the reference path has settled
    first_edge = START_DELAY * PERIOD
    step_time = first_edge + (round(SETTLED_BEFORE_STEP / PERIOD) - 0.15) * PERIOD
    values = {
        "header": corner.header, "netlist": corner.netlist, "fref": f"{FREF:.6e}",
        "start_delay": START_DELAY, "step_time": f"{step_time:.6e}", "step_end": f"{step_time + 1e-12:.6e}",
        "step_delay": f"{START_DELAY + STEP / PERIOD:.6f}",
        "controls": controls(parameters, {"pfd_en": "pulse(0 {vdd} 0.5n 50p 50p 1 2)", "rstb": "pulse(0 {vdd} 0.5n 50p 50p 1 2)"},
                             band=False),
        "clear_time": f"{first_edge + 0.1e-9 + CLEAR_LAG:.6e}", "clear_width": f"{2 * PERIOD - 50e-12:.6e}",
        "clear_period": f"{4 * PERIOD:.6e}",
        "kvco": f"{parameters.kvco:.6e}", "vlock": f"{parameters.vctrl:.6f}", "ratio": RATIO,
        "start_phase": f"{-START_DELAY - 0.1e-9 / PERIOD:.6f}",
        "step": time_step(FREF), "stop": f"{SETTLING_STOP:.6e}",
    }
    ngspice.run(ngspice.fill(SETTLING_DECK.read_text(), values), folder, "settling", minutes=25)
    return settled(corner, folder, parameters, step_time)


def settled(corner, folder, parameters, step_time):
    data = waveform.read_wrdata(folder / "settling.txt", ["ref", "fb", "vctrl", "up", "dn"])
    half = corner.vdd / 2
    ref = waveform.crossings(data["time"], data["ref"], half)
    fb = waveform.crossings(data["time"], data["fb"], half)
    edges, errors = lock.phase_errors(ref, fb, PERIOD)
    response = step_response(parameters, edges, errors, step_time)
    np.savetxt(folder / "step_response.csv", response.pop("table"), delimiter=",",
               header="time_s,transistors_s,model_s,fitted_s", comments="")
    return response | {"lock_error": lock.lock_error(ref, fb, PERIOD), "settling_start_error": errors[0]}


def step_response(parameters, edges, errors, step_time):
    moved = edges > step_time
    if np.count_nonzero(~moved) < BASELINE_CYCLES or np.count_nonzero(moved) < 20:
        raise lock.LockError(f"{np.count_nonzero(~moved)} reference edges before the step and {np.count_nonzero(moved)} after")
    baseline = np.mean(errors[~moved][-BASELINE_CYCLES:])
    times = edges[moved] - edges[moved][0]
    measured = STEP + errors[moved] - baseline
    expected = model_response(parameters, times, STEP)

    # the agreement figure keeps the measured gain, and the fit shows how far off that gain is
    fit = fit_loop_gain(parameters.loop(n=RATIO, fref=FREF), times, measured, STEP)
    return {
        "table": np.column_stack([times, measured, expected, fit.response]),
        "baseline_error": baseline,
        "step_error": errors[moved][0] - baseline,
        "model_error": float(np.max(np.abs(measured - expected))) / STEP,
        "gain_fit": fit.gain,
        "bandwidth_fit": fit.loop.bandwidth_hz(),
        "gain_fit_residual": fit.residual,
    }


def ten_cycles(corner, folder, parameters, lead_move):
    # the run pauses once the oscillator and dividers run, places the reference 300 ps ahead of the next fb edges,
    # then moves it so that fb leads for the last cycles
    placed = transistor_run(corner, folder, parameters, lead_move, CHECKED_CYCLES, 25)
    return checked_cycles(corner, folder, placed, parameters)


def transistor_run(corner, folder, parameters, lead_move, cycles, minutes, top=ROOT / "circuits" / "txpll.spice", probes=""):
    values = {
        "header": corner.header, "netlist": corner.netlist, "txpll": top,
        "txload": ROOT / "benches" / "txload.spice", "fref": f"{FREF:.6e}", "start_delay": START_DELAY,
        "controls": controls(parameters, {"pfd_en": "pwl(0 0 1 0)", "rstb": "pwl(0 0 1 0)"}),
        "vlock": f"{parameters.vctrl:.6f}", "step": time_step(RATIO * FREF),
        "stop": f"{PAUSE + (cycles + 4) * PERIOD:.6e}", "pause": f"{PAUSE:.6e}", "half": f"{corner.vdd / 2:.4f}",
        "period": f"{PERIOD:.6e}", "enable_lead": f"{ENABLE_LEAD:.6e}", "lag": f"{STEP:.6e}", "lead_cycle": LEAD_CYCLE,
        "lead_move": f"{lead_move:.6e}", "clear_lag": f"{CLEAR_LAG:.6e}", "vdd_volts": f"{corner.vdd:.4f}",
        "clear_width": f"{2 * PERIOD - 50e-12:.6e}", "clear_period": f"{4 * PERIOD:.6e}",
        "cycles": cycles, "tail": f"{TAIL:.6e}", "probes": probes,
    }
    text = ngspice.run(ngspice.fill(TRANSISTOR_DECK.read_text(), values), folder, "transistors", minutes=minutes)
    return ngspice.values(text)


def checked_cycles(corner, folder, placed, parameters):
    if not {"first_fb", "finish", "fb_period"} <= placed.keys():
        raise ngspice.SimulationError("the run did not report where it placed the reference")
    names = ["ref", "fb", "tankp", "tankn", "vctrl", "wide", "clk_logic", "idd", "zero"]
    data = waveform.read_wrdata(folder / "transistors.txt", names)
    time = data["time"]
    if time[-1] < placed["finish"] - 1e-12:
        raise ngspice.SimulationError(f"the run stopped at {time[-1]:g} s, before {placed['finish']:g} s")

    half = corner.vdd / 2
    checked = placed["first_fb"] - PERIOD / 2
    ref = waveform.crossings(time, data["ref"], half)
    fb = waveform.crossings(time, data["fb"], half)
    tank = waveform.crossings(time, data["tankp"] - data["tankn"], 0.0)
    fb = fb[fb > checked][:CHECKED_CYCLES + 1]
    ref = ref[ref > checked][:CHECKED_CYCLES]
    if fb.size != CHECKED_CYCLES + 1 or ref.size != CHECKED_CYCLES:
        raise lock.LockError(f"{fb.size} fb and {ref.size} reference edges in the checked cycles")
    steps = lock.charge_steps(time, data["vctrl"], data["zero"], parameters.c1, parameters.c2, ref, PERIOD)
    faults = lock.cycle_faults(fb, tank, ref, steps, RATIO, PERIOD)
    _, errors = lock.phase_errors(ref, fb, PERIOD)
    wide = [waveform.value_at(time, data["wide"], edge + PERIOD - 0.1e-9) > half for edge in ref]
    power = waveform.supply_power(time, data["idd"], corner.vdd, time[-1] - POWER_CYCLES * PERIOD, time[-1])
    return {
        "faults": faults, "errors": errors, "steps": steps, "wide": wide, "power": power, "simulated": time[-1],
        "lag": errors[0], "lead": errors[LEAD_CYCLE], "oscillator": RATIO / placed["fb_period"],
    }


def main():
    try:
        return bench()
    except (ngspice.SimulationError, waveform.WaveformError, lock.LockError, LoopError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1


def preset(corner):
    # codes, trim and the lock voltage from the block benches at the corner, and their cpu time
    clock = ngspice.cpu_seconds()
    parameters = blocks.loop_parameters(corner, corner.folder / "blocks")
    return parameters, ngspice.cpu_seconds() - clock


def bench():
    corner = ngspice.Corner()
    folder = corner.folder
    parameters, parameters_cpu = preset(corner)

    clock, python_clock = ngspice.cpu_seconds(), ngspice.python_seconds()
    settling = settling_run(corner, folder, parameters)
    settling_cpu = ngspice.cpu_seconds() - clock + ngspice.python_seconds() - python_clock

    # the reference moves so that fb leads by about the step after five cycles of correcting a lag
    corrected = model_response(parameters, np.array([LEAD_CYCLE * PERIOD]), 1.0)[0]
    clock = ngspice.cpu_seconds()
    cycles = ten_cycles(corner, folder, parameters, STEP * (2 - corrected))
    transistor_cpu = ngspice.cpu_seconds() - clock
    whole_deck = transistor_cpu * WHOLE_RUN / cycles["simulated"] / 60

    print(f"band_code = {parameters.code}")
    print(f"trim_code = {parameters.trim}")
    print(f"vctrl_lock_v = {parameters.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {parameters.kvco / 1e6:.1f}")
    print(f"icp_ua = {parameters.icp * 1e6:.1f}")
    print(f"settling_start_error_ps = {settling['settling_start_error'] * 1e12:.1f}")
    print(f"settling_baseline_error_ps = {settling['baseline_error'] * 1e12:.1f}")
    print(f"settling_step_ps = {settling['step_error'] * 1e12:.1f}")
    print(f"lock_error_ps = {settling['lock_error'] * 1e12:.2f}")
    print(f"model_error_pct = {settling['model_error'] * 100:.2f}")
    print(f"loop_gain_fit = {settling['gain_fit']:.4f}")
    print(f"bandwidth_fit_mhz = {settling['bandwidth_fit'] / 1e6:.3f}")
    print(f"loop_gain_fit_residual_pct = {settling['gain_fit_residual'] * 100:.2f}")
    print(f"transistor_lag_ps = {cycles['lag'] * 1e12:.1f}")
    print(f"transistor_lead_ps = {cycles['lead'] * 1e12:.1f}")
    print(f"transistor_oscillator_ghz = {cycles['oscillator'] / 1e9:.4f}")
    print(f"cycle_faults = {len(cycles['faults'])}")
    print(f"wide_cycles = {sum(cycles['wide'])}")
    print("cycle  phase error (ps)  charge (fC)  wide")
    for index, (error, step, wide) in enumerate(zip(cycles["errors"], cycles["steps"], cycles["wide"])):
        print(f"{index:5d}  {error * 1e12:16.1f}  {step * 1e15:11.2f}  {int(wide):4d}")
    print(f"power_mw = {cycles['power'] * 1e3:.3f}")
    print(f"parameters_cpu_s = {parameters_cpu:.0f}")
    print(f"settling_cpu_s = {settling_cpu:.0f}")
    print(f"transistor_cpu_s = {transistor_cpu:.0f}")
    print(f"cpu_s = {parameters_cpu + settling_cpu + transistor_cpu:.0f}")
    print(f"whole_deck_cpu_min_estimate = {whole_deck:.0f}")
    print(f"loop_form = {2 if whole_deck > WHOLE_DECK_LIMIT_MIN else 1}")
    if whole_deck <= WHOLE_DECK_LIMIT_MIN:
        print("loop bench failed: the whole transistor deck fits in its time, and only the two-run form is built", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
