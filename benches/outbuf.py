import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from txpll.ngspice import Corner, SimulationError, run
from txpll.pulses import shortest_pulse_after
from txpll.waveform import WaveformError, average, read_wrdata, supply_power

PERIOD = 125e-12
OFFSETS = 8
SLOT = 2e-9
SETTLE = 2e-9
WINDOW = 1e-9
EDGE = 30e-12


def event_times():
    # enable and disable in every slot, each stepped by an eighth of a period so that the edges cover one cycle
    step = PERIOD / OFFSETS
    enables = SETTLE + np.arange(OFFSETS) * (SLOT + step)
    disables = enables + WINDOW + step / 2
    return enables, disables


def enable_source(vdd, enables, disables):
    points = ["0 0"]
    for rise, fall in zip(enables, disables):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, stop, enables, disables):
    vdd = corner.vdd
    return f"""outbuf bench
{corner.preamble()}
.option method=trap

* supplies
vbias supply_bias 0 {vdd}
vbuf supply_buf 0 {vdd}
vload supply_load 0 {vdd}

* bias cell, unused outputs into diode loads
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=0.5u

* tank stand-in, 0.8 v peak-to-peak differential at vdd/2
vtankp tankp 0 sin({vdd / 2} 0.2 8e9 0 0 0)
vtankn tankn 0 sin({vdd / 2} 0.2 8e9 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

* asynchronous enable from the logic
ven enable_source 0 {enable_source(vdd, enables, disables)}
ren enable_source en 50

xbuf inp inn en outp outn ibias_buf supply_buf 0 outbuf

* transmitter input pair with its wire and a mirrored tail
xwirep outp 0 cparasitic c=60f
xwiren outn 0 cparasitic c=60f
xtxp tx_n outp tx_tail 0 sg13_lv_nmos w=8u l=0.13u
xtxn tx_p outn tx_tail 0 sg13_lv_nmos w=8u l=0.13u
xrtxp supply_load tx_p 0 rppd w=2u l=1.7u
xrtxn supply_load tx_n 0 rppd w=2u l=1.7u
xrtxref supply_load tx_ref 0 rppd w=0.5u l=13.2u
xtxref tx_ref tx_ref 0 0 sg13_lv_nmos w=2u l=0.5u
xtxtail tx_tail tx_ref 0 0 sg13_lv_nmos w=20u l=0.5u

.control
tran 1p {stop:.6e} 0 1p
wrdata outbuf.dat v(outp) v(outn) i(vbuf) v(en)
.endc
.end
"""


def main():
    corner = Corner()
    enables, disables = event_times()
    stop = disables[-1] + WINDOW
    run(deck(corner, stop, enables, disables), corner.folder, "outbuf")
    wave = read_wrdata(corner.folder / "outbuf.dat", ["outp", "outn", "current", "en"])
    time, difference = wave["time"], wave["outp"] - wave["outn"]

    if not np.all(disables < time[-1]) or time[-1] < stop * 0.999:
        raise WaveformError(f"run stopped at {time[-1]:g} s, before {stop:g} s")
    widths = np.concatenate((shortest_pulse_after(time, difference, 0.0, enables, WINDOW),
                             shortest_pulse_after(time, difference, 0.0, disables, WINDOW)))

    # swing over the settled half of each enabled window
    swings = []
    for rise in enables:
        inside = (time > rise + WINDOW / 2) & (time < rise + WINDOW)
        swings.append(np.ptp(difference[inside]))
    power = supply_power(time, wave["current"], corner.vdd, SETTLE / 2, stop)
    disabled = average(time, difference, SETTLE / 2, SETTLE)

    print(f"min_pulse_ui = {widths.min() / PERIOD:.4f}")
    print(f"min_enable_pulse_ui = {widths[:OFFSETS].min() / PERIOD:.4f}")
    print(f"min_disable_pulse_ui = {widths[OFFSETS:].min() / PERIOD:.4f}")
    print(f"swing_mv = {1e3 * min(swings):.1f}")
    print(f"disabled_mv = {1e3 * disabled:.1f}")
    print(f"power_mw = {1e3 * power:.3f}")
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {simulator.ru_utime + simulator.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, OSError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
