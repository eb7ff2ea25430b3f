Design notes
============

Each note gives a failure met while designing a block, its cause and the fix. Figures are from the schematic at the typical corner unless a note says otherwise.

Loop bring-up
-------------

The loop values were fixed first on a behavioural loop (``make bringup``: a linear phase detector and pump and a linear oscillator around the loop filter of kit devices). It settles from a 300 ps step to 0.18 ps within 1 us and follows the model's step response within 2% of the step, the rest being the sampling delay that the linear pump leaves out. The blocks were then swapped for transistors in this order, with the loop kept locked after each swap:

1. loop_filter (rppd and cap_cmim) inside the behavioural loop.
2. pfd, cpump, bias_cgm and refbuf, with the oscillator and dividers as a phase integrator fitted to the vco bench at the corner. This is the settling run of the loop bench.
3. vco_core, cdac_bank, the coil, div2_cml, cml2cmos, div16_tspc, div2_tspc and outbuf, giving the whole transistor deck. It is run for ten reference cycles from lock after a phase step.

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
