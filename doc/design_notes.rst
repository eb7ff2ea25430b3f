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
- The vco bench ran its tank without the 10 fF a side of wiring that the analog top puts on it, so the bench's lock sat one band above the top's at every corner, and with the wiring the lock codes at typ, slow and fast moved from 17, 15 and 18 to 16, 14 and 17. The wiring is now one subcircuit, tank_wire, instanced by the top and by every bench that runs the tank.
- The Kvco sweep first paired its runs by their measured vctrl and stopped at slow, because each run's vctrl sits 4 to 7 mV above its setting while the grid's last pair at 1.14 V puts two settings 10 mV apart. Runs are paired by their settings, and the slope and its midpoint use the measured vctrl.
- The sweep shows one hump for each band, peaking near 0.61 V at slow and typ and 0.71 V at fast and falling to about 240 MHz/V at the top of the range at every corner, and to 160 to 200 MHz/V at the bottom at typ and fast. A top varactor segment would therefore leave the bottom of the range, so the loop gain is centred on the spread over the lock voltages instead (pfd and cpump).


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
- With 4 um by 3.35 um plates the largest step at the slow, cold crossing was 50.2 MHz against 49 MHz. The plate is 3.25 um long, which gave 47.8 MHz there. A 3.20 um plate took the bank's ratio at slow_fast_passives to 2.487, because the ratio less one goes as the plate over the fixed switch and wiring capacitance of about 10.5 fF a side, and 3.25 um gives 2.509. A narrower switch would have lifted the ratio, but it raises the top band and the divider margin at slow is only 10.2% (bands 6 and 7 of the divider bench's tank at 9.713 and 9.655 GHz fail and pass).
- Magic's netlist of the bank made a band run about eight times slower than the schematic's, which took the vco bench to 12 CPU-minutes a corner even after the first reduction. Magic keeps each rhigh body as a floating net, each bias resistor as three devices and each switch finger as a device of its own. scripts/reduce_bank.py removes each floating net exactly, by putting its capacitors in series between each pair of its neighbours, joins each resistor's segments into one device, sharing the inner nets' capacitance between the ends, joins the fingers of each transistor into one device of as many fingers, and moves the capacitance between a tank net and a quiet port to ground. With the 3.45 um plate, band 0 at slow then ran in 6 s against 75 s with Magic's netlist and 5 s with the schematic, and 39 MHz (0.45%) above Magic's netlist, and within 0.2 MHz at band 31. Joining the resistor segments alone lowered band 0 by 27 MHz, because the kit's resistor model puts the capacitance of the whole body at the ends, now nearer the plate, and joining the fingers raised it by 66 MHz, because the model then treats the four fingers' junctions as one multi-finger device's.

Dividers
--------

- A tail source under a clock common mode of 0.6 V left div2_cml no headroom and its latches stuck. The clock is AC-coupled, and the clock devices are the tail sources, replica-biased.
- A perfectly symmetric div2_cml stays at its metastable point in a noiseless run. 1 fF more wire on outn than on outp breaks the tie.
- A 3 um latch pair on about 500 Ohm had a loop gain below one and did not hold. The pair is 8 um on about 850 Ohm.
- cml2cmos missed edges at 4 GHz because its self-biased inverters had a gain near one there and a cross-coupled pair added hysteresis. A resistor-tail preamplifier, 100 fF coupling capacitors and two inverters replace them.
- A duty-cycle feedback through rhigh from the output to the input made a relaxation oscillator at the slow corner and was dropped.
- Floating TSPC nodes forced source stepping in the operating point, about 6 s a run. The divider decks set ``.option rshunt=1e10``.
- At the slow corner cml2cmos swung only 0.1 to 0.9 V at 4.5 GHz and the first TSPC stage failed near a 9 GHz input. Driven by the tank, the first-cut chain did not divide at all at the top of the control range at slow.
- Self-biased CMOS inverters have a gain near one at 5 GHz at the slow corner. The converter's gain now comes from a pair with a current-mirror load, whose output swings about 0.6 V into an AC-coupled inverter and an 8/16 um driver.
- A cross-coupled inverter pair in the converter latched and stopped the clock, and two extra inverters let the duty cycle drift.
- Stage 1 of div16_tspc stopped short of the rail within a 5 GHz half period at slow, and the buffer after it gave stage 2 ragged edges. With the converter's 45 ps edges, stage 1 failed at 5.0 GHz at slow even from a full-swing clock, and with 25 ps edges it worked to 5.5 GHz. Its clocked devices and the q1 pull-down are now about twice the other stages', and its buffer is doubled.
- With a converter output reaching only about 0.95 V, q1 rose late and stayed high for about 150 ps of its 400 ps period, so stage 2 miscounted. The converter now has two AC-coupled self-biased inverters, each holding its own trip point, and a 12/24 um driver, and its output runs from 0.02 to 1.16 V at a 9.98 GHz input at slow. The chain then divides to 9.98 GHz at slow, against 8.81, 9.13 and 9.19 GHz for the three converters tried before.
- A wider converter pair loaded div2_cml, which swings only about 0.25 V a side at 10 GHz at slow, enough to make it miscount. The pair stays 8 um, and its rppd tail is 1.5 um wide so that it gets enough current at slow.
- The converter's self-bias settles with a time constant of about 2 ns at slow, so a divider check started before 5 ns miscounted the first fb period.
- A second operating point with ``.ic`` failed to converge and then hung in the transient's operating point on one divider variant. The tank benches start the tank with a 100 ps pulse on a small kit nmos switch on one tank node instead, with an idle twin on the other.
- The plan's divider tank of 0.83 of the inductance runs only 1.098 times higher, under the 10% margin that is to be shown. The bench's coil is 0.78 of the inductance at the same Q, 1.135 times higher at typical.

pfd and cpump
-------------

