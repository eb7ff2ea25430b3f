# TX PLL for IHP SG13G2

An 8.000 GHz integer-N charge-pump LC PLL on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 °C), which clocks the half-rate 16 Gb/s transmitter of a network-switch SerDes lane. A 250 MHz reference is multiplied by 32. The oscillator is tuned coarsely by a 5-bit segmented switched-capacitor bank (three thermometer-coded MSBs of 4C and two binary LSBs of 2C and C) and finely by a segmented MOS varactor of sg13_lv_nmos with source and drain tied. After reset the control logic parks the control voltage, trims the pump current against a replica of the filter resistor, picks the bank code by a binary band search that counts divided oscillator cycles, and then closes the loop.

```
 ref_in -> refbuf -+-> pfd --up/dn--> cpump --vctrl-- loop_filter
                   |    ^  wide         |  park, trim, trim_high
                   |    |               v
                   |    |   vco_core + cdac_bank + coil --8G--+-> div2_cml -> cml2cmos -> div16_tspc --+
                   |    |                                     |                                      |
                   |    +------------------- fb 250M ---------|--------------------------------------+
                   |                                          +-> outbuf -> transmitter clock        |
                   +-> div2_tspc -> clk_logic 125M                             div2_tspc <-----------+
                          |                                                       cnt_clk 125M
                       txpll_ctrl: sequencer, trim and band search, lock and reference-loss detectors, registers
 bias_cgm feeds cpump, vco_core, div2_cml and outbuf
```

Every analog block is a hand-written SPICE subcircuit in circuits/ on the kit's sg13_lv devices, rppd, rsil, rhigh and cap_cmim, and circuits/txpll.spice joins them into the analog top. The bank is also drawn: layout/cdac_bank.py places the kit's parametric cells into 31 equal unit cells, and signoff/cdac_bank.toml signs the drawing off on its own. The coil is a pi model of Q 11 at 8 GHz in circuits/coil.lib. The control logic is synthesisable SystemVerilog in rtl/. The phase-domain loop model and the noise budget are Python in model/, and the benches in benches/ are Python scripts that fill in and run the plain ngspice decks beside them.

## Results

The figures below come from one `signoff run signoff/txpll.toml` in `.ci/run` on a clean clone of this tree, on 22 December 2026. The bank's ratio comes from its extracted layout in `signoff run signoff/cdac_bank.toml` of the same run. Every bench that runs the tank simulates the extracted bank, with the other blocks as schematics with estimated wire loads, and rows judged by the model use loop parameters that the same bench measured that way at the same corner. doc/datasheet.rst has every figure at each corner.

| Quantity | typ | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| lowest oscillator frequency (GHz) | 7.402 | 7.276 | 7.493 | at most 7.80 | vco bench, schematic, bank extracted |
| highest oscillator frequency (GHz) | 8.885 | 8.877 | 8.844 | at least 8.20 | vco bench, schematic, bank extracted |
| least band overlap (%) | 76.9 | 73.2 | 80.1 | at least 10 | vco bench, schematic, bank extracted |
| largest step between adjacent codes at 8 GHz (MHz) | 41.02 | 47.76 | 36.1 | at most 49 | vco bench, schematic, bank extracted |
| divider margin (%) | 13.8 | 13.6 | 14 | at least 10 | vco bench, schematic, bank extracted |
| bank capacitance ratio, every cell on over off | 2.775 | 2.909 | 2.62 | at least 2.5 | bank bench, extracted layout |
| reference spur (dBc) | -64.24 | -58.84 | -62.23 | at most -40 | pfdcp bench, schematic, bank extracted |
| static phase error (ps) | 12.36 | 14.05 | 13.34 | at most 100 | pfdcp bench, schematic, bank extracted |
| shortest output pulse on enable or disable (UI) | 0.4341 | 0.1013 | 0.4732 | at least 0.45 | outbuf bench, schematic, bank extracted |
| closed-loop bandwidth (MHz) | 3.896 | 3.974 | 3.714 | 3 to 5 | model bench, model |
| phase margin (deg) | 60.51 | 61.72 | 57.73 | at least 55 | model bench, model |
| integrated jitter, 10 kHz to 100 MHz (ps rms) | 0.1709 | 0.2069 | 0.1922 | at most 1.5 | model bench, estimate from simulated device noise |
| control-voltage headroom after search (V) | 0.2648 | 0.189 | 0.3013 | at least 0.10 | model bench, model |
| lock time from reset (us) | 17.94 | 17.93 | 17.97 | at most 20 | model bench, model |
| reference-loss flag (reference periods) | 8.22 | 8.21 | 8.17 | at most 16 | model bench, model |
| relock (us) | 0.684 | 0.692 | 0.684 | at most 4 | model bench, model |
| largest phase error after settling (ps) | 9.76 | 11.7 | 13.65 | at most 100 | loop bench, settling run, schematic (no tank) |
| faulty cycles of ten on transistors | 0 | 0 | 0 | 0 | loop bench, ten-cycle run, schematic, bank extracted |
| model against transistors, phase step (%) | 15.6 | 16.57 | 16.66 | at most 20 | loop bench, schematic with the bank extracted, and model |
| supply power in lock (mW) | 16.86 |  |  | at most 32 at typ | loop bench, ten-cycle run, schematic, bank extracted |
| logic bench failures | 0 |  |  | 0 | logic bench, Icarus |
| unknown outputs after reset | 0 |  |  | 0 | logic bench, Icarus |

Four rows are still open. The output buffer's shortest pulse on enable or disable misses 0.45 UI at the typical and slow corners, and logic_setup, logic_hold and logic_route wait for the logic's OpenROAD flow, which is not written yet. The fault planted in outbuf's synchroniser therefore cannot be caught yet either. signoff/pending lists them with every other open item and its reason: the crossings of process, supply and temperature, and the whole transistor loop for 1 us. `signoff run signoff/cdac_bank.toml` ends SIGNOFF PASS.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog, Magic and Netgen (which signoff runs for the bank's LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT` and Python 3. The bank's drawing script needs the klayout module, taken from the Python in `$PYTHON_EXE`; `.ci/run` installs it into build/venv where that Python lacks it. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Every other verdict, and every figure that a bench prints along the way, is a design figure.

Two commands do all the set-up on a fresh machine, installing NumPy, SciPy, matplotlib and pytest into build/venv:

```
make loop     # the loop bench at the typical corner, its figures and verdict, and doc/plots/lock_transient.png
make test     # the unit tests, then signoff run on every configuration in signoff/ (what .ci/run calls)
```

`make layout` draws the bank into build/gds, and `make extract` extracts it and reduces the netlist that the other benches simulate. `make model`, `make vco`, `make pfdcp`, `make outbuf` and `make logic` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another). `make model` also draws doc/plots/phase_noise.png, and `make plots` the tuning curves and the bank's layout. `make bringup` runs the behavioural bring-up loop. `scripts/datasheet_figures.py` writes doc/figures.rst from a run's spec folder.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, the analog top and the coil model |
| layout/ | the bank's drawing script |
| rtl/ | the control logic, one module a file, with its timing in txpll_pkg.sv |
| benches/ | bench scripts run by signoff, their ngspice decks, the logic bench and the transmitter load |
| txpll/ | the measurements used by the benches |
| model/ | the phase-domain loop model, the calibration and lock model, the noise budget and the tank model |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| scripts/ | plots, the datasheet's figure tables and the reduction of the bank's extracted netlist |
| doc/ | datasheet, design review, design notes and plots |
