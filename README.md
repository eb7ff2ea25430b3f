# TX PLL for IHP SG13G2

An 8.000 GHz integer-N charge-pump LC PLL on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 °C), which clocks the half-rate 16 Gb/s transmitter of a network-switch SerDes lane. A 250 MHz reference is multiplied by 32. The oscillator is tuned coarsely by a 5-bit segmented switched-capacitor bank (three thermometer-coded MSBs of 4C and two binary LSBs of 2C and C) and finely by a segmented MOS varactor of sg13_lv_nmos with source and drain tied. The bank code is chosen by a binary band search that counts divided oscillator cycles, and the analog loop then locks.

```
 ref_in -> refbuf -+-> pfd --up/dn--> cpump --vctrl-- loop_filter
                   |    ^  wide            | park
                   |    |                  v
                   |    |   vco_core + cdac_bank + coil --8G--+-> div2_cml -> cml2cmos -> div16_tspc --+
                   |    |                                     |                                      |
                   |    +------------------- fb 250M ---------|--------------------------------------+
                   |                                          +-> outbuf -> transmitter clock        |
                   +-> div2_tspc -> clk_logic 125M                             div2_tspc <-----------+
                                                                                  cnt_clk 125M
 bias_cgm feeds cpump, vco_core, div2_cml and outbuf
```

Every analog block is a hand-written SPICE subcircuit in circuits/, on the kit's sg13_lv devices, rppd, rsil, rhigh and cap_cmim. circuits/txpll.spice joins them into the analog top. The coil is a pi model of Q 11 at 8 GHz in circuits/coil.lib. The loop model is Python in model/, and the benches are Python scripts in benches/ that write and run plain ngspice decks.

## Results

Each figure comes from the schematic with estimated wire loads, at the typical corner (tt, 1.2 V, 27 °C), unless the table says otherwise. No block is drawn yet, so no figure comes from an extracted layout.

| Quantity | Figure | Limit | Run |
|---|---|---|---|
| lowest oscillator frequency | 7.293 GHz | at most 7.80 GHz | vco bench, schematic |
| highest oscillator frequency | 8.901 GHz | at least 8.20 GHz | vco bench, schematic |
| least band overlap | 76.6% | at least 10% | vco bench, schematic |
| divider margin | 32.3% | at least 10% | vco bench, schematic |
| Kvco over the band nearest 8 GHz (band 15) | 287 MHz/V | 250 to 350 MHz/V | vco bench, schematic |
| closed-loop bandwidth, design values | 3.90 MHz | 3 to 5 MHz | model/loop.py with the design values, model |
| phase margin, design values | 60.6° | at least 55° | model/loop.py with the design values, model |
| phase error over the last 20 reference cycles | 28.3 ps | at most 100 ps | loop bench settling run, schematic with behavioural oscillator and dividers |
| cycles with a wrong count or correction | 0 of 10 | 0 | loop bench ten-cycle run, schematic |
| supply power in lock | 16.2 mW | at most 32 mW | loop bench ten-cycle run, schematic |
| shortest output pulse on enable or disable | 0.383 UI | at least 0.45 UI | outbuf bench, schematic (unmet) |

At the slow and fast corners the loop locks too (46.5 ps and 16.5 ps), and the figures of all three corners are in doc/datasheet.rst. The divider margin at the slow corner, the output pulse, the model's rows, the logic and the drawn bank are not done yet. signoff/pending lists each of them with its reason. Every bench figure here comes from one `signoff run signoff/txpll.toml` of this tree, and the bandwidth and phase margin from the model at the design values.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Every other verdict, and every figure that a bench prints along the way, is a design figure.

Two commands do all the set-up on a fresh machine, installing NumPy, SciPy, matplotlib and pytest into build/venv:

```
make loop     # the whole loop at the typical corner, its figures, and doc/plots/lock_transient.png
make test     # the unit tests, then signoff run signoff/txpll.toml, whole (what .ci/run calls)
```

`make vco`, `make pfdcp` and `make outbuf` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another), `make plots` redraws the tuning curves, and `make bringup` runs the behavioural bring-up loop.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, the analog top and the coil model |
| benches/ | bench scripts run by signoff, and the transmitter load |
| txpll/ | the measurements used by the benches |
| model/ | the phase-domain loop model |
| tests/ | unit tests of the measurements and the model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