- The reset loop took 290 to 380 ps at first, because a fan-out-of-4 delay is about 66 ps here. The reset is driven straight from the flip-flop outputs through one NOR, and the series reset pmos and the delay stages were dropped.
- The TSPC output node is dynamic and floats while its clock stands still, so a PFD input that stopped gave false resets at the fast corner. Weak keepers from the first output inverter hold it, so a flip-flop with a stopped clock also keeps its state through a reference loss.
- The first window detector, an RC integrator of the up-dn difference against an inverter threshold, set only between 400 and 550 ps at slow and gave runts near its threshold. It was replaced by a sampling detector on each output's exclusive pulse.
- rppd into cap_cmim moved the window's RC by 21% either way, because both parts follow the same passive corner. A pmos gate held in inversion is the capacitor, and a Schmitt trigger whose threshold is a steady fraction of the supply squares the ramp.
- A ramp driven from the pulse level turned around when the pulse ended near the window, which gave partial clocks and runt sets over about 50 ps at slow. An arm latch now makes every ramp complete, and the sampling latch has feedback.
- With the pump connected, dnb lags dn by about 150 ps at slow, so an exclusive pulse made from up and dnb was ended by the PFD's reset, which brought the reset width back into the window. The exclusive pulses are made from up and dn through local inverters.
- A sampling latch that was too slow at slow still read high for a pulse that had ended up to 80 ps before its clock. The latch is wider and samples a separate, lightly loaded copy of the pulse.
- The nmos pump source moved 12 to 35% over the control range, from strong drain-induced barrier lowering at lengths of 3 um and less. A cascode and a cascoded reference diode bring it to about 2%.
- Wide single-finger devices gave wrong currents in this card, so every device keeps its finger width at 8 um or less.
- When one pump source was held on for many cycles, the dummy node ran to a rail because the replica amplifier could absorb only 20 to 40 uA. A class-AB replica amplifier with a floating source between its output gates now sinks and sources the whole Icp, and the dummy node stays within 26 mV of vctrl. The pump currents are measured by DC runs.
- The class-AB amplifier first had 4 to 5 mV of offset, because the sink under its floating source sat at 0.43 V of drain against 0.17 V on the reference. A cascode on that sink removes it.
- With aligned inputs the up switch's gate was low for 24 ps against the down switch's 97 ps. Once park gating moved into a NOR ahead of the drivers, the up switch still turned on about 70 ps after the down switch, because the NOR's 4 um series pmos pulled the driver input up slowly. With 8 um pmos and 2 um nmos in the NOR the four switch-gate edges are 46 to 51 ps, and aligned inputs give -0.4 fC a cycle.
- The pump did not start when the bias was enabled after the supply, because vcn and vbp each need the other to conduct. An nmos follower from ibias to vcn starts them and is off in operation.
- Switching the Icp x R comparison's cascode gate onto vcn shared 0.7 pF with the cascode bias line, so the replica took over 100 ns to recover at slow and the first comparison read high. The comparison's copy is switched above its resistors instead.
- The first park sizing gave +7.7 mV at 42 C and 0.745 mV/K. After bias_cgm took rppd into its resistor the slope fell about 4%, and the park resistors were scaled up 3%.
- The comparison's threshold is a fraction of vdd, so at 1.14 V the trim search aims Icp x R about 5% low and picks one code lower at slow.
- A reset delay of 0.6 to 1.5 ns alone left the charge per unit phase error at 1.07 to 1.09 times Icp at typ. The reset NOR's series pmos put db lower in the stack, so when ub fell at nearly the same time db's edge slowed, dn came out up to 9 ps late within 100 ps of zero, and the widths moved by up to 1.14 times the error. The reset gate now reads buffered copies of ub and db through a NAND, and the widths move by 0.99 to 1.00 times the error. The delay is three inverters, the first two loaded by nmos gates so that it follows the pump's speed over the corners.
- The pump still gave 2 to 4% more than Icp, because while one source ran alone near lock the other, steered into the 1 pF dummy capacitor, moved that node, and the charge moved when it steered back depended on it. The dummy capacitor is now 4 pF.
- The longer reset moved the wide flag's window up by 40 to 60 ps, because with the short reset the lagging pulse was about 125 ps long and its exclusive pulse ended about 30 ps later than behind a full pulse. The window resistors were cut from 15.2 um to 13.4 um.
- With the reset delay both sources run for 540 to 1080 ps a cycle at lock, against about 150 ps before, so the static phase error rose from about 14 ps to 35 to 49 ps and the spur from -59 to -64 dBc to -48 to -53 dBc, and the pump's share of the jitter rose from 0.16 to 0.40 ps at typ.
- With the charge per unit phase error at Icp, the bandwidth over the corners, splits and drift cases ran from 2.9 to 4.3 MHz, low in the 3 to 5 MHz window, with its lowest case at slow, split a, on a band the search can leave at 0.73 V where Kvco is 262 MHz/V. The pump's sources now carry 57 base fingers against the comparison copy's 25, which lifts the trimmed Icp about 10% and puts those cases at 3.3 to 4.8 MHz.
- outbuf's retiming loads the tank through four 150 fF couplings, which moved the band at 8 GHz down about one code. With 57 base fingers bandwidth_drift_cold_hot at slow then read 5.068 MHz against its 5 MHz limit in a clean-clone CI run (commit c692397). The sources now carry 53 base fingers, which takes Icp at trim code 4 down 5.5%. The model bench at typ, slow and fast then gave 3.29 to 4.77 MHz over the corners, splits and drift cases, with the least phase margin 56.8 degrees at fast in the hot-to-cold drift case.
- The pump gave 0.40, 0.56 and 0.27 ps of the 0.42, 0.58 and 0.32 ps of jitter at typ, slow and fast with the reset delay's 4 by 1 um gate loads. At 0.15 by 0.13 um the pulses at fast were 204 to 234 ps and ended while the pump was still turning on, and pd_gain read 1.047 to 1.052. Loads of 2, 1 and 0.5 by 1 um gave 1.026, 1.033 and 1.034 at fast. The loads are now 0.3 by 1 um: the pulses at lock last 323 to 358 ps at typ, 456 to 501 ps at slow and 231 to 262 ps at fast, pd_gain reads 1.021, 1.002 and 1.028, the gain over -350 to +350 ps 1.005, 1.002 and 1.008, the spur -56.5, -53.8 and -58.4 dBc, and the jitter at slow 0.315 ps, of which the pump gives 0.286 ps (pfdcp and model benches outside CI, schematic with the bank extracted).
- The detector sweeps began two cycles after the pfd was enabled, and the replica amplifier on the pump's dummy node was still ringing, which read pd_gain 0.005 to 0.009 high and the local slopes over +-350 ps at 0.90 to 1.21 at typ. The sweeps now warm for ten cycles. At slow, with fb leading by 350 to 400 ps, the dummy node still swings by about 10 mV with a period of about 26 ns, which moves the charge a cycle by about 2.5 fC, and the local slopes stay within 0.93 to 1.09.
- The static phase error rose from 8 to 35 ps to 47 to 51 ps when the dummy switches grew to the output switches' size. The half-size dummies held each source's node a switch drop further out while it was steered to the dummy (the up source at 0.761 V against 0.748 V, the down cascode at 0.374 V against 0.393 V at typ), and that charge went onto vctrl as the main switch turned on, 16 fC a cycle for the down source and 11 fC for the up source. Their net 5 fC of extra down charge, about 20 ps at Icp, hid a fixed asymmetry that full-size dummies leave showing. dn follows fb 15.5 ps later than up follows ref, 14 ps of it at the flip-flop input, where the bench's fb edge takes 60 ps from 20 to 80% against refbuf's 21 ps. The down switch's current also lasts 26 ps less than dn's pulse, since the nmos switch reaches half its current only with its gate at 1.16 V in the slow top of its driver's rise, while the up switch's lasts 4 ps more. The DC up and down currents at lock agree within 0.01 uA. With the new delay the half-size dummies read 30.1, 45.2 and 25.1 ps against 48.7, 52.9 and 47.3 ps. Drivers of 5 um for the down switch cut the error to 37.8 to 40.1 ps but undo the equal switch slews, and were not kept; the error is within its 100 ps row.


