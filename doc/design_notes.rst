Design notes
============

Each note gives a failure met while designing a block, its cause and the fix. Figures are from the schematic at the typical corner unless a note says otherwise.

Loop bring-up
-------------

The loop values were fixed first on a behavioural loop (``make bringup``: a linear phase detector and pump and a linear oscillator around the loop filter of kit devices). It settles from a 300 ps step to 0.18 ps within 1 us and follows the model's step response within 2% of the step, the rest being the sampling delay that the linear pump leaves out. The blocks were then swapped for transistors in this order, with the loop kept locked after each swap:

1. loop_filter (rppd and cap_cmim) inside the behavioural loop.
2. pfd, cpump, bias_cgm and refbuf, with the oscillator and dividers as a phase integrator fitted to the vco bench at the corner. This is the settling run of the loop bench.
3. vco_core, cdac_bank, the coil, div2_cml, cml2cmos, div16_tspc, div2_tspc and outbuf, giving the whole transistor deck. It is run for ten reference cycles from lock after a phase step.

vco_core, cdac_bank and the coil
--------------------------------

- With small cross-coupled pairs the tail sat at 0.03 to 0.09 V, in triode. The pairs were widened until they run near weak inversion, which leaves the tail about 0.25 V.
- A long tail mirror (lengths of 1 um and 0.5 um, 125 times) settled its gate with a time constant of about 28 ns, so the tail current climbed 15% and the frequency drifted by tens of MHz. The mirror was made minimum length, 160 times.
- The minimum-length mirror's gate then took up the tail's swing through its drain-gate capacitance and settled in about 2 ns, so the tail current fell 7% and the frequency rose 6 MHz over the first 5 ns. It also carried its own flicker noise and bias_cgm's to the tail 160 times over. The mirror is now 4 um by 0.5 um, 125 times, with its gate fed through 10 kOhm of rppd and 4 pF of cap_cmim, and it settles within 1 ns of a tank start.
- An ``.ic`` kick around 0.6 V displaced every AC-coupled node of the varactor bias. The vco bench finds the tank's common mode from an operating point and kicks 50 mV either side of it.
- The rfmode=1 card puts 40 Ohm of gate contact resistance on each instance, so many-finger varactors had a Q of 2 to 7. Single-finger units of 2 um by 0.2 um, repeated with m, give 25 to 45.
- A first cut of three varactor segments peaked at 420 MHz/V in mid-range. The taps were spread evenly and the segment on vdd made the largest.
- Segments at 0.6, 0.8 and 1.0 of vdd still gave one peak of 372 MHz/V near 0.58 V, because the tank's swing spreads each segment over about 0.5 V. Taps at 0.75 and 0.9 of vdd with segments of 9, 6 and 13 units give 319 to 337 MHz/V at lock over the corners.
- An off bank cell held its plates at vdd, which put 1.58 V across the switch's thin oxide at typical. The off plates now sit at 0.8 vdd from a shared rhigh divider, and the largest oxide voltage is 1.39 V at fast for 2.7% more C_off.
- A 50 mV kick displaced the AC-coupled nodes (varactor gates, off plates, load inputs), which then relaxed over several ns. A 5 mV kick reaches full swing within 1 ns.
- With the loop filter on vctrl, the varactors' mean charge under full swing moves vctrl by 5 to 9 mV, which recovers only over microseconds. The vco bench takes the mean vctrl of each run rather than its setting.
- A 1.8 ns run left band 31 unsettled at slow, and at ss, -40 C and 1.14 V a 2.4 ns run was still moving by 15 MHz. Runs are 2.4 ns, and a run that has not settled gets one run of twice the length.
- Inverter and resistor parasitics kept the unit and double cells short of 1:2:4, so every fourth band step was up to 15% larger. The unit plate was enlarged by 5% and the double by 2%.
- Scaled plates still left each cell's ratio to its own parasitics. Every cell is now built from equal unit cells, four for each thermometer line, two for b1 and one for b0, which brings every step at 8 GHz to within 5% of the others on the schematic.
- With 4 um plates the largest step at 8 GHz was 52.8 MHz at slow on the schematic, where the capacitors are 10% larger. The plate was cut to 4 um by 3.45 um and the switch narrowed as below, which gave 48.1 MHz at slow on the extracted bank (vco bench, signoff sim at slow). Joining the switch's fingers in the reduced netlist, below, lowers the off capacitance and raises the step by about 2%, so the plate is now 4 um by 3.35 um.

cdac_bank layout
----------------

The figures in this section come from ``signoff run signoff/cdac_bank.toml`` and ``signoff sim signoff/txpll.toml vco`` on the extracted bank.

- The kit's rhigh PCell with several serial segments ignores its segment spacing and draws them as one merged body. Each bias resistor is three single-segment rhigh cells at a 0.86 um pitch, so that their implants abut, joined in Metal1.
- Single-via pads of 0.31 by 0.31 um broke the minimum-area rules of Metal2 to Metal5 (M2.d to M5.d). Pads above Metal1 are stretched along x to the minimum area.
- A Metal5 link from a resistor's outer end to its plate was drawn from the wrong end on the right side, which LVS found as an open, and then missed its pad after the plates moved (M5.b). It is now drawn from the pad to the plate on both sides at the pad's height.
- The first divider's hold capacitor came too close to the outn strip (MIM.e, TM1.b). The divider was redrawn in the two free slots of the middle column.
- With four columns, outp had one bus more than outn, and its wiring was 79 fF against 72 fF. Three columns with the middle one mirrored give 59.5 fF against 57.2 fF.
- With the 18 um switch the extracted bank's ratio was 2.08 to 2.27 against 3.06 to 3.41 on the schematic. The switch's interleaved Metal1 strips put 1.96 fF between the plates, and each plate carries about 1.5 fF to the substrate from its Metal5 and its wiring, so the off capacitance rose by half. The switch was cut to 8 um in four fingers, which gave 2.67 to 2.96 extracted with the 3.45 um plate and gives 2.62 to 2.91 with the 3.35 um plate, at an on-state Q of about 25 against 45.
- A narrower square plate broke TopMetal1's notch rule (TM1.b) where the bus strap meets the plate, so the plate keeps its 4 um width and is shortened instead.
- Magic's netlist of the bank made a band run about eight times slower than the schematic's, which took the vco bench to 12 CPU-minutes a corner even after the first reduction. Magic keeps each rhigh body as a floating net, each bias resistor as three devices and each switch finger as a device of its own. scripts/reduce_bank.py removes each floating net exactly, by putting its capacitors in series between each pair of its neighbours, joins each resistor's segments into one device, sharing the inner nets' capacitance between the ends, joins the fingers of each transistor into one device of as many fingers, and moves the capacitance between a tank net and a quiet port to ground. With the 3.45 um plate, band 0 at slow then ran in 6 s against 75 s with Magic's netlist and 5 s with the schematic, and 39 MHz (0.45%) above Magic's netlist, and within 0.2 MHz at band 31. Joining the resistor segments alone lowered band 0 by 27 MHz, because the kit's resistor model puts the capacitance of the whole body at the ends, now nearer the plate, and joining the fingers raised it by 66 MHz, because the model then treats the four fingers' junctions as one multi-finger device's.
