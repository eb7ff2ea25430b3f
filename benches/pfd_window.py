import copy
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll.ngspice import Corner, SimulationError, run, values  # noqa: E402
from txpll.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9
EDGE = 100e-12
FB_EDGE = 40e-12
FIRST = 1e-9
ENABLE = 2.5e-9
WARM_CYCLES = 4
DELAY_CYCLES = 8
CLEAR_DELAY = 0.4e-9
READ_AHEAD = 100e-12
STEP = 80e-12

# phase error is the feedback edge's time less the reference edge's at the pfd pins,
# so a lead (reference ahead) gives up pulses and a lag gives dn pulses
CASES = {"0ps": 0.0, "lead_100ps": 100e-12, "lag_100ps": -100e-12, "lead_520ps": 520e-12, "lag_520ps": -520e-12}
SEARCH = np.round(np.arange(290e-12, 511e-12, 20e-12), 15)

BIAS_ENABLE = 0.1e-6
BIAS_STOP = 4e-6
BIAS_STEP = 2e-9
SETTLE_TOLERANCE = 0.01


def deck(name, **fields):
    return (HERE / name).read_text().format(**fields)


def clock_wave(vdd, rises, edge=EDGE, width=PERIOD / 2):
    points = ["0 0"]
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + edge:.6e} {vdd}", f"{t + width:.6e} {vdd}", f"{t + width + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def toggle_wave(vdd, edges):
    points, level = ["0 0"], 0.0
    for t in edges:
        points += [f"{t:.6e} {level}", f"{t + EDGE:.6e} {vdd - level}"]
        level = vdd - level
    return "pwl(" + " ".join(points) + ")"


def schedule(delay):
    # every tested error sits on the middle reference edge of a logic cycle, between two aligned edges,
    # so its pulses and the flag it sets fall well inside that cycle; the clear edge follows a reference
    # edge as the logic's does, and the flag is read just before it
    errors = list(CASES.values()) + [sign * e for sign in (1, -1) for e in SEARCH]
    cycles = WARM_CYCLES + 2 * len(errors) + 2
    ref_in = FIRST + np.arange(cycles) * PERIOD
    ref_pin = ref_in + delay
    # feedback edges as sharp as the divider's, placed so that they cross mid-supply on the reference's
    fb = ref_pin - FB_EDGE / 2
    tested = []
    for k, error in enumerate(errors):
        index = WARM_CYCLES + 2 * k + 1
        fb[index] += error
        tested.append(index)
    # one clear edge each logic cycle of two reference periods
    clears = ref_pin[WARM_CYCLES::2] + CLEAR_DELAY
    return ref_in, fb, np.array(tested), clears, np.array(errors)


def pin_errors(time, ref, fb, vdd, expected):
    # measured error at the pins for each expected reference edge
    ref_rises = crossings(time, ref, vdd / 2, "rise")
    fb_rises = crossings(time, fb, vdd / 2, "rise")
    errors = []
    for t in expected:
        near_ref = ref_rises[np.abs(ref_rises - t) < PERIOD / 4]
        near_fb = fb_rises[np.abs(fb_rises - t) < PERIOD / 4]
        if near_ref.size != 1 or near_fb.size != 1:
            raise WaveformError(f"no single reference and feedback edge near {t:g} s")
        errors.append(near_fb[0] - near_ref[0])
    return np.array(errors)


def levels_before(time, value, edges, vdd, ahead=READ_AHEAD):
    # logic level just before each edge; a level between the thresholds is a runt, which fails
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = np.asarray(edges, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise WaveformError("flag waveform is missing or garbled")
    reads = edges - ahead
    if reads.size == 0 or reads.min() < time[0] or reads.max() > time[-1]:
        raise WaveformError("a read time lies outside the run")
    level = np.interp(reads, time, value)
    if np.any((level > 0.25 * vdd) & (level < 0.75 * vdd)):
        raise WaveformError(f"flag between logic levels at {reads[(level > 0.25 * vdd) & (level < 0.75 * vdd)][0]:g} s")
    return (level >= 0.75 * vdd).astype(int)


def window_edge(errors, flags):
    # smallest error magnitude that sets the flag, requiring every larger one to set it and every smaller one not
    errors, flags = np.asarray(errors, float), np.asarray(flags, int)
    if errors.size < 2 or errors.shape != flags.shape or not np.all(np.isfinite(errors)):
        raise WaveformError("window search holds too few or garbled points")
    if np.any((flags != 0) & (flags != 1)):
        raise WaveformError("flags must be 0 or 1")
    order = np.argsort(np.abs(errors))
    magnitude, flags = np.abs(errors[order]), flags[order]
    if not flags[-1]:
        raise WaveformError(f"no error up to {magnitude[-1] * 1e12:.0f} ps set the flag")
    if flags[0]:
        raise WaveformError(f"the smallest searched error, {magnitude[0] * 1e12:.0f} ps, already set the flag")
    first = int(np.argmax(flags))
    if not np.all(flags[first:]):
        raise WaveformError("the flag does not stay set above its window")
    return float(magnitude[first])


def settle_time(time, value, start, tolerance=SETTLE_TOLERANCE, tail=0.1):
    # time after start at which value last leaves a band of tolerance around its final value;
    # the final value is the mean of the last tail of the run, which must itself be flat
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 10 or not np.all(np.isfinite(value)):
        raise WaveformError("settling waveform is missing or garbled")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(value[last]))
    if final == 0 or np.ptp(value[last]) > tolerance / 4 * abs(final):
        raise WaveformError("the run ends before the value has settled")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= time.size:
        raise WaveformError("the value is outside its band at the end of the run")
    return float(time[k + 1] - start)


def reference_delay(corner):
    rises = FIRST + np.arange(DELAY_CYCLES) * PERIOD
    stop = FIRST + DELAY_CYCLES * PERIOD
    text = deck("pfd_window_delay.sp", preamble=corner.preamble(), vdd=corner.vdd, ref_wave=clock_wave(corner.vdd, rises),
                step=f"{STEP:.3e}", stop=f"{stop:.6e}")
    run(text, corner.folder, "window_delay")
    wave = read_wrdata(corner.folder / "delay.dat", ["ref"])
    edges = crossings(wave["time"], wave["ref"], corner.vdd / 2, "rise")
    edges = edges[edges > FIRST + (DELAY_CYCLES - 3) * PERIOD]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} reference edges in the delay run")
    return float(np.median((edges - FIRST) % PERIOD))