bias_cgm
--------

- A weak-inversion nmos core had a diode gate-source voltage of 0.09 V at ff and 125 C, below 4kT/q, so the current rose 17% hot. The core is now pmos, where the diode sits near 0.3 V.
- The gate filter of 100 kOhm and 2.4 pF gave 175 kHz and 3.5 us of settling, and 50 kOhm with 0.6 pF gave 586 kHz. 100 kOhm with 0.6 pF was meant to give 303 kHz, but the filter also sees about 14 pF of output gates, so the bias settled in about 3 us. The filter resistor is now 33 kOhm, and the outputs settle within 1% in 1.5 us at slow, inside the sequencer's 448-cycle wait.
- With an all-rsil resistor Icp x R_filter rose 11.5% at fast, because the slope factor rises about 5% when cold and the nmos mirror ratio about 4% from unequal drain voltages. The resistor is now about four fifths rsil and one fifth rppd, and the mirror 8 um long, which gives +2.4% at slow and +4.0% at fast.
- ``.option temp`` in a deck does not override the header's ``.temp``. Temperature sweeps use ``option temp=`` inside ``.control``.

Loop bench
----------

- With trap at 80 ps and the default trtol, the settling run's phase error carried up to 26 ps of numerical noise and the lock error read 40 ps. ``trtol=1`` removes it at about twice the CPU time.
- At slow an edge made by the reference's own phase move was taken as the first checked edge. Only reference edges after the first checked fb edge less half a period are taken.
- The fb period taken from the first edges, while the tank's swing was still growing, read 4.056 ns and placed only 203 ps of lag. The last fb interval is measured instead, in a window set from the last edge.
- Near lock the PFD and pump deliver more charge than Icp times the phase error, because the up and dn widths move by 1.3 to 1.7 times the phase error and the pump answers dn about 100 ps and up about 200 ps after the PFD. The transistor loop therefore settles a little faster than the model, which uses the DC pump current, and the agreement is 13 to 17% against 20%.
- At the lock voltage from the oscillator bench the whole transistor deck runs 0.3% below 8 GHz, because its loading differs from the bench's, so the ten-cycle run starts in phase but drifts about 10 ps a cycle.
- With the reset delay the ten-cycle run at typ failed one cycle: fb lagged 244 ps and vctrl fell 0.5 mV across it. After four cycles of large lag C2 had charged well above C1, and its discharge into C1 through the filter resistor outweighed the cycle's own charge on vctrl. Each cycle is now judged by the charge on both filter capacitors, C2 at vctrl and C1 behind the resistor.
- The first loop bench run after the detector work read a fitted gain of 0.448, because the detector bench's DC run of that moment read 0.07 uA with the up switch held on and so doubled the measured gain. ngspice keeps a ``let`` vector in its own analysis plot, so after the next ``op`` the name read the pfd node up. Each current is now echoed right after its operating point, and a held pair further apart than 20% fails the run.
- The gain fit first stepped downhill from the measured gain, but a loop far off in gain rings, so the misfit need not fall steadily towards the best gain. A grid from 1/8 to 8 finds the region first, and a best gain at the grid's edge is a failure.
- The transistor loop's fitted gain is 0.85 to 0.92 of the gain that the detector bench measures with vctrl held. In one run outside the benches at typ, with fb leading by 300 ps for 20 cycles, the pump delivered 63 fC a cycle into the loop filter against 70 fC into a held vctrl. The likely cause is charge sharing: when the second source steers from the dummy onto vctrl, its source node, held at the dummy's level, meets a vctrl that the exclusive pulse has moved.
- The cause was the half-size dummy switches. Each source's node sat a switch drop higher while steered into the dummy than while steered onto vctrl, and across a pulse it also followed a vctrl moved by tens of millivolts on the 1.6 pF C2, so part of each pulse's charge went into the node and back out into the dummy. In runs outside the benches at fast, with vctrl on the loop filter instead of a held source, the detector slope over -300 to +300 ps was 0.84 of the held slope. 200 fF more on either source node took a further 0.03 to 0.04 off, an ideal follower in place of the replica amplifier took 0.03 off, and halving all four switches gave back 0.03 but cost the down source 2.6 points of match at 0.25 V at slow. Dummy switches as large as the output switches, with drivers to match, gave 0.90 to 0.91 of the held slope at the three corners with the held slope and the DC currents unchanged, and the loop bench then read loop_gain_fit 0.90 to 0.97 (loop bench at the three corners on commit 675ba8f). In the CI run of 2788949 the same change had moved the static phase error from 8 to 35 ps to 47 to 51 ps at the three corners, against 100 ps; the cause of that shift was not measured.


Model bench and noise
---------------------

- The resistor splits also move the oscillator, because rsil sets its tail current: at typical the split moved Kvco to 327 and 351 MHz/V against 339 and the frequency by -17 and +15 MHz. The bench measures the slope at each split at the corner's lock voltage.
- The PFD holds dn while the reference is missing, so fb slows before the loss flag rises. The flag time is taken as a bound with vctrl at 0 V.
- A first pump fault that halved the up reference diode also moved the park voltage, which mirrors the same bias, so the bandwidth fell instead of rising. The fault doubles the base fingers of both sources instead.
- One noise deck for all stage copies took over 10 CPU-minutes, because the DC sweeps re-converged the dynamic TSPC nodes and the bias cell at every point. One small deck a stage with ``.option rshunt=1e9`` takes 12 to 25 s.
- Holding only a block's input at its trip point left later stages at the rails. Each stage's own input is held, and a stage whose output is not within 50 mV of mid-supply fails the run.
- Output noise over output slew at a static trip point counted flicker noise with the stage's whole DC gain, which gave 1.17 ps a feedback edge. The smaller of the output-referred and input-referred estimates is taken, which gives 0.29 ps.
- Kicks of one sign stepped through the period in order made a mean sensitivity look like frequency drift. The kicks alternate in sign, are taken out of order and are fitted together under a polynomial drift.
- ``.noise`` needs ``ac`` on its input source, and after a DC sweep the noise plot is reached with ``setplot previous``.
- The splits were first taken on the corner's band at their own lock voltage. At fast, split b then locked at 0.447 V with Kvco at 216 MHz/V and 2.74 MHz, a band step from the park voltage, where the search at the split would pick the neighbour. The bench now runs the counted search on the split's bands, each moved by the offset measured on the corner's band at the park voltage, and measures Kvco at the lock voltage of each code that it can leave.
- The drift cases first used the corner's trim. The sequencer trims at the temperature where it calibrates, and at slow the cold end trims to code 6 against code 3 hot, which moves the bandwidth at the other end by about 15%. Each drift case now takes the trim of its calibrating end and the pump current and filter of the end where it runs.
- The missing bands that the counted search can read each started an ngspice process of their own, four of them at typ. They now share one.


