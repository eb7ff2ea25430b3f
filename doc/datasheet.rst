TX PLL datasheet
================

The PLL multiplies a 250 MHz reference by 32 to give the 8.000 GHz clock of a half-rate 16 Gb/s transmitter lane on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump loop around a complementary LC oscillator, tuned by a 5-bit segmented switched-capacitor bank and a segmented MOS varactor. Every figure on this page comes from the schematic with estimated wire loads, and names the bench and corner of the run that made it. No block is drawn yet.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs

Pins of the analog top
----------------------

The analog top is the subcircuit txpll in circuits/txpll.spice. Digital inputs are levels of 0 and vdd from the control logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - 250 MHz reference
   * - txclkp, txclkn
     - out
     - 8 GHz CML clock to the transmitter
   * - fb
     - out
     - divided oscillator, 250 MHz
   * - clk_logic
     - out
     - reference divided by 2, 125 MHz
   * - cnt_clk
     - out
     - fb divided by 2, 125 MHz
   * - wide
     - out
     - sticky flag, set in a reference cycle in which up and dn differ by more than 400 ps
   * - vctrl
     - inout
     - control voltage, for test
   * - t0 to t6, b0, b1
     - in
     - band code, 4 x (number of t lines high) + 2 b1 + b0, code 0 the highest band
   * - pfd_en
     - in
     - low holds the PFD reset
   * - clear
     - in
     - each edge clears wide, and a set during the clear pulse wins
   * - park
     - in
     - high connects vctrl to vdd/2 and turns the pump off
   * - trim0 to trim2
     - in
     - pump current 260 uA x (0.76 + 0.06 code), middle code 4
   * - bias_en
     - in
     - enables bias_cgm
   * - out_en
     - in
     - asynchronous enable of the transmitter clock
   * - rstb
     - in
     - low resets both div2_tspc
   * - vdd, vss
     - supply
     - 1.2 V and ground

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - charge-pump current Icp
     - 260 uA at the middle trim code
   * - loop filter
     - R 6.7 kOhm (rppd) in series with C1 28 pF, C2 1.6 pF across (cap_cmim)
   * - Kvco at lock, design
     - 300 MHz/V
   * - unity-gain frequency
     - 2.56 MHz
   * - closed-loop bandwidth
     - 3.90 MHz
   * - phase margin
     - 60.6 degrees
   * - peaking
     - 1.9 dB

These come from the full transfer function Icp Kvco Z(s) / (N s), with C2 and half a reference period of sampling delay, at the design values (``python -m model.loop``, model). The model bench, which takes Icp and Kvco from block simulations at each corner, is not built yet.

Results
-------

From the loop bench (``signoff run``), in its two-run form. The settling run has refbuf, pfd, cpump, loop_filter and bias_cgm on transistors, and the oscillator and dividers as a phase integrator fitted at the corner to five points of the band nearest 8 GHz. It starts at the control voltage for 8.000 GHz with fb 300 ps behind the reference and runs for 1 us. The ten-cycle run has every analog block on transistors, with the transmitter load, and starts in lock after a phase step. Power is the supply power of every analog block over its last four reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - band code
     - 15
     - 14
     - 16
     -
   * - vctrl at lock (V)
     - 0.562
     - 0.613
     - 0.624
     -
   * - phase error at the start of the settling run (ps)
     - 305
     - 306
     - 304
     -
   * - largest phase error over the last 20 reference cycles (ps)
     - 28.3
     - 46.5
     - 16.5
     - at most 100
   * - phase step of the ten-cycle run (ps)
     - 237
     - 223
     - 247
     -
   * - cycles with a wrong count or a correction of the wrong sign
     - 0
     - 0
     - 0
     - 0
   * - supply power in lock (mW)
     - 16.2
     - 12.2
     - 21.5
     - at most 32 at typ

The phase step of the ten-cycle run is placed from a run with the PFD held reset, and the divider's phase moves by some tens of picoseconds between the two runs, so the step is less than 300 ps. The settling error that remains after 1 us is the static phase error of the pfd and pump.

.. image:: plots/lock_transient.png

Oscillator and bank
-------------------

From the vco bench (``signoff run``, schematic), with every one of the 32 bands run at vctrl of 0.25 V, vdd/2 and vdd - 0.25 V, the tank loaded by div2_cml and outbuf, and the divider chain driven alone at rising frequency for its margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - lowest frequency (GHz)
     - 7.293
     - 7.166
     - 7.385
     - at most 7.80
   * - highest frequency (GHz)
     - 8.901
     - 8.894
     - 8.839
     - at least 8.20
   * - least band overlap (%)
     - 76.6
     - 72.9
     - 79.6
     - at least 10
   * - divider margin (%)
     - 32.3
     - -3.0
     - 50.4
     - at least 10
   * - least varactor span over band step
     - 4.40
     - 3.81
     - 5.08
     - at least 3
   * - band nearest 8 GHz at mid-range
     - 15
     - 14
     - 16
     -
   * - vctrl for 8 GHz in that band (V)
     - 0.555
     - 0.626
     - 0.627
     -
   * - Kvco over that band (MHz/V)
     - 287
     - 302
     - 268
     - 250 to 350
   * - differential swing, peak (V)
     - 0.94
     - 0.80
     - 1.07
     -
   * - oscillator supply (mA)
     - 2.58
     - 2.13
     - 3.33
     -

