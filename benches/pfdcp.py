import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll.ngspice import Corner, SimulationError, run, values  # noqa: E402
from txpll.pump import cycle_average, spur_dbc, tone_amplitude, worst_mismatch_pct, zero_crossing  # noqa: E402
from txpll.waveform import WaveformError, crossings, read_wrdata, supply_power  # noqa: E402
from lockpoint import oscillator_fit  # noqa: E402

PERIOD = 4e-9
ENABLE = 2.5e-9
EDGE = 100e-12
STEP = 5e-12
HOLD_R = 20
SETTLE_CYCLES = 12
MEASURE_CYCLES = 3
DELAY_CYCLES = 8
LOCK_SETTLE_CYCLES = 4
LOCK_CYCLES = 6
OVERSHOOT = 10e-12


def subcircuit_is_empty(netlist, name):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    body = [line for line in match[1].splitlines() if line.strip() and not line.lstrip().startswith(("*", "+"))]
    return not body


def clock_source(vdd, rises):
    points = ["0 0"]
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + PERIOD / 2:.6e} {vdd}", f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def front_end(corner, ref_rises, fb_rises, direct_ref):
    vdd = corner.vdd
    if direct_ref:
        reference = "rref ref_src ref 50"
    else:
        reference = "rref ref_src ref_in 50\nxrefbuf ref_in ref supply_ref 0 refbuf"
    return f"""{corner.preamble()}
.option method=trap

* supplies
vref_supply supply_ref 0 {vdd}
vpfd supply_pfd 0 {vdd}
vcp supply_cp 0 {vdd}
vbias supply_bias 0 {vdd}

* reference through the reference buffer, feedback as from the divider
vref ref_src 0 {clock_source(vdd, ref_rises)}
{reference}
vfb fb_src 0 {clock_source(vdd, fb_rises)}
rfb fb_src fb 50
xcw_ref ref 0 cparasitic c=8f
xcw_fb fb 0 cparasitic c=10f

* phase detector, held reset until the first reference edge has passed, clear held
ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {vdd})
vclear clear 0 0
xpfd ref fb en clear up upb dn dnb wide supply_pfd 0 pfd
xcw_up up 0 cparasitic c=3f
xcw_upb upb 0 cparasitic c=3f
xcw_dn dn 0 cparasitic c=3f
xcw_dnb dnb 0 cparasitic c=3f

* bias, unused outputs into diode loads
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=0.5u
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1u l=0.5u
xcw_ibcp ibias_cp 0 cparasitic c=20f

* pump at its middle trim code, not parked
vpark park 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
xcp up upb dn dnb park trim0 trim1 trim2 ibias_cp vctrl supply_cp 0 cpump
xcw_vctrl vctrl 0 cparasitic c=15f
"""


def hold_levels(vdd):
    return [0.25, vdd / 2, vdd - 0.25]


def delay_deck(corner, direct_ref):
    ref_rises = 1e-9 + np.arange(DELAY_CYCLES) * PERIOD
    stop = DELAY_CYCLES * PERIOD + 1e-9
    return f"""pfdcp reference delay
{front_end(corner, ref_rises, ref_rises, direct_ref)}
vhold vctrl 0 {corner.vdd / 2}

.control
tran {STEP} {stop:.6e} 0 {STEP}
wrdata delay.dat v(ref)
.endc
.end
"""


def reference_delay(corner, direct_ref):
    # the reference buffer's delay, so that the other runs can place fb against ref at the pfd's pins;
    # only the last edges count because the buffer's input coupling settles over the first few periods
    run(delay_deck(corner, direct_ref), corner.folder, "delay")
    wave = read_wrdata(corner.folder / "delay.dat", ["ref"])
    rises = crossings(wave["time"], wave["ref"], corner.vdd / 2, "rise")
    rises = rises[rises > 1e-9 + (DELAY_CYCLES - 3) * PERIOD]
    if rises.size < 2:
        raise WaveformError(f"only {rises.size} reference edges in the delay run")
    return float(np.median((rises - 1e-9) % PERIOD))