Control logic
-------------

- rstb that starts low at time 0 gives Icarus no falling edge, so the asynchronous resets never ran. The benches start rstb high and drive it low.
- A 3 us reference loss left the rising-edge counter at 511 with or without saturation. The loss in that case is 5 us, where a wrapping counter reads 254.
- A falling-edge counter sharing the rising-edge counter's synchroniser made every count even, which halves the resolution. Each edge's counter has its own two-flop synchroniser.
- Register writes in the first two clk_logic cycles after reset are lost to the reset synchroniser, so the bench waits four cycles.

refbuf
------

- A self-bias of 200 kOhm and 2.4 pF (480 ns) let a square input settle the input at the inverter's trip point, which gave a 35% duty cycle. The self-bias is 10 kOhm with 0.6 pF.
- The gap flag's timer compares a ramp of five capacitor units against the held end of a ramp of four that runs over each reference period, both through equal rppd resistors, so the threshold is set by their ratio rather than by the resistor, the capacitor or the supply. The refbuf bench found it at 1.501, 1.553 and 1.444 reference periods at typ, slow and fast, in runs outside CI, and refbuf takes 0.18 mW at typ.
- The held node and the comparator's mirror have no DC path while the reference stands still, so the operating point depended on the solver's path. In the CI run of 787d2ab the pfdcp bench's locked deck found no operating point at typ in mismatch sample 8 (gmin and source stepping failed at ref_in), with outbuf's old netlist too. Bleeds of a few nA from a long, narrow copy of the comparator's bias now pull held and the mirror to ground, so the operating point starts with held below the timer and the flag set, and held droops by well under a millivolt a period. The same deck then converges, and the gap threshold at typ reads 1.496 periods (refbuf bench, outside CI).
- At sf, 1.26 V and -40 C the pfdcp bench's locked deck and the loop bench's settling deck still found no operating point with the bleeds alone in 8 of 21 initial conditions of the control voltage (6 of 21 at ss and -40 C), while the same deck without refbuf found one in all 21. div2_tspc's q, which ref drives, floats while the clock is low, and at DC ref is low. A keeper of two 0.15 by 1 um devices from ob back to q fixes it, and the keeper alone with the old refbuf still failed 17 of 21. A shunt on held alone did not help, because the comparator's mirror diode is off at DC too while the timer sits at vdd. The kit's PSP model has no voltage limiting and only 1e-15 S of gmin, so nodes set by leakage alone are nearly singular at -40 C and the first Newton step throws the ramps to about 1e10 V before gmin stepping recovers them. With both changes every deck that carries refbuf converges at typ, slow, fast, the four crossings and the four skews, and the detector decks run without shunts. The gap threshold moved by 0.005 periods or less at typ and the skews.

Control logic, repeated window
------------------------------

- Window and request cross into cnt_clk through separate synchronisers, which can resolve one edge apart, so the counter could clear its count before acknowledging it. It now clears, and arms its report that it saw the window closed, only after two idle edges in a row.
- A count of 0 in the fifth or sixth window does not always fail the search: the other code is kept if its count lies within 3 of 512, so the case with a gap twice in one window uses the second window.
- In the clean-clone CI run of 7595a91, with the gap timer in refbuf and the 3.25 um bank plate, loop_gain_fit at fast read 0.8474 against its row's 0.85 (0.8633 before), with the lock at band 16 and Kvco 308.8 MHz/V against band 15 and 292.1 MHz/V in the run of 9796392. The transistor loop's charge shortfall against the detector bench was the cause, and dummy switches as large as the output switches cure it (Loop bench).
- A gap of 4 edges stalls the loss detector's toggle for 24 ns against its 6 fb cycles of 21.6 to 24 ns, so in bands above about 8.0 GHz it can take the loss path, which measures the window again without using up the repeat.

outbuf
------

- At a tank common mode of 0.6 V the input pair's tail was left with 15 mV. The input is AC-coupled and self-biased.
- An lv nmos of 0.13 um carries only about 40 uA/um at 0.7 V of gate drive, and the first sizing left the tails in triode. The stages were resized.
- CML stages with 0.3 V of swing have less than unit gain at 8 GHz, which gave 32/68 pulses at the output. Swings of 0.48 V give 49/51.
- The latch clock is only about 0.25 V differential and nearly sinusoidal, so the clock pairs never fully steer. A separately delayed gate clock, a faster last latch and a stronger clock buffer did not fix it in the first cut.
- With the real tank driving the bench, the first cut gives 0.427 UI at typical and 0.135 UI at slow. Four limiting clocks for the last latch and the gate (from the shared clock, from the coupled tank, a second stage for the gate, a faster last latch) gave at best 0.379 at typical and 0.123 at slow, and the first cut's latch was kept.
- Probes at slow show that none of the four latches steers fully. The clock swings 0.25 V a side against clock pairs at about 50 uA/um, so the synchroniser behaves as a delay line and the gate crosses at whatever clock phase the enable arrives in. Every tail under a stacked pair has only 0.11 to 0.16 V across it at slow.
- Clocking the latches from the tank through 150 fF fixes the phase at which they change, and wider hold pairs make them regenerate. The best such variant gave 0.430 at typical, 0.166 at slow and 0.464 at fast, still short of 0.45 at slow. Its latch clock leads the gate's clock by about a quarter period, so the gate starts to fall during the gate's high half, and delaying either clock made slow or fast worse. It also loads the tank enough to move the band at 8 GHz, so it was not adopted. A gated tail switched by a latch whose input settles half a period before it opens is the next structure to try.
- With the extracted bank in the tank the first cut gives 0.434 UI at typical, 0.101 at slow and 0.473 at fast (clean-clone CI run), so the shortest pulse follows small changes of the tank's swing and frequency.
- Six further variants were run with the extracted bank: a rail-to-rail clock from the tank through inverter chains, a pre-amplifier and clock buffer at twice the current, the gate pair beside the clock pair rather than under it, a last latch at lower current density with a 0.6 V gate swing and wider gate pairs, the same with a degenerated output driver, and that driver with the gate pairs back at 12 um. The best at slow gave 0.359 UI at typical, 0.152 at slow and 0.483 at fast, worse than the first cut at typical, and the inverter chains lost their swing stage by stage at slow. At slow a 1 um lv nmos of 0.13 um carries only 66 uA at 0.8 V of gate drive, so a stack of tail, clock pair and data pair does not fit in 1.14 V and the tails sit at 0.13 to 0.16 V. Driven by an ideal square clock of 0.2 V a side, used only as a diagnostic on a copy, the first cut still gave 0.097 UI at slow, so the clock's shape is not the whole cause. The last latch moves the gate only halfway in a half period, and the output stage starts its first pulse from its full DC low. The first cut was kept.