def window_figures(corner):
    vdd = corner.vdd
    delay = reference_delay(corner)
    ref_in, fb, tested, clears, errors = schedule(delay)
    stop = clears[-1] + 2 * EDGE
    text = deck("pfd_window.sp", preamble=corner.preamble(), vdd=vdd, mid=vdd / 2,
                ref_wave=clock_wave(vdd, ref_in), fb_wave=clock_wave(vdd, fb, FB_EDGE), clear_wave=toggle_wave(vdd, clears),
                enable=f"{ENABLE:.4e}", enable_done=f"{ENABLE + EDGE:.4e}", step=f"{STEP:.3e}", stop=f"{stop:.6e}")
    run(text, corner.folder, "window")
    wave = read_wrdata(corner.folder / "window.dat", ["ref", "fb", "clear", "wide"])
    time = wave["time"]
    measured = pin_errors(time, wave["ref"], wave["fb"], vdd, ref_in[tested] + delay)
    # the tested edge after clear edge k is read just before clear edge k + 1
    verdicts = levels_before(time, wave["wide"], clears[1:], vdd)
    results = {}
    for k, name in enumerate(CASES):
        results[f"wide_{name}"] = float(verdicts[k])
        results[f"wide_{name}_error_ps"] = float(measured[k] * 1e12)
    search = slice(len(CASES), len(errors))
    lead = errors[search] > 0
    results["wide_window_lead_ps"] = window_edge(measured[search][lead], verdicts[search][lead]) * 1e12
    results["wide_window_lag_ps"] = window_edge(measured[search][~lead], verdicts[search][~lead]) * 1e12
    return results


def bias_figures(corner):
    vdd = corner.vdd
    text = deck("pfd_window_bias.sp", preamble=corner.preamble(), vdd=vdd, mid=vdd / 2,
                enable=f"{BIAS_ENABLE:.4e}", enable_done=f"{BIAS_ENABLE + EDGE:.4e}",
                step=f"{BIAS_STEP:.3e}", stop=f"{BIAS_STOP:.4e}")
    run(text, corner.folder, "bias_settle")
    names = ["cp", "vco", "cml", "buf", "pump"]
    wave = read_wrdata(corner.folder / "bias.dat", names)
    times = {name: settle_time(wave["time"], wave[name], BIAS_ENABLE) for name in names}
    return {"bias_settle_us": max(times[name] for name in names[:4]) * 1e6, "icp_settle_us": times["pump"] * 1e6}


def pump_figures(corner):
    text = deck("pfd_window_pump.sp", preamble=corner.preamble(), vdd=corner.vdd, mid=corner.vdd / 2)
    found = values(run(text, corner.folder, "pump_dc"))
    missing = [name for name in ("pump_up", "pump_dn", "r_filter") if name not in found]
    if missing:
        raise SimulationError(f"pump run printed no {', '.join(missing)}")
    up, down, resistance = found["pump_up"], found["pump_dn"], found["r_filter"]
    if not (up > 0 and down > 0 and resistance > 0):
        raise SimulationError(f"pump run gave up {up}, down {down} A and R {resistance} Ohm")
    return {"icp_r_v": (up + down) / 2 * resistance}


def figures(corner, folder):
    corner = copy.copy(corner)
    corner.folder = Path(folder)
    corner.folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for part in (window_figures, bias_figures, pump_figures):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        results |= part(corner)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        name = part.__name__.removesuffix("_figures")
        results[f"cpu_{name}_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return results


def main():
    corner = Corner()
    for name, value in figures(corner, corner.folder).items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError, OSError) as error:
        print(f"pfd_window: {error}", file=sys.stderr)
        sys.exit(1)
