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

Dividers
--------

- A tail source under a clock common mode of 0.6 V left div2_cml no headroom and its latches stuck. The clock is AC-coupled, and the clock devices are the tail sources, replica-biased.
- A perfectly symmetric div2_cml stays at its metastable point in a noiseless run. 1 fF more wire on outn than on outp breaks the tie.
- A 3 um latch pair on about 500 Ohm had a loop gain below one and did not hold. The pair is 8 um on about 850 Ohm.
- cml2cmos missed edges at 4 GHz because its self-biased inverters had a gain near one there and a cross-coupled pair added hysteresis. A resistor-tail preamplifier, 100 fF coupling capacitors and two inverters replace them.
- A duty-cycle feedback through rhigh from the output to the input made a relaxation oscillator at the slow corner and was dropped.
- Floating TSPC nodes forced source stepping in the operating point, about 6 s a run. The divider decks set ``.option rshunt=1e10``.
- At the slow corner cml2cmos swings only 0.1 to 0.9 V at 4.5 GHz and the first TSPC stage fails near a 9 GHz input, so the chain works only to 8.63 GHz. This is open.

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

bias_cgm
--------

- A weak-inversion nmos core had a diode gate-source voltage of 0.09 V at ff and 125 C, below 4kT/q, so the current rose 17% hot. The core is now pmos, where the diode sits near 0.3 V.
- The gate filter of 100 kOhm and 2.4 pF gave 175 kHz and 3.5 us of settling, and 50 kOhm with 0.6 pF gave 586 kHz. 100 kOhm with 0.6 pF was meant to give 303 kHz, but the filter also sees about 14 pF of output gates, so the bias settled in about 3 us. The filter resistor is now 33 kOhm, and the outputs settle within 1% in 1.5 us at slow, inside the sequencer's 448-cycle wait.
- With an all-rsil resistor Icp x R_filter rose 11.5% at fast, because the slope factor rises about 5% when cold and the nmos mirror ratio about 4% from unequal drain voltages. The resistor is now about four fifths rsil and one fifth rppd, and the mirror 8 um long, which gives +2.4% at slow and +4.0% at fast.
- ``.option temp`` in a deck does not override the header's ``.temp``. Temperature sweeps use ``option temp=`` inside ``.control``.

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

Control logic
-------------

- rstb that starts low at time 0 gives Icarus no falling edge, so the asynchronous resets never ran. The benches start rstb high and drive it low.
- A 3 us reference loss left the rising-edge counter at 511 with or without saturation. The loss in that case is 5 us, where a wrapping counter reads 254.
- A falling-edge counter sharing the rising-edge counter's synchroniser made every count even, which halves the resolution. Each edge's counter has its own two-flop synchroniser.
- Register writes in the first two clk_logic cycles after reset are lost to the reset synchroniser, so the bench waits four cycles.

refbuf
------

- A self-bias of 200 kOhm and 2.4 pF (480 ns) let a square input settle the input at the inverter's trip point, which gave a 35% duty cycle. The self-bias is 10 kOhm with 0.6 pF.

outbuf
------

- At a tank common mode of 0.6 V the input pair's tail was left with 15 mV. The input is AC-coupled and self-biased.
- An lv nmos of 0.13 um carries only about 40 uA/um at 0.7 V of gate drive, and the first sizing left the tails in triode. The stages were resized.
- CML stages with 0.3 V of swing have less than unit gain at 8 GHz, which gave 32/68 pulses at the output. Swings of 0.48 V give 49/51.
- The latch clock is only about 0.25 V differential and nearly sinusoidal, so the clock pairs never fully steer and the last latch takes about 200 ps to switch, which shortens the first and last pulses on enable and disable. A separately delayed gate clock, a faster last latch and a stronger clock buffer did not fix it. A limiting clock for the latches and the gate is the next step.