The retiming below resolves the enable at 4 GHz first and keeps one latch at 8 GHz. These runs were made on a development deck with the tank, the extracted bank, div2_cml, div2_buffer, cml2cmos, outbuf and the transmitter load, with six enable and six disable phases a run, at a fixed band; the figures are from the schematic.

- The 4 GHz latches were first built as div2_cml's, their tails AC-coupled to a resistor-loaded CML buffer of about 1 mA. Its outputs swing only 0.25 to 0.3 V a side, and at a replica bias of 0.76 V the clock devices never turn off, so both halves of each latch conduct at once and the enable's edge moved with its arrival, as through a delay line. A class-AB bias (a wider replica) and 150 fF couplings fixed the typical corner, but at slow the latches gave 25 to 30 mV of output and never enabled. A resistor-tailed pair at 1.14 V reaches triode before it swings wider.
- An inverter chain behind one self-biased stage gave a rail-to-rail 4 GHz clock at typical, but at slow its DC drifted stage by stage and its output wandered between 0.2 and 0.9 V. Two self-biased stages behind a resistor-loaded pair gave only 0.28 V at slow. div2_buffer is now a pair with a current-mirror load, one inverter behind its own capacitor and a driver, one chain an output, so div2_cml sees equal loads.
- Static transmission-gate flops on that clock were too slow at slow: the clock reaches only 0.16 and 1.03 V there, the keeper fought the data and the second flop never switched. The flops are div2_cml's latches again, clocked through 150 fF from the rail-to-rail clock at a replica bias of 80 uA a device, and they resolve at every corner.
- The 8 GHz latch and the gate are clocked by the tank through 150 fF, as div2_cml is. With 850 Ohm loads and 16 um of gate pairs on each output the latch took about 38 ps, so a data edge 36 ps before the closing edge still moved the gate inside its high half and gave a 0.05 UI runt at typical. Loads of 550 Ohm, 6 um clock devices and 6 um gate pairs settle it inside the half period.
- A gate whose second branch is steered by the latch too, rather than a dummy held on, cut the duty-cycle error from 0.483 to 0.498 at typical, but doubled the latch's load and gave 0.20 UI on disable at slow. The dummy is kept.
- With the gate's clock devices biased like the latch's (0.8 mA each at rest), the disabled gate rests at its whole current while at 8 GHz only the difference of the two halves' currents swings it: 0.64 of its DC swing at slow, and the output 0.60. Near threshold (a 3 um replica at 40 uA, 12 um devices) each half conducts only while its clock is high, so the gate's swing at 8 GHz is 0.92 of its DC level at slow and 1.0 at typical, and the output's 0.77 at slow. The first pulse after enable at slow rose from 0.42 to 0.47 UI. The same bias on the latch's clock devices gave 0.47/0.53 pulses at typical and was not kept.
- A limiting pre-driver between gate and driver (1 mA, 16 um pair) reached only 0.60 of its DC swing at slow and took the fast corner to 12.6 mW, over the 12 mW budget, and it was left out. A driver at 1.5 mA into 200 Ohm, or with a 24 um pair, did worse at slow.
- The tank's load grew by the two pairs of 150 fF couplings, and the band at 8 GHz moved down by about one code.
- Over the corners the 4 GHz path (div2_cml, div2_buffer and one latch) takes 107 to 158 ps from the tank's edge while the 8 GHz clock follows the tank, so the data edge at the 8 GHz latch moves by about 78 ps against the 125 ps period. With clock8_p on tankn the edge lands 73 ps before the latch closes at fast, 36 ps at typical and 3 ps after it at slow; with clock8_p on tankp, 10 ps before at fast, where the latch cannot settle. A buffer at twice the current moved typical by 17 ps and slow by 7 ps. A resistor-loaded CML buffer moves only 5 ps over the corners, but its 0.18 V a side leaves the 4 GHz latches too little output, and the first pulse fell to 0.22 UI at typical.
- div2_buffer's first cut had 4 um pairs on div2_cml's outputs, which cut the divider margin at slow from 14.0% to 4.8%: div2_cml's outputs swung only 0.16 V a side at 9.3 GHz and the converter stopped. With 2 um pairs at 0.2 mA the chain divides to 9.69 GHz at slow, 10.7% over the tank's top, and the buffer is about 20 ps slower.
- At slow a data edge 4 ps after the closing edge still leaks through the latch, whose track device conducts for some 10 ps after the clock crossing, and the last pulse before disable is cut to 0.33 UI; 8.5 ps after it gives 0.40 UI. Typical needs the edge at least about 30 ps before the closing edge for 0.46 UI, and the two needs are some 15 ps further apart than the corners' spread allows, so no placement of the edge serves both. The last latch of the synchroniser sets the placement: with the lighter buffer, 0.9 kOhm loads give 0.472 UI at typical, 0.301 at slow and 0.494 at fast, 1.2 kOhm 0.467, 0.229 and 0.492, 1.6 kOhm 0.453, 0.109 and 0.491, and 2 kOhm 0.420 at typical. Lower replica currents on the latch's clock devices made typical and slow worse.
- A master latch at 8 GHz before the one latch, which turns the hand-off into a flop's, gave 0.481 UI at typical, 0.430 at slow and 0.484 at fast, but it is a second latch at 8 GHz and takes the fast corner to 12.5 mW, over the budget, so it was not kept. The row stands open.

The enable gate was then rebuilt for the enabled output's duty cycle, which the rows outbuf_duty_short and outbuf_duty_long hold to 0.48 to 0.52 UI. These runs used a steady enabled run of the outbuf bench's deck, with the median high pulse in periods; the gate kept was then run in the outbuf bench.

