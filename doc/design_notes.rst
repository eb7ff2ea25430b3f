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
- A long tail mirror (lengths of 1 um and 0.5 um, 125 times) settled its gate with a time constant of about 28 ns, so the tail current climbed 15% and the frequency drifted by tens of MHz. The mirror is now minimum length, 160 times.
- An ``.ic`` kick around 0.6 V displaced every AC-coupled node of the varactor bias. The vco bench finds the tank's common mode from an operating point and kicks 50 mV either side of it.
- The rfmode=1 card puts 40 Ohm of gate contact resistance on each instance, so many-finger varactors had a Q of 2 to 7. Single-finger units of 2 um by 0.2 um, repeated with m, give 25 to 45.
- A first cut of three varactor segments peaked at 420 MHz/V in mid-range. The taps are now spread evenly and the segment on vdd is the largest.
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
- The window detector never set at first, because the XOR was too weak against the integrating resistor. A stronger XOR, a larger R with a smaller C and a low-skewed threshold inverter fix it at typical. At the slow corner it sets only between 400 and 550 ps, which is open.
- The nmos pump source moved 12 to 35% over the control range, from strong drain-induced barrier lowering at lengths of 3 um and less. A cascode and a cascoded reference diode bring it to about 2%.
- Wide single-finger devices gave wrong currents in this card, so every device keeps its finger width at 8 um or less.
- When one pump source is held on for many cycles, the dummy node runs to a rail because the replica amplifier cannot absorb 260 uA, and the step drags the up-source gate line for about 100 ns. The pfdcp bench's current figures carry that error (8 to 10% of apparent mismatch against 3% at DC). A dummy driver that absorbs the pump current, or a faster up-source gate line, is the fix, and it is open.

bias_cgm
--------

- A weak-inversion nmos core had a diode gate-source voltage of 0.09 V at ff and 125 C, below 4kT/q, so the current rose 17% hot. The core is now pmos, where the diode sits near 0.3 V.
- The gate filter of 100 kOhm and 2.4 pF gave 175 kHz and 3.5 us of settling, and 50 kOhm with 0.6 pF gave 586 kHz. 100 kOhm with 0.6 pF gives 303 kHz.
- The output settles within 1% about 3 us after en or vdd rises, which is longer than the sequencer's 64-cycle wait. en must be raised well ahead of the release of reset, or the wait lengthened.
- ``.option temp`` in a deck does not override the header's ``.temp``. Temperature sweeps use ``option temp=`` inside ``.control``.

refbuf
------

- A self-bias of 200 kOhm and 2.4 pF (480 ns) let a square input settle the input at the inverter's trip point, which gave a 35% duty cycle. The self-bias is 10 kOhm with 0.6 pF.

outbuf
------

- At a tank common mode of 0.6 V the input pair's tail was left with 15 mV. The input is AC-coupled and self-biased.
- An lv nmos of 0.13 um carries only about 40 uA/um at 0.7 V of gate drive, and the first sizing left the tails in triode. The stages were resized.
- CML stages with 0.3 V of swing have less than unit gain at 8 GHz, which gave 32/68 pulses at the output. Swings of 0.48 V give 49/51.
- The latch clock is only about 0.25 V differential and nearly sinusoidal, so the clock pairs never fully steer and the last latch takes about 200 ps to switch, which shortens the first and last pulses on enable and disable. A separately delayed gate clock, a faster last latch and a stronger clock buffer did not fix it. A limiting clock for the latches and the gate is the next step.
