import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import lock, ngspice, waveform  # noqa: E402
from lockpoint import TARGET, oscillator_fit  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 32
STEP = 300e-12
SETTLING = 1e-6
CHECKED_CYCLES = 10


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_lines(code):
    thermometer, binary = divmod(code, 4)
    lines = {f"t{index}": index < thermometer for index in range(7)}
    lines |= {"b1": bool(binary & 2), "b0": bool(binary & 1)}
    return lines


def controls(corner, code, pfd_en="dc {vdd}"):
    # preset codes and enables that the logic holds during the run
    levels = band_lines(code) | {"clear": False, "park": False, "trim0": False, "trim1": False, "trim2": True,
                                 "bias_en": True, "out_en": True, "rstb": True}
    lines = [f"v{name} {name} 0 dc {'{vdd}' if high else 0}" for name, high in levels.items()]
    lines.append(f"vpfd_en pfd_en 0 {pfd_en}")
    return "\n".join(lines)


def reference(delay):
    return (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})\n"
            "rref ref_src ref_in 50\n")


def settling_deck(corner, fit, vlock, buffer_delay):
    # the oscillator and dividers as a phase integrator fitted at this corner, the rest as transistors;
    # the pfd is released just before the first reference edge, because its flip-flops power up with dn high
    frequency = " + ".join(f"({coefficient:.9e})*pwr(v(vctrl),{power})" for power, coefficient in enumerate(fit.coef))
    start = -(1.05e-9 + buffer_delay + STEP) * FREF
    return f"""loop settling run, behavioural oscillator and dividers
{corner.preamble()}
vdd vdd 0 dc {{vdd}}
{reference(1e-9)}
{controls(corner, 0, "pulse(0 {vdd} 0.5n 50p 50p 1 2)")}
xrefbuf ref_in ref vdd 0 refbuf
xclkdiv ref rstb clk_logic vdd 0 div2_tspc
xpfd ref fb pfd_en clear up upb dn dnb wide vdd 0 pfd
xpump up upb dn dnb park trim0 trim1 trim2 ibias_cp vctrl vdd 0 cpump
xfilter vctrl 0 loop_filter
xbias bias_en ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias_cgm
xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xload_cml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* phase of fb against an ideal 250 MHz, in fb cycles
bphase 0 phase i={{(({frequency}) - {TARGET:.6e}) / {RATIO}}}
cphase phase 0 1
rphase phase 0 1e12
bfb fb_ideal 0 v={{vdd / 2 * (1 + tanh(20 * sin(2 * pi * ({FREF:.6e} * time + v(phase)))))}}
rfb fb_ideal fb 200
xcntdiv fb rstb cnt_clk vdd 0 div2_tspc
xcw_fb fb 0 cparasitic c=10f

.ic v(vctrl)={vlock:.6f} v(phase)={start:.6f}
.option method=trap
.tran 5p {SETTLING:.6e} 0 10p
.control
save v(ref) v(fb) v(vctrl) v(up) v(dn)
run
wrdata settling.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
"""


def transistor_deck(corner, code, vlock, reference_delay, enable, stop, title):
    return f"""{title}
{corner.preamble()}
.include {ROOT}/circuits/txpll.spice
.include {ROOT}/benches/txload.spice
vdd vdd 0 dc {{vdd}}
vtx vtx 0 dc {{vdd}}
{reference(reference_delay)}
{controls(corner, code, f"pulse(0 {{vdd}} {enable:.6e} 50p 50p 1 2)")}
xdut ref_in txclkp txclkn fb clk_logic cnt_clk wide vctrl t0 t1 t2 t3 t4 t5 t6 b0 b1
+ pfd_en clear park trim0 trim1 trim2 bias_en out_en rstb vdd 0 txpll
xtx txclkp txclkn vtx 0 txload

.ic v(vctrl)={vlock:.6f} v(xdut.tankp)={{vdd / 2 + 0.2}} v(xdut.tankn)={{vdd / 2 - 0.2}}
.option method=trap
.tran 2.5p {stop:.6e} 0 2.5p
.control
save v(xdut.ref) v(fb) v(xdut.tankp) v(xdut.tankn) v(xdut.up) v(xdut.dn) i(vdd) v(vctrl)
run
wrdata transistors.txt v(xdut.ref) v(fb) v(xdut.tankp) v(xdut.tankn) v(xdut.up) v(xdut.dn) i(vdd) v(vctrl)
.endc
.end
"""