- At slow the 8 GHz latch swings only 0.3 V (gate_p 0.90 to 1.09 V, gate_n 0.64 to 0.72 V), 0.22 V at ss, 125 °C and bcs passives and 0.62 V at typical, since its track pair sees only the synchroniser's 0.13 V. The old gate's 6 um enable pair, under a clock tail that conducts in pulses, does not steer on that swing. Its disabled side leaked into drive_p, and the dummy, gated at vdd, pulled harder than the enable pair at 0.98 V, so the high pulses were 0.424 UI at slow.
- A replica of the 8 GHz latch, clocked in antiphase and held in one state by a track pair of 6 and 3 um on vdd, gated the dummy half, its high output into drive_p and its low output into drive_n. It gave 0.490 UI at slow but 0.532 at typical and 0.468 at ss, 125 °C and bcs passives, and with a 4.5 um track device 0.584 at slow. The latch's levels follow the synchroniser at its input, which a held replica does not see, and with pairs that do not steer, 80 mV on the dummy's gate moved the pulses by 0.09 UI. At full size it also took about 1.2 mW at slow. It was not kept.
- Enable and dummy pairs of 12 um in the old gate gave 0.438 UI at slow.
- A CML multiplexer, a select pair on gate_p and gate_n under a clock pair and a constant pair on a DC tail of 0.8 mA, gave 0.437 to 0.462 UI at slow with select pairs of 6 and 12 um. At slow a 12 um device carries 0.8 mA only at 0.78 V of gate drive, so the select's source sits near 0.2 V, and its disabled side, at 0.68 V, leaks through the constant pair into drive_p. With the select's gates on vdd and ground the same run gave 0.500 UI, so the clock pair itself splits the halves evenly. A limiting buffer between the latch and the select (0.4 mA, 12 um, 1 kOhm) took the swing to 0.41 V but still left the select in triode, and gave 0.477 UI.
- The gate kept is that multiplexer with its constant pair steered by the latch. Two devices on gate_p take the select's leak into drive_p and drive_n alike while enabled, and one on gate_n holds drive_p low while disabled. With the select's gates on fixed levels at the latch's means it gave 0.501 UI at slow, and with the latch's own ripple 0.485. The latch's common mode rises in the clock's high half, and the device on drive_n is 1 um wider than its twin on drive_p, which brings slow and ss, 125 °C and bcs passives to 0.493 and 0.500 UI in the outbuf bench.
- The gate's clock pair stands on the select pair, so its clock sits near 1 V. A 12 um clock pair pulled the gate's clock off its centre and gave 0.496 UI at fast, and 8 um gives 0.498. Biased from a divider at 0.79 of vdd, the pair's source fell to 0.22 V at ss and -40 °C, the select went into triode and the pulses read 0.488 UI. A replica of the clock device over 7.5 kOhm raises the bias there by 70 mV (0.491 UI) and keeps the clock's peak at 1.36 V or less at every corner, at fast with the pair's source at 0.36 V. The clock comes through 75 fF with 24 fF to ground, about two thirds of the tank's swing. Through 50 fF with 60 fF to ground the clock pair no longer steers the whole tail, and the driver swung 0.79 of its DC level at slow.
- With the DC tail the clock pair carries the gate's whole current in each half, so the gate's swing at 8 GHz reaches its disabled level. At slow, where the select does not steer fully while disabled either, the disabled output rests 0.14 V from zero against 0.31 V of swing, and out_swing_ratio is 1.10. It is 0.87 at typical and 0.89 at fast, where the latch steers fully, and 0.78 at ff, 1.26 V, -40 °C and wcs passives, where the wcs loads slow the drive nodes.
- The new gate's clock loads the tank more than the old one: with the whole outbuf the tank runs 16 MHz lower at typical and 24 MHz lower at slow in the same band. The tank benches' stand-in carries the new coupling, its capacitance to ground and the 8 um pair on a source held near 0.3 V, with 0.5 fF more a side, and the tank then runs within 0.9 MHz of its frequency with the whole outbuf at typical and slow.
- In the outbuf bench, outside CI, the enabled output's steady pulses lie within 0.4925 to 0.5074 UI at typical, 0.4907 to 0.5102 at slow and 0.4944 to 0.5064 at fast, and within 0.4876 to 0.5116 UI over the four crossings, the widest at ss and -40 °C. output_pulse reads 0.488 UI at typical and 0.494 at fast, and 0.319 at slow with the hand-off margin at 24.9 ps. outbuf takes 7.67, 5.11 and 10.29 mW at typical, slow and fast.

A slow duty-cycle restore was built beside the multiplexer on the old gate, and it was not kept. Its figures are from the outbuf bench outside CI unless a note says otherwise.

- The restore senses an always-enabled copy of the old gate at an eighth of its size, on the gate's own clocks, rather than the output, because the disabled output rests on one side on purpose and an integrator on it would need a hold capacitor behind an open switch, which has no operating point. The copy's enable pair takes the latch's high and low levels from two cross-coupled 1 um pairs. A two-stage integrator with an open-loop gain of about 250 drives the gate of the old gate's off device, which then pulls drive_n in the dummy's half. In a steady run a fixed 0.9 V on that gate gave 0.503 UI at slow.
- The level pickers start at the operating point's levels and are kicked as the tank starts, so at slow the restore settles about 12 ns after the tank does, while the bench's first event comes at 5.3 ns. The steady pulses read 0.465 to 0.535 UI at slow and 0.469 to 0.522 at ss, 125 C and bcs passives, against 0.494 to 0.507 at typical and 0.496 to 0.504 at fast. A bench that waited 15 ns for the first event would show the settled figure at about 45% more CPU time a corner.
- Copies with each half on its own loads, halves sorted by switches under the latch's outputs, level pickers behind 150 fF or a 23 kOhm filter, and 2 um pickers read 0.464 to 0.518 UI at slow or typical in steady runs, and the 2 um pickers loaded the latch enough to take output_pulse at typical to 0.459.
- The restore and a 240 uA pull that holds drive_n while disabled took outbuf to 11.47 mW at fast, against 10.29 mW for the multiplexer, and added about 3 um of gate to each latch output.

The hand-off then went to a flop at 8 GHz: a master latch before the gate's latch, which becomes the slave. These runs are of the outbuf bench outside CI, schematic with the bank extracted, on working copies of the tree with the sizes named.