Band overlap is the top of the lower band less the bottom of the upper band, over the larger of the two spans. The band step at mid-range falls from 58 MHz at code 0 to 36 MHz at code 31 at typical (44 MHz at code 15). The divider chain works to 8.63 GHz at the slow corner, below the oscillator's top, so the divider margin row is unmet there. The coil's pi model has a Q of 11.0 at 8 GHz and 0.56 nH.

.. image:: plots/tuning_curves.png

Phase detector and pump
-----------------------

From the pfdcp bench (``signoff run``, schematic): the pfd and pump in the loop's drive conditions, with the reference through refbuf. The static phase error is the offset of fb from ref at zero average pump current on the loop filter, and the spur comes from the vctrl ripple at 250 MHz with the oscillator's gain at its lock point at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - static phase error (ps)
     - 24.3
     - 47.3
     - 13.5
     - at most 100
   * - reference spur (dBc)
     - -61.8
     - -63.0
     - -57.1
     - at most -40
   * - Kvco at the lock point (MHz/V)
     - 353
     - 355
     - 325
     -
   * - Icp x R_filter (kOhm uA)
     - 1850
     - 1778
     - 2074
     - 1742 design
   * - R_filter (kOhm)
     - 6.68
     - 7.49
     - 5.96
     -
   * - pfd and pump power (mW)
     - 0.60
     - 0.50
     - 0.76
     -

Kvco at the lock point is the slope of a cubic fitted to five points of the band nearest 8 GHz, found by a binary search at mid-range, and it lies above the band's average slope in the oscillator table. The pump's up and down currents in this bench read 8 to 10% apart, because a source held on for many cycles drives the dummy node to a rail. A DC run of the pump alone gives 3% at typical, and the bench's figure is not used for a row. Icp x R_filter is 6% above its design value at typical and 19% above at fast, outside the architecture's share of +-8%. Over the ten mismatch samples at typical, the static phase error stayed at or below 32.7 ps and the spur at or below -57.1 dBc.

Output buffer
-------------

From the outbuf bench (``signoff run``, schematic): an 8 GHz differential sine of 0.8 V through 50 Ohm a side stands in for the tank, and en is toggled at eight offsets over one period for both enable and disable, into the transmitter load.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - shortest pulse on enable or disable (UI)
     - 0.383
     - 0.106
     - 0.460
     - at least 0.45
   * - output swing, differential (mV)
     - 319
     - 133
     - 548
     -
   * - power (mW)
     - 8.29
     - 6.23
     - 11.15
     -

The pulse on enable and disable is still too short at the typical and slow corners. The latch clock is small and nearly sinusoidal, so the last synchroniser latch switches slowly into the gate's phase. A limiting clock for the latches and the gate is the planned fix.

Run time
--------

CPU time of one run of each bench at the typical corner, from the same ``signoff run`` on 8 cores, shared with the other benches. Each ngspice run uses one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at typ
     - Runs in CI
   * - vco (96 oscillator cases in two processes, then the divider chain)
     - 33 min
     - 3
   * - pfdcp (filter, pump currents, oscillator gain, three locked runs)
     - 11 min
     - 13, with ten mismatch samples
   * - outbuf
     - 0.6 min
     - 3
   * - loop, band search and oscillator fit
     - 2.3 min
     - 3
   * - loop, settling run
     - 9.7 min
     - 3
   * - loop, ten-cycle run on transistors with its prerun
     - 9.0 min
     - 3
   * - loop, whole transistor deck for 1 us, estimated from the ten-cycle run
     - 116 min
     - not run

The whole ``signoff run`` took 50 minutes of wall time on 8 cores, over the 30 minutes that CI aims at and under its limit of 120.

The loop bench runs in the two-run form at every corner, because the whole transistor deck is estimated at 110 to 116 minutes of CPU a corner from the ten-cycle run (typ, slow and fast), well over the 30 minutes that allow it. The choice is fixed in benches/loop.py and recorded here. The whole deck for 1 us was not run.

Not done yet
------------

Every row of the specification that is not yet met, and every part that is not yet built, stands in signoff/pending with its reason. The model bench, the control logic, the drawn and extracted bank, the crossings of process, supply and temperature, and the mismatch runs of the pump are among them.
