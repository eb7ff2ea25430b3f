import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import lock, ngspice, waveform  # noqa: E402
import transistor_loop as loop  # noqa: E402

RUN = 1e-6
CYCLES = round(RUN / loop.PERIOD)
MINUTES = 240
SETTLED = 0.1


def analyse(corner, folder, parameters, placed):
    if not {"first_fb", "finish"} <= placed.keys():
        raise ngspice.SimulationError("the run did not report where it placed the reference")
    data = waveform.read_wrdata(folder / "transistors.txt", ["ref", "fb", "tankp", "tankn", "vctrl", "wide", "clk_logic", "idd", "zero"])
    time = data["time"]
    # ngspice rounds the stop time to six digits, some picoseconds at a microsecond, so half the tail must remain
    if time[-1] < placed["finish"] - loop.TAIL / 2:
        raise ngspice.SimulationError(f"the run stopped at {time[-1]:.6e} s, before {placed['finish']:.6e} s")

    half = corner.vdd / 2
    start = placed["first_fb"] - loop.PERIOD / 2
    ref = waveform.crossings(time, data["ref"], half)
    fb = waveform.crossings(time, data["fb"], half)
    tank = waveform.crossings(time, data["tankp"] - data["tankn"], 0.0)
    ref, fb = ref[ref > start], fb[fb > start]
    if ref.size < CYCLES - 2:
        raise lock.LockError(f"{ref.size} reference edges in a run of {CYCLES} cycles")
    edges, errors = lock.phase_errors(ref, fb, loop.PERIOD)

    # every fb period must hold exactly the divide ratio of tank cycles
    counts = np.array([np.count_nonzero((tank >= a) & (tank < b)) for a, b in zip(fb[:-1], fb[1:])])
    settled_error = float(np.mean(errors[-20:]))
    initial = errors[0] - settled_error
    times = edges - edges[0]
    following = initial - (errors - settled_error)
    expected = loop.model_response(parameters, times, initial)
    outside = np.nonzero(np.abs(errors - settled_error) > SETTLED * abs(initial))[0]
    settle = times[outside[-1] + 1] if outside.size and outside[-1] + 1 < times.size else 0.0
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, errors, settled_error + initial - expected]),
               delimiter=",", header="time_s,transistors_s,model_s", comments="")
    return {
        "initial_error_ps": errors[0] * 1e12,
        "lock_error_ps": lock.lock_error(ref, fb, loop.PERIOD) * 1e12,
        "settled_error_ps": settled_error * 1e12,
        "settling_ns": settle * 1e9,
        "model_error_pct": float(np.max(np.abs(following - expected))) / abs(initial) * 100,
        "count_faults": int(np.count_nonzero(counts != loop.RATIO)),
        "reference_cycles": int(edges.size),
        "power_mw": waveform.supply_power(time, data["idd"], corner.vdd, time[-1] - 20 * loop.PERIOD, time[-1]) * 1e3,
    }


def main(arguments):
    corner = ngspice.Corner()
    folder = corner.folder
    parameters, parameters_cpu = loop.preset(corner)

    # with --analyse, a finished run's waveform and log in the run folder are read again without simulating
    if arguments == ["--analyse"]:
        placed, transistor_cpu = ngspice.values((folder / "transistors.log").read_text()), None
    elif arguments:
        raise ngspice.SimulationError("usage: whole_loop.py [--analyse]")
    else:
        # the reference is placed 300 ps from the fb edges once the oscillator runs, and is never moved again
        clock = ngspice.cpu_seconds()
        placed = loop.transistor_run(corner, folder, parameters, 0.0, CYCLES, MINUTES)
        transistor_cpu = ngspice.cpu_seconds() - clock
    figures = analyse(corner, folder, parameters, placed)

    print(f"band_code = {parameters.code}")
    print(f"trim_code = {parameters.trim}")
    print(f"vctrl_lock_v = {parameters.vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"parameters_cpu_s = {parameters_cpu:.0f}")
    if transistor_cpu is not None:
        print(f"transistor_cpu_s = {transistor_cpu:.0f}")
        print(f"cpu_s = {parameters_cpu + transistor_cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, waveform.WaveformError, lock.LockError) as failure:
        print(f"whole loop failed: {failure}", file=sys.stderr)
        sys.exit(1)