- The master tracks while clock8_p is high and closes as it falls, when the slave opens, so the 4 GHz data has only to miss the master's closing edge, not to reach the gate's latch within half a period. The master (1.8 um clock devices, 1.6 kOhm) and the slave (3.8 um, 1 kOhm) share the 5.6 um of clock gate a phase that the tank allowed the one latch. The four 4 GHz latches moved to 2 um track devices with hold devices twice as wide, which pays for the master: outbuf took 8.87 mW at fast against 10.29 mW before.
- div2_buffer gives only 0.35 V peak to peak on divp at slow and 0.23 V at ss and -40 C, and the 4 GHz data still moves by about 89 ps of the 125 ps period over the corners and crossings. At slow the master passed a data edge short from about 35 ps before its closing edge to 10 ps after it. A master and a slave at 6 um and 551 Ohm narrowed that to about 30 ps but added 8.9 fF a side to the tank, and were not kept. The last 4 GHz latch is clocked through two 1.2 kOhm sections, about 22 ps at fast, where its data edge otherwise reached the master as it closed.
- On the merged tree the slave carried the select pair of 12 um and constant devices of 6, 6 and 7 um, 25 um of gate on gate_p and 18 um on gate_n. At slow its output crossed about 70 ps after it opened, past the 62.5 ps half in which the gate may change, and output_pulse read 0.321 UI at slow (0.403 on enable) against 0.4945 at typical and 0.4943 at fast, with out_swing_ratio 0.786 at slow. The slave swings about 0.6 V, not the 0.3 V that the one latch gave, so a 6 um select pair steers the tail. With the constant devices at 3, 3 and 3.5 um too, output_pulse reads 0.4935, 0.470 and 0.4939 UI at typical, slow and fast, the steady pulses lie within 0.4937 to 0.5069 UI, and the disabled output rests nearer zero, so out_swing_ratio is 0.997, 1.041 and 0.984; outbuf takes 6.77, 5.10 and 8.77 mW. This gate is kept. The 6 um select pair with the old constant devices gave 0.441 UI and 0.798 at slow, and an 8 um select pair with the small constant devices 0.222 UI on disable at slow.
- At ss and -40 C the kept gate gives 0.200 UI on disable, and 0.492 to 0.497 UI at the other three crossings. There the 4 GHz data crosses only 18.4 ps before the master closes, with an edge of about 140 ps; the master is still within 0.12 V of zero when it closes and regenerates little in its hold half, and the gate crosses 60 to 116 ps after the slave opens. A 1.5 kOhm resistor in series with the gate's clock, which delays the half in which the gate may change by about 15 ps, gave 0.158 UI there; the same with the last 4 GHz latch's second section cut to 0.5 um gave 0.149 UI at 22.7 ps of setup; the same with master loads of 2.2 kOhm gave 0.057 UI. Master and slave hold devices wider than their track devices at the same gate a phase (master 1.2 and 2.4 um, slave 3.2 and 4.4 um) gave 0.323 UI at slow and no output edge within 1 ns of an enable at ss and -40 C. None was kept, and the crossing stands in signoff/pending with its figure. A master that regenerates faster, which costs tank load, or a 4 GHz path whose delay follows the tank, is the next step.
- The tank benches' stand-in, unchanged by the smaller select and constant devices, runs the tank within 0.65 MHz of its frequency with the whole outbuf at typical and 1.05 MHz at slow, in the outbuf bench's chosen band with the stand-in put in place of outbuf in a copy of the bench's warm-up deck.

The outbuf bench:

- Short decks that each started the tank read the start-up in their first slot: the tank's common mode rises by about 55 mV as it starts, the nodes it drives through 150 fF and 23 kOhm settle with a 3.5 ns time constant, and at slow a single 100 ps kick left the tank at 40% of its swing after 1.5 ns, so the bisection followed slot order. The tank now starts at its oscillating common mode with a train of four kicks, and the first event waits until it has settled and 2.5 ns more.
- A warm-up saved with ngspice's snsave and resumed with snload in every pulse run matched a whole run at typical, but at slow the resumed tank lost a third of its swing within a nanosecond while the same deck run whole kept it, so the slow corner read 0.11 UI and a 145 mV swing. Every run now starts from the operating point.
- At slow devices and -40 C the tank settles only after 3.7 ns, later than a 5 ns warm-up allows with 2.5 ns to spare, and the crossing failed. The warm-up is run again to 8 ns where the first one is too short.
- The enabled and disabled times first left less than a period settled at slow, where the enable and disable latencies differ by up to 0.4 ns with the 4 GHz quantisation. They are 1.0 and 1.25 ns, with the first and last three pulses measured.

Run time
--------

