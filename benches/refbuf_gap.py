import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from txpll import gap, ngspice, waveform  # noqa: E402

DECK = ROOT / "benches" / "refbuf_gap.sp"
FREF = 250e6
PERIOD = 1 / FREF
# the sample and restart pulses last about 150 ps at the fast corner, where 50 steps a period
# move the threshold by 0.08 periods; 100 agree with 200 within 0.001
STEP = PERIOD / 100
EDGE = 50e-12

# the first clear follows the self-bias and the held sample settling, and lasts the logic's shortest clear
CLEAR_EDGE = 14
CLEAR_PERIODS = 4
CLEAR_LAG = 0.4e-9
POWER_EDGES = (19, 23)
GAP_EDGE = 24
READ_AFTER_PERIODS = 1.0
TAIL_PERIODS = 2

LOW, HIGH, RESOLUTION = 1.0, 2.5, 0.01


def stretch_wave(x):
    # the phase is held at three quarters of a period, where the source sits low, for x - 1 periods
    if x == 1:
        return "dc 0"
    start = (GAP_EDGE + 0.75) * PERIOD
    return f"pwl(0 0 {start:.6e} 0 {start + (x - 1) * PERIOD:.6e} {x - 1:.6f})"


def clear_wave(vdd, pulses):
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def schedule(x, second_clear):
    resume = (GAP_EDGE + x) * PERIOD
    read = resume + READ_AFTER_PERIODS * PERIOD
    pulses = [(CLEAR_EDGE * PERIOD + CLEAR_LAG, (CLEAR_EDGE + CLEAR_PERIODS) * PERIOD + CLEAR_LAG)]
    stop = read + EDGE
    if second_clear:
        rise = read + CLEAR_LAG
        pulses.append((rise, rise + CLEAR_PERIODS * PERIOD))
        stop = pulses[-1][1] + TAIL_PERIODS * PERIOD
    return pulses, read, stop


def gap_run(corner, folder, index, x, second_clear=False):
    vdd = corner.vdd
    pulses, read, stop = schedule(x, second_clear)
    data = f"gap_{index}.dat"
    values = {
        "header": corner.header, "netlist": corner.netlist, "fref": f"{FREF:.6e}",
        "stretch_wave": stretch_wave(x), "clear_wave": clear_wave(vdd, pulses),
        "step": f"{STEP:.4e}", "stop": f"{stop:.6e}", "data": data,
    }
    ngspice.run(ngspice.fill(DECK.read_text(), values), folder, f"gap_{index}", minutes=5)
    wave = waveform.read_wrdata(Path(folder) / data, ["ref", "gap", "clear", "idd"])
    time, flag = wave["time"], wave["gap"]
    if time[-1] < stop - 2 * STEP:
        raise ngspice.SimulationError(f"run {index} stopped at {time[-1]:g} s, before {stop:g} s")

    # cleared by the first pulse, and low through the clean periods up to the stretched one
    first_clear_end = pulses[0][1] + EDGE
    if not gap.stayed_low(time, flag, first_clear_end, GAP_EDGE * PERIOD, vdd):
        raise gap.BisectionError(f"run {index}: gap was not low through the clean periods after clear_gap")

    # refbuf's delay from the source's edges, from the clean periods before the gap
    delay = gap.edge_offset(time, wave["ref"], vdd / 2, PERIOD, POWER_EDGES[0] * PERIOD, GAP_EDGE * PERIOD)
    result = {
        "flag": gap.flag_high(time, flag, read, vdd),
        "interval": gap.stretched_period(time, wave["ref"], vdd / 2, GAP_EDGE * PERIOD + delay, PERIOD, x),
        "power": waveform.supply_power(time, wave["idd"], vdd, POWER_EDGES[0] * PERIOD, POWER_EDGES[1] * PERIOD),
    }
    # the set flag falls within a nanosecond of clear_gap and stays low on the clean periods after it
    if second_clear and not gap.stayed_low(time, flag, pulses[1][0] + 1e-9, stop, vdd):
        raise gap.BisectionError(f"run {index}: clear_gap did not clear the flag, or it set again")
    return result


def figures(corner, folder):
    runs = {}

    def flagged(x):
        index = len(runs)
        before = ngspice.cpu_seconds()
        runs[x] = gap_run(corner, folder, index, x, second_clear=(x == HIGH))
        runs[x]["cpu"] = ngspice.cpu_seconds() - before
        return runs[x]["flag"]

    bracket = gap.bisect(flagged, LOW, HIGH, RESOLUTION)
    ends = (LOW, HIGH)
    return {
        "gap_threshold_periods": (runs[bracket.cleared]["interval"] + runs[bracket.flagged]["interval"]) / 2,
        "gap_cleared_periods": runs[bracket.cleared]["interval"],
        "gap_flagged_periods": runs[bracket.flagged]["interval"],
        "gap_runs": len(bracket.runs),
        "refbuf_power_mw": runs[LOW]["power"] * 1e3,
        "cpu_brackets_s": sum(runs[x]["cpu"] for x in ends),
        "cpu_bisection_s": sum(run["cpu"] for x, run in runs.items() if x not in ends),
    }


def main():
    corner = ngspice.Corner()
    for name, value in figures(corner, corner.folder).items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.WaveformError, gap.BisectionError, ValueError, OSError) as error:
        print(f"refbuf_gap: {error}", file=sys.stderr)
        sys.exit(1)