def currents_deck(corner, direct_ref):
    vdd = corner.vdd
    slot = (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD
    phase = len(hold_levels(vdd)) * slot
    # up held on by reference edges alone, then dn held on by feedback edges alone
    ref_rises = np.arange(1e-9, phase, PERIOD)
    fb_rises = np.arange(phase + 1e-9, 2 * phase, PERIOD)
    points = []
    for half in range(2):
        for k, level in enumerate(hold_levels(vdd)):
            begin = half * phase + k * slot
            points += [f"{begin + (1e-9 if begin else 0):.6e} {level}", f"{begin + slot:.6e} {level}"]
    stop = 2 * phase + 1e-9
    deck = f"""pfdcp pump currents
{front_end(corner, ref_rises, fb_rises, direct_ref)}
* control voltage held through a small resistor
vhold hold 0 pwl({' '.join(points)})
rhold vctrl hold {HOLD_R}

.control
tran {STEP} {stop:.6e} 0 {STEP}
wrdata currents.dat i(vhold)
.endc
.end
"""
    return deck, slot, phase


def pump_currents(corner, direct_ref):
    # the source that is steered off pulls the dummy node beyond the replica amplifier's reach, and the step of its
    # drain drags the large gate line of its mirror, so every held voltage settles for twelve cycles first
    deck, slot, phase = currents_deck(corner, direct_ref)
    run(deck, corner.folder, "currents")
    wave = read_wrdata(corner.folder / "currents.dat", ["current"])
    pairs = []
    for k in range(len(hold_levels(corner.vdd))):
        start = k * slot + SETTLE_CYCLES * PERIOD
        up = cycle_average(wave["time"], wave["current"], start, PERIOD, MEASURE_CYCLES)
        down = -cycle_average(wave["time"], wave["current"], phase + start, PERIOD, MEASURE_CYCLES)
        pairs.append((up, down))
    return pairs


def filter_deck(corner):
    return f"""pfdcp loop filter
{corner.preamble()}
vf vctrl 0 dc 0 ac 1
xlf vctrl 0 loop_filter
.control
ac lin 1 100meg 100meg
let rfilter = 1/real(-i(vf))
print rfilter
ac lin 1 10k 10k
let cfilter = imag(-i(vf))/(2*pi*10k)
print cfilter
.endc
.end
"""


def filter_values(corner):
    found = values(run(filter_deck(corner), corner.folder, "filter"))
    if "rfilter" not in found or "cfilter" not in found:
        raise SimulationError("loop filter check printed no values")
    resistance, capacitance = found["rfilter"], found["cfilter"]
    if not (resistance > 0 and capacitance > 0):
        raise SimulationError(f"loop filter check gave R {resistance} and C {capacitance}")
    return resistance, capacitance


def locked_deck(corner, offset, direct_ref):
    vdd = corner.vdd
    cycles = LOCK_SETTLE_CYCLES + LOCK_CYCLES
    ref_rises = 1e-9 + np.arange(cycles + 1) * PERIOD
    fb_rises = ref_rises + offset
    stop = 1e-9 + cycles * PERIOD + PERIOD / 2
    deck = f"""pfdcp locked
{front_end(corner, ref_rises, fb_rises, direct_ref)}
* loop filter through a current probe
vprobe vctrl filter 0
xlf filter 0 loop_filter
.ic v(vctrl)={vdd / 2} v(filter)={vdd / 2} v(xlf.zero)={vdd / 2}

.control
tran {STEP} {stop:.6e} 0 {STEP}
wrdata locked.dat i(vprobe) v(vctrl) v(ref) v(fb) i(vpfd) i(vcp)
.endc
.end
"""
    return deck


def locked_run(corner, offset, name, direct_ref):
    run(locked_deck(corner, offset, direct_ref), corner.folder, name)
    os.replace(corner.folder / "locked.dat", corner.folder / f"{name}.dat")
    wave = read_wrdata(corner.folder / f"{name}.dat", ["current", "vctrl", "ref", "fb", "ipfd", "icp"])
    time, vdd = wave["time"], corner.vdd
    ref = crossings(time, wave["ref"], vdd / 2, "rise")
    fb = crossings(time, wave["fb"], vdd / 2, "rise")
    start = 1e-9 + LOCK_SETTLE_CYCLES * PERIOD - PERIOD / 4
    ref, fb = ref[ref > start], fb[fb > start]
    count = min(ref.size, fb.size)
    if count < LOCK_CYCLES:
        raise WaveformError(f"{name}: {ref.size} reference and {fb.size} feedback edges in the window")
    pin_offset = float(np.mean((fb[:count] - ref[:count] + PERIOD / 2) % PERIOD - PERIOD / 2))
    window = ref[0] - PERIOD / 4
    current = cycle_average(time, wave["current"], window, PERIOD, LOCK_CYCLES)
    stop = window + LOCK_CYCLES * PERIOD
    ripple = tone_amplitude(time, wave["vctrl"], 1 / PERIOD, window, LOCK_CYCLES)
    power = supply_power(time, wave["ipfd"] + wave["icp"], vdd, window, stop)
    return pin_offset, current, ripple, power


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    direct_ref = subcircuit_is_empty(corner.netlist, "refbuf")
    if direct_ref:
        print("note: refbuf holds no devices yet, ref is driven through 50 ohm straight into the pfd", file=sys.stderr)
    if subcircuit_is_empty(corner.netlist, "bias_cgm"):
        raise SimulationError("bias_cgm holds no devices")
    # the spur takes the oscillator's gain at its lock point at this corner
    kvco = oscillator_fit(corner)[3]

    resistance, capacitance = filter_values(corner)
    delay = reference_delay(corner, direct_ref)
    pairs = pump_currents(corner, direct_ref)
    up_mid, down_mid = pairs[1]

    # fb offset moved until the average pump current changes sign: a first run with the pins aligned,
    # a second past the zero that the nominal gain predicts, a third at the zero of the first two
    runs = []
    for k in range(3):
        if k == 0:
            offset = delay
        elif k == 1:
            source0, pin0, current0 = runs[0][:3]
            target = pin0 - current0 / ((up_mid + down_mid) / 2 / PERIOD) - np.sign(current0) * OVERSHOOT
            offset = source0 + target - pin0
        else:
            (source0, pin0, current0), (source1, pin1, current1) = runs[0][:3], runs[1][:3]
            offset = source0 - current0 * (source1 - source0) / (current1 - current0)
        pin, current, ripple, power = locked_run(corner, offset, f"locked{k}", direct_ref)
        runs.append((offset, pin, current, ripple, power))
    pin_zero = zero_crossing([r[1] for r in runs], [r[2] for r in runs])
    nearest = min(runs, key=lambda r: abs(r[2]))

    print(f"icp_up_ua = {up_mid * 1e6:.2f}")
    print(f"icp_dn_ua = {down_mid * 1e6:.2f}")
    print(f"updn_mismatch_pct = {abs(worst_mismatch_pct(pairs)):.2f}")
    print(f"r_filter_kohm = {resistance / 1e3:.3f}")
    print(f"c_filter_pf = {capacitance * 1e12:.2f}")
    print(f"icp_r_kohm_ua = {(up_mid + down_mid) / 2 * 1e6 * resistance / 1e3:.1f}")
    print(f"power_mw = {nearest[4] * 1e3:.3f}")
    print(f"phase_error_ps = {abs(pin_zero) * 1e12:.2f}")
    print(f"ripple_mv = {nearest[3] * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"spur_dbc = {spur_dbc(kvco, nearest[3], 1 / PERIOD):.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError, OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