- With the extracted bank, three clean-clone CI runs took 144 to 182.5 CPU-minutes, one of them over the 180 that a machine of two cores allows. The reduction's elimination of the floating resistor bodies left 1,628 couplings in the bank, half of them below 1e-22 F, and each added entries to the matrix of every tank run. Couplings under an attofarad now go to ground at both ends, which leaves 683. In one transient of three bands at slow this cut the CPU time by 14% and moved no frequency by more than 20 Hz.
- The wide flag's window and the settling of bias and pump ran inside the pfdcp bench, so the ten mismatch samples repeated them at 45 s each while no sampled row uses them. They now run as the window bench at the three corners alone.
- After both changes a clean-clone CI run took 124 CPU-minutes (1738 s of wall time on 8 cores), the logic's flow not yet included.
- With the detector bench, the Kvco sweeps and the model bench's drift and split loops, the benches of a clean-clone CI run printed 180.6 CPU-minutes in all (commit a249439), with the two pump faults rerunning the model bench at every corner for 46 of them. The model bench's own sweep of its band, about 65 s a run and nine runs, moved to the vco bench, which has the sweep already and measures the pump at its lock point in about 35 s. The pfdcp bench's locked runs step at 40 ps with trtol=1, against 10 ps, which moved the static phase error at typ by 0.4 ps. The loop bench's settling run was also cut to 0.8 us, 640 ns after the step, but that moved the fitted gain at fast from 0.853 to 0.8499 against its row's 0.85, which the bench's three printed decimals showed as 0.850, so the run is 1 us again and the fitted gain is printed to four decimals.
- The two pump faults reran the whole model bench at every corner, about 31 of some 193 CPU-minutes of a clean-clone CI run. The split rows now come from a bench of their own, which measures the corner's lock point, the split trims, pumps and locks and the detector ratio and nothing else, in 104 to 130 CPU-seconds a corner against the model bench's 256 to 291 on a shared machine, and both faults are judged there. The model bench also keeps one tank session for each temperature and supply, where it opened a second one with its own operating point for the drift and extra bands.
- The settling run spends 92% of its time evaluating devices. KLU in place of Sparse 1.3 took 415 CPU-seconds against 389, within the machine's noise. trtol of 2 and 3 moved the phase error by up to 1.7 and 6.8 ps within 200 ns against trtol=1, and the default by up to 29 ps, so trtol=1 stays.
- A reference that rests at its mean level before its first edge starts refbuf's coupling with its steady charge, but the loop still drifts by a picosecond or so over the next 200 ns. With the step at 40 ns the lock error moved from 45.62 to 45.51 ps and the model's agreement from 2.46 to 2.83% at typ, so the run keeps 160 ns before its step.
- Stopping a divider run after its first two fb periods would have spared the bands that fail, but at slow those bands divide their first periods and miscount later. A stop at a set time also adds a breakpoint that moves the later steps: band 7 at slow, which fails by a narrow margin, then divided, and the margin read 11.5% against 10.8%.
- Saving every node costs next to nothing here: the kicked oscillator run took 45.3 CPU-seconds with every node saved and 45.4 with only the vectors it writes, and the window run 55.1 and 57.6.
- The pfdcp bench's ten mismatch samples ran both detector sweeps, about 125 CPU-seconds a sample, although only the spur and the static phase error have sampled rows. The samples now run the lock point, the DC run and the locked runs alone, 103 and 107 CPU-seconds against 216 to 240 (``signoff sim signoff/txpll.toml pfdcp --corner typ --samples 2``, against the CI run of 72ceea5), and samples 1 and 2 gave the same spur and static phase error to all six printed digits.
- The loop bench at typ took 952 CPU-seconds in the clean-clone CI run of 72ceea5, 494 of them in the settling run and 370 in the ten-cycle run. The runs below used that run's settling and ten-cycle decks at typ, run alone with ngspice on a shared machine, and the figures come from the bench's own code applied to the waveforms they wrote. In a 200 ns cut of the settling deck, 7,771 points were accepted and 2,990 rejected in 39,995 Newton iterations, 3.7 for each point tried, and device evaluation took 89% of the time. The same cut with a 75 ps largest step moved the phase error by 1.6 ps in the first cycle and by at most 0.7 ps after it. Over the whole 1 us that step read lock_error_ps 46.05, model_error_pct 2.37, loop_gain_fit 0.9528 and bandwidth_fit_mhz 3.963 against 46.16, 2.36, 0.9534 and 3.965, which is the noise the attempts below are held against.
- Breakpoints 150 ps ahead of each edge of the reference source, given as extra corners of its delay source, made the settling run slower. The 200 ns cut then took 8,155 accepted and 3,193 rejected points and 41,421 iterations. Over the whole run it took 203,695 iterations and 40,146 accepted points, against 197,972 for the 75 ps reference and 38,142 points in the CI run, and read lock_error_ps 46.29, model_error_pct 2.31, loop_gain_fit 0.9517 and bandwidth_fit_mhz 3.958, one to three times the step's noise. The step control therefore does not overrun the start of a source edge. Its rejections are more likely in the cascade of edges inside the PFD and its reset delay, where each stage starts after the step has grown again.
- The Newton count does not follow the tolerances. With abstol at 1e-10 A, vntol at 10 uV, or reltol at 2e-3 with trtol at 0.5 (about the same truncation tolerance with a looser Newton test), the 200 ns cut took 39,361, 39,592 and 38,880 iterations, and a 3 ns cut of the ten-cycle deck took 4,341, 4,391 and 4,190 against 4,398 for its 1,242 points. None of them moved the phase error by more than 0.8 ps or saved time beyond the machine's noise.
- chgtol sets the truncation tolerance of the small nodes, which are most of the PFD's. At 3e-14 and 1e-13 the 200 ns cut took 29,836 and 21,284 iterations, but the phase error moved by 2 ps or more in most cycles and by up to 10 and 14 ps. Over the whole run chgtol=3e-14 took 147,057 iterations against 197,972 for the 75 ps reference, and read lock_error_ps 49.87, model_error_pct 3.53, loop_gain_fit 0.9463 and bandwidth_fit_mhz 3.937, so chgtol keeps its default.
- trtol=2 over the whole run took 154,614 iterations and 29,578 accepted points against 197,972 and 38,701 for the 75 ps reference, 338 against 471 CPU-seconds. It read lock_error_ps 48.50, model_error_pct 3.05, loop_gain_fit 0.9493 and bandwidth_fit_mhz 3.949, each several times the step's noise and the first two towards their limits, so trtol=1 stays.
- Starting fb at the static phase error of -47 ps, rather than in line with ref, does not give a settled start. The first cycles still kick the loop, and in the 200 ns cut the error ran out to -114 ps and stood at -34 ps at the step, against -46.5 ps from the usual start. The run keeps its start and its 160 ns before the step.
- With a 9.5 ns pause in place of 13 ns, the ten-cycle run takes the fb period from the first two fb edges and simulated 56.4 ns against 60.4 ns in 361 CPU-seconds. In proportion to the simulated time that is about 24 CPU-seconds less, within the machine's noise on a single run. That first period runs long while the tank settles, so transistor_oscillator_ghz read 7.9868 against 7.9947 and the lag and lead 288.0 and -319.0 ps against 290.9 and -317.0 ps, while cycle_faults stayed 0 and power_mw read 16.480 against 16.475. The pause stays at 13 ns.
- The loop bench therefore stays near 950 CPU-seconds at typ, well above the 7 minutes or so that ``make loop`` would leave it, since ``make setup extract`` took 30 s on a fresh clone with an empty HOME. The settling run's points are set by the PFD's edges at trtol=1 and the ten-cycle run's by its 2.5 ps step, and in both runs device evaluation takes 85 to 90% of the time.

Crossings
---------

- At ss, 1.14 V and -40 C the first crossings run read a 99 MHz step between adjacent codes at 8 GHz, against 49 MHz. Bands 19 and 21 each read 46 MHz low at one end of the control range. Their tanks started from a 10 mV kick and were still growing, by 14 to 27% across the measured window, yet their frequency moved by less than the vco bench's 0.1% settling test between the window's halves. Run for 9.6 ns, band 19 gave a step of 42 MHz. The bench was given a second test, on the swing across the window, with a third run of four times the length.
- With that test the vco bench failed at the same crossing. Band 26 at 0.25 V grew from the small kick with a time constant of about 4 ns and was still growing after 9.6 ns, so the tank's start-up margin is small there, although it does start.
- Each run now starts with 0.2 V on each side of the tank's common mode, near its final swing. A falling swing reads high just as a growing one reads low (band 31 at that crossing read 8 MHz high while its swing fell by 5% across the window), so the swing must change by less than 2% across the window. At the slow corner no run then needs a second length, and the large start reads within 4 MHz of a band run for 9.6 ns.
- At ss, 1.14 V and -40 C the divider search failed, so the vco bench printed no divider margin there. From its 100 ps kick the scaled tank in band 16 grew with a time constant of about 4 ns and reached full swing only near 15 ns, while the chain is judged from 5 ns, so fb miscounted; the bisection then went to band 24, whose tank does not start from rest at all, and to band 28. The divider bench's tank now starts 0.2 V either side of its operating point's common mode, and band 16 then divides at full swing.
- That large start carried band 24's dying tank through the window, its swing falling from 0.6 to 0.22 V. The divider bench now fails a run whose swing moves by more than 2% between the window's halves; band 24 reads -23% and every band that starts under 0.7%.
- Without the kick switches the divider's top band at typ reads 10.151 GHz against 10.119 GHz: about 15 MHz from the switches' capacitance, and the rest from the tail mirror's slow gate, which the old kick left 6 mV above ibias_vco and the new start 2 mV.
- At the same crossing the detector bench's DC deck found no operating point once refbuf carried its gap timer: gmin stepping failed and refbuf's nodes went to NaN. The detector decks then shunted every node with 10 Gohm, as the divider deck does. The shunts are gone since refbuf's bleeds and div2_tspc's keeper (refbuf).