def settling_run(corner, folder, fit, vlock, buffer_delay):
    ngspice.run(settling_deck(corner, fit, vlock, buffer_delay), folder, "settling", minutes=25)
    data = waveform.read_wrdata(folder / "settling.txt", ["ref", "fb", "vctrl", "up", "dn"])
    half = corner.vdd / 2
    ref = waveform.crossings(data["time"], data["ref"], half)
    fb = waveform.crossings(data["time"], data["fb"], half)
    _, start = lock.phase_errors(ref[:1], fb, PERIOD)
    return lock.lock_error(ref, fb, PERIOD), start[0]


def ten_cycles(corner, folder, code, vlock):
    # a run with the pfd held off shows when fb edges fall; the checked run places the reference 300 ps ahead of them
    settle = 16e-9
    ngspice.run(transistor_deck(corner, code, vlock, 1e-9, 1.0, settle, "loop prerun, transistors, pfd held reset"), folder, "prerun")
    data = waveform.read_wrdata(folder / "transistors.txt", ["ref", "fb", "tankp", "tankn", "up", "dn", "idd", "vctrl"])
    half = corner.vdd / 2
    fb = waveform.crossings(data["time"], data["fb"], half)
    fb = fb[fb > settle / 2]
    if fb.size < 2:
        raise ngspice.SimulationError(f"fb gave {fb.size} edges in the second half of the prerun")
    ref = waveform.crossings(data["time"], data["ref"], half)
    buffer_delay = ref[0] - 1e-9 - 50e-12
    fb_period = np.mean(np.diff(fb)) if fb.size > 2 else PERIOD
    first = fb[-1] + fb_period
    enable = first - STEP - 1.5e-9
    reference_delay = (first - STEP - buffer_delay - 50e-12) % PERIOD
    stop = first + (CHECKED_CYCLES + 0.6) * PERIOD

    ngspice.run(transistor_deck(corner, code, vlock, reference_delay, enable, stop, "loop ten cycles, transistors"), folder, "transistors")
    data = waveform.read_wrdata(folder / "transistors.txt", ["ref", "fb", "tankp", "tankn", "up", "dn", "idd", "vctrl"])
    time = data["time"]
    ref = waveform.crossings(time, data["ref"], half)
    fb = waveform.crossings(time, data["fb"], half)
    oscillator = waveform.crossings(time, data["tankp"] - data["tankn"], 0.0)
    fb = fb[fb > enable][:CHECKED_CYCLES + 1]
    ref = ref[ref > enable]
    up, dn = [], []
    for edge in ref[:CHECKED_CYCLES]:
        start, end = edge - PERIOD / 2, edge + PERIOD / 2
        up.append(waveform.average(time, data["up"], start, min(end, time[-1])) * PERIOD / corner.vdd)
        dn.append(waveform.average(time, data["dn"], start, min(end, time[-1])) * PERIOD / corner.vdd)
    faults = lock.cycle_faults(fb, oscillator, ref, up, dn, RATIO, PERIOD)
    _, errors = lock.phase_errors(ref[:1], fb, PERIOD)
    power = waveform.supply_power(time, data["idd"], corner.vdd, time[-1] - 4 * PERIOD, time[-1])
    return faults, errors[0], power, settle + time[-1], buffer_delay


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    clock = cpu_seconds()
    code, vlock, fit, kvco = oscillator_fit(corner)
    fit_cpu = cpu_seconds() - clock

    clock = cpu_seconds()
    faults, step, power, simulated, buffer_delay = ten_cycles(corner, folder, code, vlock)
    transistor_cpu = cpu_seconds() - clock

    clock = cpu_seconds()
    error, start = settling_run(corner, folder, fit, vlock, buffer_delay)
    settling_cpu = cpu_seconds() - clock

    print(f"band_code = {code}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"settling_start_error_ps = {start * 1e12:.1f}")
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"transistor_step_ps = {step * 1e12:.1f}")
    print(f"cycle_faults = {len(faults)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"settling_cpu_s = {settling_cpu:.0f}")
    print(f"transistor_cpu_s = {transistor_cpu:.0f}")
    print(f"whole_deck_cpu_min_estimate = {transistor_cpu * SETTLING / simulated / 60:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.WaveformError, lock.LockError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
