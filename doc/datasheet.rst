TX PLL datasheet
================

The PLL multiplies a 250 MHz reference by 32 to give the 8.000 GHz clock of a half-rate 16 Gb/s transmitter lane on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump loop around a complementary LC oscillator, tuned coarsely by a 5-bit segmented switched-capacitor bank (seven thermometer cells of 4C and binary cells of 2C and C) and finely by a segmented MOS varactor. At start-up the control logic parks the control voltage, trims the pump current against an on-die replica of the filter resistor, picks the bank code by a binary band search that counts divided oscillator cycles, and then closes the loop.

Every figure on this page comes from one ``.ci/run`` on a clean clone of commit 72ceea5 on 24 December 2026, which ran ``signoff run`` on signoff/txpll.toml and signoff/cdac_bank.toml, unless it names another run, and the tables say whether each comes from the model, the schematic or the extracted layout. The bank is the one drawn block, and its own figures come from its extracted layout. Every bench that runs the tank simulates the extracted bank with the other blocks as schematics with estimated wire loads, and the model's rows come from the phase-domain model with parameters that the same bench measured that way at the same corner. The crossings run, the whole transistor loop and the power by block were made outside CI by the make targets that their sections name.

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

Every deck that carries refbuf was also brought to its operating point at the kit's skewed devices, outside CI, on commit 784d372 (sweeps/skews.toml: sf and fs at 1.26 V and -40 C and at 1.14 V and 125 C, passives bcs, and again with passives wcs). Each deck was cut to its first analysis, a 2 ps transient from the deck's own initial conditions, with a control voltage of vdd/2, trim code 4 and band 16 where a bench would measure its own. Before refbuf's bleeds and div2_tspc's keeper, on commit 787d2ab, the decks with refbuf found no operating point at the cold ends: gmin and source stepping failed and every node read NaN. None of the decks converges by plain Newton iteration. Most need gmin stepping, and the transistor-loop and power decks need source stepping at sf, 1.14 V, 125 C.

.. list-table:: Operating points at the kit's skews (schematic, first analysis of each deck, before and after)
   :header-rows: 1

   * - Deck
     - sf, 1.26 V, -40 C
     - fs, 1.26 V, -40 C
     - sf, 1.14 V, 125 C
     - fs, 1.14 V, 125 C
   * - pfdcp locked
     - failed, converges
     - failed, converges
     - converges
     - converges
   * - loop settling
     - failed, converges
     - failed, converges
     - converges
     - converges
   * - window and reset delay
     - failed, converges
     - failed, converges
     - converges
     - converges
   * - reference and reset noise
     - failed, converges
     - failed, converges
     - converges
     - converges
   * - refbuf gap
     - transient fallback only, converges
     - transient fallback only, converges
     - converges
     - converges
   * - detector sweeps (shunt before, none after)
     - converges
     - converges
     - converges
     - converges
   * - pump DC, window bias and pump (no refbuf)
     - converges
     - converges
     - converges
     - converges
   * - transistor loop and power (with shunt)
     - converges
     - converges
     - converges
     - converges

Three decks still carry a weak shunt on every node, because div16_tspc's and the converter's dynamic nodes have no DC path: the divider deck fails without it at every corner, typ included, the transistor-loop and power decks at fast, fs and at three crossings, and four of the noise bench's stage decks at the cold corners. They are open (signoff/pending, deck_shunts).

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
     - sticky flag, set in a reference cycle in which up and dn differ by more than the 400 ps window
   * - trim_high
     - out
     - result of the Icp x R comparison, high when the trimmed pump current through the filter resistor's replica is above its threshold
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
     - high turns the pump off and connects vctrl to the park voltage, vdd/2 plus about 0.7 mV/K above 42 C
   * - trim0 to trim2
     - in
     - pump trim code, Icp = I4 x (0.76 + 0.06 code), middle code 4
   * - trim_check
     - in
     - high enables the Icp x R comparison, which draws no current while low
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

Operation
---------

The control logic is the SystemVerilog module txpll_ctrl in rtl/txpll_ctrl.sv, with its timing in the package txpll_pkg (rtl/txpll_pkg.sv). It runs on three clocks that enter as input ports: clk_logic for the sequencer, the searches, the lock detector and the registers, cnt_clk for the band-search counter, and fb for the reference-loss detector. Every flip-flop has an asynchronous reset, and each clock domain leaves reset two of its own clock cycles after rstb rises. Register writes in the first two clk_logic cycles after rstb rises are lost, because the register block is still held in reset.

Calibration
~~~~~~~~~~~

After reset the logic calibrates on its own. It holds the band code at 16, parks the control voltage, holds the PFD reset and enables the bias, then waits for the bias and the oscillator to start. It sets the pump trim by three comparisons and searches the band code over six counting windows. It then releases park, enables the PFD and waits for lock. In the logic bench, with band tables shaped like those of the three corners, lock is reached 16.1 to 16.4 us after reset, and 18.3 us when one window is measured again, and the model bench gives the lock times of each corner in the rows table below.

The pump trim is set by successive approximation from code 4. Each comparison holds trim_check high for 16 cycles and reads the synchronised trim_high at its end, and a high result clears the bit under trial. The band search decides the five code bits from the most significant one. Each trial code is applied for 16 cycles, and both edges of cnt_clk are then counted over 256 cycles, which gives 512 counts at 8.000 GHz. A count above 512 keeps the bit, because a higher code adds capacitance and lowers the frequency. A sixth window measures the code on the other side of the crossing from the fifth trial, and the code whose count is nearer 512 is kept, a tie going to the code of the sixth window. The counter saturates, and its count is read through a request and acknowledge pair once it has stopped. An acknowledge that is missing for 32 cycles reads as a count of 0.

A window is measured again, once, when refbuf's gap flag was set during it or when the counting clock did not run from its start. A gap shorter than the loss detector's 6 fb cycles stretches clk_logic and lengthens the window by about one count an edge, and the loss detector on fb cannot see it. clear_gap is high for 13 cycles of each settling time and released two cycles before the window opens. The flag is synchronised on clk_logic and read with the count, no sooner than 4 cycles after the window closes. The counter reports with its count whether it saw the window closed before it opened, and its synchronised window level must be low as the window opens and high 8 cycles later. A missing acknowledge reads as a count of 0 and is never repeated, so a stopped counting clock still reaches the failure path, and a repeat that is flagged again, or again not counted from its start, reads as a count of 0. One repeat adds about 2.2 us, which the model bench's own row lock_time_one_repeat holds under 20 us; two repeated windows took lock to 20.84 us in the logic bench's case gap_two_windows. The trim comparisons, the final count check and the lock detector do not use the flag, because the trim does not count fb and a missing edge in lock sets wide and drops lock like any other wide cycle.

Calibration fails when the final count lies more than 3 counts from 512, or when lock is not declared within 512 cycles of closing the loop. cal_fail is then set and the loop stays parked with the PFD held reset until the calibration is started again. Writing 1 to CTRL.start repeats the calibration from the trim search, and is ignored during the start-up wait and while the logic is disabled.

Lock
~~~~

Lock is declared after 32 clean clk_logic cycles in a row and dropped on any cycle in which wide was set. The logic toggles clear once each clk_logic cycle and samples wide at the same edge. The lock pin and STATUS.lock carry the flag.

Reference loss
~~~~~~~~~~~~~~

The reference-loss detector samples a reference/4 toggle on fb and flags a loss when the toggle has not moved for 6 fb cycles, which the logic bench measures at 7.2 reference periods after the first missing edge. While the reference is missing the codes stay frozen, park is high, the PFD is held reset and the lock pin is low. When the toggle has kept moving for 8 fb cycles, ref_lost falls. If the loop had been closed, park is released, the PFD is enabled and the loop relocks from mid-range, 0.72 us after the return in the logic bench. The lock timeout then starts again. A loss during the trim or band search repeats the comparison or window that it interrupted.

Manual band and trim
~~~~~~~~~~~~~~~~~~~~

Setting CTRL.manual_band before the calibration starts skips the band search and the count check, and the band code then follows BAND.override whenever no search is running. Setting CTRL.trim_override skips the trim search and drives trim from CTRL.trim_value.

Output enable
~~~~~~~~~~~~~

CTRL.out_en drives the out_en pin, which enables the transmitter clock. outbuf resolves the enable through two flops at 4 GHz, clocked from div2_buffer beside div2_cml, and then through one latch at 8 GHz into the enable gate, so that the gate changes only in the clock's low half and the first and last pulses at txclkp and txclkn are whole. The output follows out_en within about 0.75 ns. The shortest pulse on enable or disable meets the specification's 0.45 period at the typical and fast corners and misses it at slow (see Output buffer and Open items). out_en is low after reset.

Disable
~~~~~~~

Clearing CTRL.enable turns the bias off, parks the loop and clears lock, and setting it again restarts from the start-up wait.

Control logic
-------------

.. list-table:: Timing of the control logic
   :header-rows: 1

   * - Parameter
     - Value
   * - start-up wait (StartupCycles)
     - 256 clk_logic cycles, 2.05 us
   * - each trim comparison (TrimCompareCycles)
     - 16 clk_logic cycles
   * - settling before each window (SettleCycles)
     - 16 clk_logic cycles
   * - counting window (WindowCycles)
     - 256 clk_logic cycles
   * - target count and tolerance (TargetCount, CountTolerance)
     - 512, ±3 counts (one count is 15.6 MHz)
   * - acknowledge timeout (AckTimeoutCycles)
     - 32 clk_logic cycles
   * - clean cycles for lock (LockCycles)
     - 32 clk_logic cycles
   * - lock timeout after closing (LockTimeoutCycles)
     - 512 clk_logic cycles
   * - loss and return of the reference (LossFbCycles, ReturnFbCycles)
     - 6 and 8 fb cycles
   * - band and trim codes after reset (ResetBandCode, ResetTrimCode)
     - 16 and 4

.. list-table:: Ports of txpll_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk_logic
     - in
     - 1
     - reference divided by 2, 125 MHz
   * - cnt_clk
     - in
     - 1
     - fb divided by 2, 125 MHz at lock, counted on both edges
   * - fb
     - in
     - 1
     - divided oscillator, 250 MHz at lock
   * - rstb
     - in
     - 1
     - asynchronous reset, active low
   * - wide
     - in
     - 1
     - sticky flag of the PFD, asynchronous
   * - trim_high
     - in
     - 1
     - result of the pump-trim comparison, asynchronous
   * - reg_address
     - in
     - 2
     - register address
   * - reg_write_data
     - in
     - 16
     - write data
   * - reg_write
     - in
     - 1
     - write strobe, taken at the rising edge of clk_logic
   * - reg_read_data
     - out
     - 16
     - read data of the addressed register, combinational from reg_address
   * - t[6:0], b1, b0
     - out
     - 9
     - band code, 4 x (number of t lines high, t0 first) + 2 b1 + b0, 16 after reset
   * - pfd_en
     - out
     - 1
     - low holds the PFD reset
   * - clear
     - out
     - 1
     - toggles once each clk_logic cycle, and each edge clears wide
   * - park
     - out
     - 1
     - high turns the pump off and parks vctrl
   * - trim[2:0]
     - out
     - 3
     - pump trim code, 4 after reset
   * - trim_check
     - out
     - 1
     - high during the trim comparisons
   * - bias_en
     - out
     - 1
     - enables bias_cgm, high after reset
   * - out_en
     - out
     - 1
     - enables the transmitter clock, from CTRL.out_en
   * - lock
     - out
     - 1
     - lock flag, low from the reference-loss flag until the loop has relocked
   * - ref_lost
     - out
     - 1
     - high from the reference-loss flag until the reference has returned

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Field
     - Bits
     - Access
     - Reset
     - Function
   * - CTRL (0)
     - enable
     - 0
     - RW
     - 1
     - low turns the bias off, parks the loop and clears lock
   * -
     - start
     - 1
     - W
     - 0
     - writing 1 repeats the calibration from the trim search, reads 0
   * -
     - manual_band
     - 2
     - RW
     - 0
     - skips the band search and drives the band code from BAND.override
   * -
     - out_en
     - 3
     - RW
     - 0
     - drives the out_en pin
   * -
     - trim_override
     - 4
     - RW
     - 0
     - skips the trim search and drives trim from trim_value
   * -
     - trim_value
     - 7:5
     - RW
     - 4
     - pump trim code used with trim_override
   * -
     - trim
     - 10:8
     - R
     - 4
     - pump trim code in use
   * - BAND (1)
     - override
     - 4:0
     - RW
     - 16
     - band code used with manual_band
   * -
     - calibrated
     - 12:8
     - R
     - 16
     - band code found by the last band search
   * - STATUS (2)
     - lock
     - 0
     - R
     - 0
     - lock flag
   * -
     - cal_fail
     - 1
     - R
     - 0
     - the last calibration failed, and the loop is parked
   * -
     - ref_lost
     - 2
     - R
     - 0
     - the reference is missing, synchronised to clk_logic
   * -
     - busy
     - 3
     - R
     - 1
     - a calibration is running
   * -
     - count
     - 15:6
     - R
     - 0
     - count of the last window, and of the chosen code once the search has ended

Unused bits read 0, and address 3 reads 0.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``flow/flow.tcl`` takes rtl/ through the kit's stock OpenROAD flow for ihp-sg13g2 with flow/config.mk and the constraints in flow/txpll_ctrl.sdc, and is the flow bench of signoff/txpll.toml (``make flow`` runs it alone). Synthesis reads the SystemVerilog with Yosys's slang front end. The flow repairs at the slow and fast Liberty corners of the kit's standard cells (1.08 V and 125 C, 1.32 V and -40 C), which lie outside the PLL's own supply range on both sides, and the routed design is then timed at each corner in a session of its own with a 5% derate (0.95 early, 1.05 late) and the flow's extracted parasitics. clk_logic and cnt_clk have periods of 8 ns and fb of 4 ns. Each crossing between them ends in a synchroniser, so it gets a maximum delay of the receiving half-period or period with the clock latencies ignored and no hold check. The count bus into clk_logic is held across the request and acknowledge handshake and read two clk_logic edges after acknowledge, so one period bounds its skew. The 5% derate is also in the constraints, so that the flow's own repair sees it. The flow's figures are in the results below.

Results
-------

Every row of the specification and of the project's own configuration is in the first table, with its figure at each corner, its limit, the least margin over the corners and samples (negative where a row is missed), the bench and run that judge it, and whether the figure comes from the model, the schematic or the extracted layout. The tables after it hold each bench's other figures at each corner, the flow's figures, the CPU time of each bench, and the bank's own configuration.

.. include:: figures.rst

Power by block
~~~~~~~~~~~~~~

``make power`` runs the loop's transistor deck at the typical corner, started in lock, with each block's supply pin reaching vdd through an ammeter of its own (benches/power.py), and averages each block's power over the last four reference periods. The run was made outside CI on the schematic with the bank extracted, on commit cd4534b (``signoff sim sweeps/whole_loop.toml power --corner typ``, the command of ``make power``), which locked in band 15 at 0.618 V. The blocks add up to the supply's own 16.57 mW, against the specification's 32 mW, and outbuf, enabled throughout, takes 6.86 mW of its 12 mW budget. The transmitter load is supplied apart and is not counted. The run took 250 CPU seconds.

.. list-table:: Power by block at typ, in lock (make power)
   :header-rows: 1

   * - Block
     - Power (mW)
   * - outbuf
     - 6.86
   * - vco_core
     - 3.00
   * - div2_cml
     - 2.29
   * - cml2cmos
     - 1.83
   * - div2_buffer
     - 0.96
   * - cpump
     - 0.65
   * - div16_tspc
     - 0.42
   * - pfd
     - 0.24
   * - refbuf
     - 0.18
   * - bias_cgm
     - 0.13
   * - cdac_bank
     - 0.01
   * - div2_tspc, clk_logic and cnt_clk
     - 0.01
   * - total
     - 16.57

Loop
----

The loop filter is a series rppd resistor of 6.7 kOhm and cap_cmim C1 of 28 pF, with C2 of 1.6 pF across. The loop gain is the charge that pfd and cpump deliver per unit of phase error near lock, which the PFD's reset delay holds at Icp within 5% at every corner. Kvco falls from its peak in mid-range towards both ends of the control range, so the pump current is centred on the spread of Kvco over the lock voltages that the loop can be left at (the search outcome, both drift cases and both resistor splits) rather than on Kvco at one lock point. The pump's sources carry 53 base fingers against the 25 of the comparison's copy, so the trimmed current sits about 5% above the design value, about 243 uA at trim code 4 at typ. bias_cgm runs in weak inversion with a resistor of about four fifths rsil and one fifth rppd, so Icp x R_filter follows the process and temperature corners within a few percent. rsil and rppd come from different process steps, so before the band search the logic trims the pump by three comparisons of a copy of the trimmed current through a replica of the filter resistor against a fraction of vdd. The model bench runs the same rule at the two resistor splits (rsil and rppd at opposite ends of their spread).

With the design values (``python -m model.loop``, model) the loop has 2.56 MHz of unity-gain frequency, 3.90 MHz of closed-loop bandwidth, 60.6 degrees of phase margin and 1.9 dB of peaking, from the full transfer function Icp Kvco Z(s) / (N s) with C2 and half a reference period of sampling delay. The measured figures at each corner are in the results above. The table below sets the model's bandwidth with the charge per unit phase error that the model bench measured beside the bandwidth of the model whose gain the loop bench fitted to the transistor loop's step response.

.. include:: figures.rst
   :start-after: .. loop bandwidth
   :end-before: .. end of loop bandwidth

Model bench
-----------

The model bench measures the pump's up and down currents by DC runs over the control range at the trim code that the on-die comparison and the logic's search choose, the filter by AC runs, the park voltage, the bands that the search visits at the park voltage and Kvco as the slope at the lock voltage +-25 mV. It measures the charge per unit phase error in its own detector run at the lock voltage, as the pfdcp bench does, and the loop takes that charge in place of the DC current, in the frequency domain and in the time-domain model alike. The resistor splits share the corner's ratio of that charge to the DC current, since they move Icp but not the pump's timing. The time-domain model then runs from reset through the start-up wait, the trim search, the six counting windows and the lock detector with the logic's own timing, read from rtl/txpll_pkg.sv, and gives the lock time, the reference-loss flag time and the relock time. The control-voltage headroom is the worst distance from either end of 0.25 V to vdd - 0.25 V that the counted search can leave, with the count's quantisation and the tie rule. The drift rows calibrate at one temperature end at 1.14 V and measure the lock voltage at the other with the same code, for every code that the counted search at the calibrating end can leave. Their bandwidth and phase margin take Kvco measured at that lock voltage, the trim code of the calibrating end, and the pump current and filter of the end where the loop runs. Each split runs the counted search on its own bands, each moved by the offset measured on the corner's band at the park voltage, and its rows take the code whose bandwidth lies nearest an edge of 3 to 5 MHz, with Kvco measured at that code's lock voltage. The splits run as a bench of their own, which measures the corner's lock point and detector ratio again, so that the two planted pump faults are judged on the split rows in about half the CPU time of a model bench run. The lock time and the relock time are each the worse of two runs with the wide flag's window at 300 ps and at 500 ps, the ends of its rows' range.

The jitter is an estimate from simulated device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The pump, filter, reference buffer and dividers are taken from ``.noise`` at their bias points (each divider and buffer stage held at its switching point, its noise over its slew), and the oscillator from its impulse sensitivity, found from 20 small charge kicks in one transient, with its device noise from ``.noise`` at eight points along the cycle. Each source is shaped by the closed loop with the measured parameters and integrated from 10 kHz to 100 MHz. The reference's own noise is taken as a floor of -150 dBc/Hz and stated apart.

.. image:: plots/phase_noise.png

Loop on transistors
-------------------

The loop bench runs in the two-run form at every corner, because the whole transistor deck for 1 us is estimated at well over an hour of CPU a corner from the ten-cycle run's time, over the 30 minutes that allow it. The choice is made from that estimate and printed as loop_form.

The settling run has refbuf, pfd, cpump, loop_filter and bias_cgm on transistors, and the oscillator and dividers as a phase integrator fitted at the corner from the model bench's measurements. It runs closed for 160 ns, so that refbuf's self-bias has settled, and the reference's edges are then delayed by 300 ps. The largest phase error over the last 20 reference cycles of 1 us is the lock error, and the largest difference between the run's phase response and the model's with the same parameters, as a share of the step, is the model's agreement. The bench then fits one factor on the model's charge per unit phase error to the same step response, by least squares over the run after the step. loop_gain_fit is that factor over the gain that the bench measured in its own detector run, bandwidth_fit is the model's bandwidth with the fitted gain, and the fit's residual is printed beside them. The ten-cycle run has every analog block on transistors, with the transmitter load and clear toggled once each clk_logic cycle as the logic does. It starts in lock, with fb lagging for five cycles and then leading for five, and each cycle is judged by its count of 32 tank cycles and by the charge that the pump gave the filter across it, on C2 at vctrl and on C1 behind the resistor, against the sign of the phase error.

``make whole-loop`` runs the whole transistor deck once at the typical corner, outside CI (benches/whole_loop.py, the loop bench's transistor deck with every analog block on transistors and the extracted bank). The run below was made on the tree of commit 2685785, before the PFD's reset delay and the larger pump current, and it was not run again on this tree. It starts in lock from the preset band code 17, trim code 4 and a control voltage of 0.644 V, places the reference so that fb lags by 291 ps once the oscillator and dividers run, and then runs 251 reference cycles (1 us) without moving it again. Every fb period held 32 tank cycles. The phase error settled to within a tenth of the step in 236 ns, the largest error over the last 20 reference cycles (the lock error) was 15.7 ps against 100 ps, and the run's phase response agreed with the model's to 11.4% of the step, against 10.5 ps and 15.2% for the two-run form at typ in the CI run of that tree. The settled error was -15.4 ps, and the supply power over the last 20 cycles 16.67 mW. The transistor run took about 82 CPU-minutes, read from the process table while it ran on a machine shared with other runs, against the 30 minutes a corner that would let CI run it, so the two-run form stays in CI. The bench's own end check stopped it after the run, because ngspice rounds the stop time to six digits, 3.4 ps short of the requested end at 1 us. The check was mended, and the figures above come from the same run's waveform analysed again with ``benches/whole_loop.py --analyse``, which gave no CPU time of its own for the transistor run.

.. image:: plots/lock_transient.png

Oscillator and bank
-------------------

The vco bench runs every band at 0.25 V and vdd - 0.25 V through the loop filter, with the tank loaded by div2_cml with cml2cmos and div2_buffer's input pairs, by outbuf's tank input (benches/outbuf_load.spice: the couplings, biases and clock devices of the gate and the 8 GHz flop, whose retiming the tank does not see), and by tank_wire, the analog top's own 10 fF of wiring on each tank node. It searches the divider chain's highest working input with a tank whose coil is 0.78 of the inductance at the same Q, by a bisection over the bands at the top of the control range. Each chain run starts its tank 0.2 V either side of the common mode of its own operating point, and a run whose tank swing moves by more than 2% between the halves of the window fails. Each band run starts the tank with 0.2 V on each side of its common mode and lasts 2.4 ns. It counts when the frequency changes by less than 0.1% and the swing by less than 2% between the halves of its last 0.9 ns, and it is repeated at twice and then four times the length otherwise. Band overlap is the top of the lower band less the bottom of the upper band, over the larger of the two spans. The off bank cells hold their plates at 0.8 vdd, so that no thin oxide sees more than the kit's 1.65 V rating for sg13_lv devices (SG13G2 Process Specification, sections on the NMOS and PMOS devices) over a cycle. The coil's pi model has a Q of 11.0 at 8 GHz and 0.55 nH. Each band whose frequency reaches 8.000 GHz between 0.35 V and vdd - 0.35 V is also run on a 50 mV grid, and Kvco is the slope over +-25 mV at each midpoint, against the control voltage measured in the run. The bench also measures the pump, the filter and the charge per unit phase error at its own lock point, as the model bench does, and gives the model's bandwidth at the lowest and highest Kvco of the sweep. These are figures only, because the search, the splits and the drift cases leave the loop well inside the swept range. The plot below is drawn from the sweep at the three corners.

.. image:: plots/tuning_curves.png

The bank is 31 equal unit cells, four on each thermometer line t0 to t6, two on b1 and one on b0, so that every cell has the unit's ratio. A unit is two cap_cmim plates of 4 um by 3.25 um with their top plates on the tank, an sg13_lv_nmos switch of 8 um in four fingers between the bottom plates, two rhigh bias resistors of 50 kOhm from the bottom plates to a local bias node, and a minimum inverter that pulls that node to vss when the cell is on and to the shared off-plate level of 0.8 vdd when it is off. The off-plate level comes from an rhigh divider held by a 0.15 pF cap_cmim.

``layout/cdac_bank.py`` draws the unit once from the kit's parametric cells and places it 31 times in three columns of eleven rows, the middle column mirrored, with the divider in the two free slots (``make layout`` writes build/gds). Each unit is mirror-symmetric about its vertical axis, with the outp plate and its TopMetal1 bus on the left and the outn plate and bus on the right, so that the two tank nets see the same wiring and their buses never run side by side. The control lines run on Metal4 across the rail band of each row. ``signoff run signoff/cdac_bank.toml`` passes DRC with the kit's deck, matches the bank and the unit by LVS, extracts them for capacitance, and runs the bank bench on the extracted netlists at the three corners. It also plants a switch whose a side is left unconnected, which LVS catches. The bank bench drives each side of the bank with half of a 1 V test signal at 8 GHz about mid-supply and reads the differential capacitance and parallel resistance with every cell on and every cell off, and those of one unit cell.

The other configuration's benches simulate the extracted bank. ``make extract`` takes Magic's netlist from ``signoff extract`` and reduces it with scripts/reduce_bank.py. It removes the floating resistor bodies that Magic leaves, by putting their capacitors in series between their neighbours, joins each bias resistor's three drawn segments into one device, joins the four fingers of each switch into one four-finger device as the schematic has it, and moves the capacitance between a tank net and a supply or control line to ground. Couplings under an attofarad, most of them left by removing the bodies, go to ground at both ends, which leaves 683 of 1,628 and cut the CPU time of a tank run by about 14% without moving its frequency. signoff checks that this netlist matches the schematic, and it keeps 82% of Magic's wiring capacitance, the rest being the series combinations of the bodies' capacitors. In one transient at slow with the earlier 3.45 um plate, run outside CI while designing, it put band 0 39 MHz (0.45%) above Magic's own netlist and band 31 within 0.2 MHz, and a band run took about a twelfth of the time. The bank bench of signoff/cdac_bank.toml uses Magic's netlist as it is.

.. image:: plots/bank_layout.png

Phase detector and pump
-----------------------

refbuf squares the AC-coupled reference and flags a missing reference edge with a timer that does not use the oscillator. At each rising edge of ref a sample pulse copies a period ramp (four 13 fF cap_cmim units charged through 170 kOhm of rppd) onto a held capacitor of four units, and a restart pulse then empties the period ramp and a timer ramp of five units charged through an equal resistor. A two-stage comparator sets a sticky latch on gap when the timer passes the held voltage, and clear_gap holds the latch and the timer reset. Both ramps run the same curve through the same voltages, so the threshold is their capacitance ratio in reference periods, with the restart and the comparator's delay, whatever the resistor corner, supply and temperature. The refbuf bench drives ref_in with a 250 MHz source through 50 Ohm with one period stretched, and bisects the threshold in ten runs to 0.01 period (row gap_threshold, in the results); in runs outside CI it read 1.44 to 1.56 periods at the four crossings. gap comes up high from power-up, and the logic clears it before each window. The held voltage needs about 12 reference periods after the reference starts or returns before the threshold is under 1.8 periods. refbuf takes 0.183 mW at typ in the refbuf bench, of which the timer takes about 0.057 mW, and 0.18 mW in the power by block above. Mismatch was not run on the timer.

The PFD resets through a NAND of buffered copies of its flip-flop outputs and three inverters, the first two loaded by small nmos gates, so that the reset outlasts the pump's settling at every corner and follows the pump's speed. Both pump pulses then last 230 to 500 ps at lock over the corners, and the charge per unit phase error is Icp within 5%. The pfdcp bench drives the pfd from refbuf, loaded by the logic clock divider, and a fb source through 50 Ohm with real edges, into the pump and the loop filter. For pd_gain it holds vctrl at the corner's lock voltage with a source, steps fb from -50 to +50 ps at the pfd's pins in 25 ps steps, and divides the least-squares slope of the cycle-average current, times the 4 ns period, by the mean of the up and down currents with each switch held on. For pd_gain_span a second run steps fb from -350 to +350 ps in 50 ps steps, the excursion of a fractional mode, and the bench also prints the charge of each step and the least and greatest slope between neighbouring steps. Both runs begin with ten cycles one step below their first point, because the replica amplifier on the pump's dummy node rings for that long after the pfd is enabled. The static phase error is the offset of fb from ref at zero average pump current, and the spur comes from the ripple on vctrl at 250 MHz with Kvco at the lock point of the same corner. The window bench runs the wide flag with clear toggled as the logic toggles it, and its window is the smallest phase error, in 20 ps steps, that sets it with fb leading and with fb lagging. The project's rows wide_window_lead and wide_window_lag hold each to 300 to 500 ps, the 400 ps of the design within a quarter either way. The same bench gives the settling of bias_cgm and of the pump current after enable. It runs at the three corners only, because no mismatch row uses it.

Output buffer
-------------

outbuf resolves the asynchronous enable at 4 GHz and hands it to a flop at 8 GHz, whose slave steers a CML multiplexer.

.. code-block:: text

   tankp/tankn --+-- div2_cml --+-- cml2cmos --> div16_tspc
                 |              +-- div2_buffer (rail-to-rail 4 GHz) --+
                 |                                                     | 150 fF
   en --> two flops at 4 GHz (four latches, clocked through 150 fF) ---+--> sync
                 |
                 +-- 150 fF --> clock8: flop at 8 GHz (master, then slave) --> select of the gate
                 +-- 75 fF --> clock pair of the gate --> gate --> driver --> txclkp/txclkn

div2_buffer sits beside div2_cml and turns its outputs into a rail-to-rail 4 GHz clock, one chain an output so that div2_cml sees equal loads: a 2 um pair with a current-mirror load, an inverter held at its trip point behind its own capacitor, and a driver. The divider bench carries it with the flops' clock input as its load. The four latches of the two 4 GHz flops and the two latches of the 8 GHz flop are built as div2_cml's latches are: the clock devices are the tails, AC-coupled and biased from a scaled replica, so that two devices stand under each load at 1.14 V. The 4 GHz latches run on 2 um track devices with hold devices twice as wide, and the last is clocked through two RC sections of 1.2 kOhm, about 22 ps at fast. The 8 GHz flop's master tracks while clock8_p is high and closes as it falls, when the slave opens; clock8_p follows tankn. Master (1.8 um clock devices, 1.6 kOhm) and slave (3.8 um, 1 kOhm) share the clock gate area that the tank allowed one latch. The enable gate is a CML multiplexer on a 0.8 mA tail. Its 6 um select pair, on the slave's outputs, steers the tail into a clock pair while enabled and into a constant pair of 3 to 3.5 um devices while disabled, which pulls drive_p, so the output's two halves carry the same current. The slave changes only in the clock's low half, when both branches pull drive_p, so the gate makes no runt when the slave settles within that half. The clock pair takes the tank through 75 fF with 24 fF to ground, on a bias near 1 V from a replica of its devices. The driver is a 2 mA pair into 150 Ohm and the transmitter load.

The outbuf bench drives outbuf from the tank in the band nearest 8 GHz, and div2_cml from the same tank into div2_buffer, which drives divp and divn, and into cml2cmos loaded as div16_tspc loads it. The enable comes through the logic's two output inverters. A run of the chosen band measures the tank's settling, period and edges, and every later run starts from the same operating point, so its tank follows the same edges until its first event. The first event waits until the tank has settled and 2.5 ns more, and 5 ns at least. A grid run places 12 enable and 12 disable events over one period, and each event's phase is measured in its own run, at en against the tank's last rising zero crossing. The worst enable and the worst disable phases are then refined by bisection, one run a step of 5.2, 2.6 and 1.3 ps. The figures are the shortest of the first three pulses after each enable and of the last three before each disable, and the shortest pulse anywhere in a slot, in periods of the tank measured in the same run. The hand-off margin is the time from each zero crossing of the 4 GHz data (sync) at the 8 GHz flop's master to the master's next closing edge (setup) and from its last closing edge (hold), the least over all events. The swing ratio of a stage is its peak-to-peak swing while enabled and settled over twice its level while disabled and settled. The bench checks that the output toggles while enabled and stands still while disabled.

The outbuf bench's figures at the three corners are in the results above (Output buffer). In the CI run of the results, output_pulse is 0.4935 UI at typ, 0.4700 UI at slow and 0.4939 UI at fast against at least 0.45, the shortest pulse at slow being the first after enable. The 4 GHz data crosses 69.2 ps before the master closes at typ and 39.8 ps at slow, and 16.6 ps after it closes at fast, so the data edge moves by about 86 ps over the three corners and the flop takes it at every one. The enabled output's steady pulses lie within 0.4937 and 0.5069 UI (rows outbuf_duty_short and outbuf_duty_long). The driver swings 0.997, 1.041 and 0.984 of its DC level at 8 GHz (row outbuf_driver_swing), and outbuf takes 6.77, 5.10 and 8.77 mW, within its 12 mW budget (row outbuf_power).

The crossings below come from ``scripts/crossings.py --benches outbuf`` on commit cd4534b, whose outbuf is that of this tree, outside CI, at the four crossings of sweeps/crossings.toml, on a machine shared with ``make power`` and three single-corner outbuf runs. output_pulse is met at three crossings and missed at ss and -40 C (slow_cold) with 0.200 UI on disable and 0.332 UI on enable. There the 4 GHz data crosses 18.4 ps before the master closes with an edge of about 140 ps, the master is still near zero when it closes and regenerates little in its hold half, and the gate crosses up to 116 ps after the slave opens, past the half in which it may change (design notes, outbuf). The row stands in signoff/pending under its own key, since the crossings are not run in CI. The enabled output's steady pulses lie within 0.4918 and 0.5087 UI at all four. The hand-off and swing figures of the same runs are these:

.. list-table:: Hand-off into the 8 GHz flop's master at the crossings (outbuf bench, schematic, bank extracted, commit cd4534b)
   :header-rows: 1

   * - Crossing
     - data edge before the master closes (ps)
     - data edge after the master closes (ps)
     - gate's swing at 8 GHz over DC
     - driver's swing at 8 GHz over DC
     - shortest pulse on enable (UI)
     - shortest pulse on disable (UI)
   * - slow_cold
     - 18.4
     - 97.4
     - 1.129
     - 0.968
     - 0.3318
     - 0.1999
   * - fast_hot_low
     - 97.8
     - 27.2
     - 1.250
     - 1.138
     - 0.4952
     - 0.4963
   * - slow_fast_passives
     - 85.3
     - 37.8
     - 1.453
     - 1.309
     - 0.4970
     - 0.4978
   * - fast_slow_passives
     - 79.0
     - 45.4
     - 0.885
     - 0.830
     - 0.4936
     - 0.4943

.. include:: crossings_outbuf.rst

Crossings
---------

Except for the outbuf crossings in the Output buffer section and the vco bench's figures given in the next paragraph, the crossings below come from the tree before the PFD's reset delay, the larger pump current, the tank wiring in the vco bench, the model bench's drift and split loops, outbuf's retiming and its load on the tank, the pump's 53 base fingers, the pump's full-size dummy switches, the gap timer and the 3.25 um plate, and they were not run again on this tree. ``make crossings`` runs each block's shortest bench once, outside CI, at the four crossings of the specification's ranges that the three corners leave out: slow devices cold, fast devices hot at the low supply, and the passives' corners against the transistors' in both directions. It runs the vco, pfdcp, outbuf and model benches of sweeps/crossings.toml, which adds the four corners to signoff/txpll.toml, and the bank bench of sweeps/bank_crossings.toml, all on the extracted bank and without mismatch samples. The tables below are generated from that run, misses and failed runs included.

In that run every row was met at the four crossings except two. output_pulse missed at all four, from 0.070 UI at slow_fast_passives to 0.308 UI at slow_cold, with the first cut of outbuf; the Output buffer section above has the crossings of this tree's outbuf, which replace that table. The project's own band_step_largest read 50.0 MHz at slow_cold against 49 MHz, between codes 30 and 31 scaled to 8 GHz. The bank's unit plate is now drawn 4 um by 3.25 um instead of 3.35 um, and the vco bench of this tree at the four crossings (``scripts/crossings.py --benches vco``, schematic with the bank extracted, on commit 2788949, outside CI) reads a largest step of 47.82 MHz at slow_cold, 35.01 MHz at fast_hot_low, 34.93 MHz at slow_fast_passives and 44.57 MHz at fast_slow_passives, with the divider margin at 11.8, 15.5, 10.6 and 15.7% and the band overlap at 74.8, 78.2, 77.6 and 77.2%, all met; these figures replace the vco rows of the table below. The bank bench with the 3.25 um plate, run at the four crossings outside CI before commit 7595a91, reads a bank ratio of 2.886, 2.541, 2.509 and 2.938 in the same order, least at slow_fast_passives against 2.5.

The first pass at slow_cold read a 99 MHz step, because tanks that were still starting passed the vco bench's settling test, and the bench was mended as the design notes describe under Crossings. The table's vco rows come from the mended bench run again at all four crossings (``scripts/crossings.py --benches vco --merge``, on commit a5c1533), and its pfdcp, outbuf, model and bank figures from the whole ``make crossings`` run of commit 218b214, whose tank runs still started from a 10 mV kick. The divider search at slow_cold first failed on this tree, and the detector deck found no operating point there; both were mended as the design notes describe under Crossings before the run of 2788949.

.. include:: crossings.rst

Run time
--------

Each bench prints the CPU time of its parts, and the CPU table in the results gives each bench's CPU time at each corner. Each ngspice run uses one thread, each bench one process, and the flow two threads. The run of the results, on commit 72ceea5, took 201 CPU-minutes by its shell's count, and its benches printed 178.6 CPU-minutes and its faults 20.4 (pfdcp 49.0 with the span sweep in its ten samples, loop 46.9, vco 39.9, model 14.9, splits 8.7, outbuf 8.6, window 4.4, flow 4.1, refbuf 2.0; the split faults 12.8, the outbuf fault 7.4), over the 180 that a machine of 2 cores allows and the 150 that the run-time budget asks. The resistor splits now run as a bench of their own on which both pump faults are judged, which took the faults from 40.1 to 20.4 CPU-minutes, and the span sweep added about 17 CPU-minutes to the pfdcp bench. The run of commit 2788949 shared the machine with four vco bench runs at the crossings, and every bench, changed or not, took a quarter to a third more CPU time than in the run of 87265f5 on a quiet machine the hour before, whose simulations differ only in the divider bench's tank start and the detector decks' shunt: the benches took 169.9 CPU-minutes by their own figures against 132.5 (vco 46.4 against 36.7, pfdcp 30.9 against 26.2 with three corners and ten mismatch samples at typ, refbuf 1.7 against 1.3, window 4.4 against 3.1, outbuf 10.0 against 7.4, model 18.4 against 14.4, loop 53.8 against 40.1, logic 0.2 and flow 4.2 against 3.2), and the four planted faults 42.8 CPU-minutes against 33.0. The longest bench run, the vco bench at slow, took 18.9 CPU-minutes in the run of the results and 14.9 in the quiet run. refbuf's gap timer adds about 40 transistors to every deck that carries refbuf, which took the quiet run from the 139 CPU-minutes of ae41f74 to 167.

.. list-table:: Clean-clone runs of .ci/run
   :header-rows: 1

   * - Commit
     - Wall time (s)
     - CPU time (min)
     - Conditions
   * - 4d6a975
     - 1738
     - 124
     - the flow bench's script not yet committed, so the flow failed at once and the window bench had no row and was not run
   * - 218b214
     - 2567
     - 166
     - on a machine loaded by the crossings run and the whole transistor loop
   * - 2685785
     - 1960
     - 158
     - the run of the results, with no other work of this project on the machine
   * - a249439
     - not printed
     - 180.6 in the benches' own figures
     - failed, because the trim fault was judged on the bandwidth row, which it no longer moves; over the allowance
   * - 3e6a64c
     - 2129
     - 169
     - the settling run cut to 0.8 us, which put loop_gain_fit at fast at 0.8499
   * - bd8e64d
     - 2118
     - 166
     - with no other work of this project on the machine
   * - c692397
     - 2731
     - 217
     - failed: over the allowance with the whole outbuf in every tank deck, and bandwidth_drift_cold_hot at slow at 5.068 MHz
   * - ae41f74
     - 1746
     - 139
     - with no other work of this project on the machine but one ``make power`` run
   * - 7595a91
     - 1804
     - 149
     - failed: loop_gain_fit at fast 0.8474 against 0.85
   * - 87265f5
     - 2198
     - 167
     - with one divider bench run of this project beside it
   * - 2788949
     - 2724
     - 215
     - the run of the results, beside four vco bench runs at the crossings; over the allowance on that load
   * - cb5b266
     - 2459
     - 214
     - the same code as 2788949, with no other work of this project on the machine; outbuf, window and flow, whose simulations this tree did not change, took 38 to 47% more CPU time than in the run of 87265f5, so the machine itself was loaded; over the allowance on that load
   * - 787d2ab
     - 2982
     - 181
     - failed: the pfdcp bench's locked deck found no operating point at typ in mismatch sample 8; beside three development runs of this project of one or two simulations each
   * - a71d889
     - not printed
     - not printed
     - failed: the vco bench at slow passed signoff's 25-minute time-out on a machine loaded with about ten simulations; stopped in the faults
   * - a71d889
     - 2679
     - 201
     - beside one to three development simulations of this project for its first half hour and the start of the next clean-clone run for its last seven minutes; the benches printed 159.0 CPU-minutes and the faults 40.1 (vco 42.9, loop 47.6, pfdcp 32.1, model 17.8, outbuf 9.3, window 3.8, flow 3.7, refbuf 1.6, logic 0.2; the model faults 31.9 and the outbuf fault 8.0); over the allowance
   * - 72ceea5
     - 2131
     - 201
     - the run of the results, with the tail of the run of a71d889 beside it for its first seven minutes; over the allowance

The machine is shared with other work, and the CPU time of the same bench varies by up to a third from run to run with the load beside it. The quiet run of 87265f5 stayed within the 180 CPU-minutes that a machine of 2 cores allows, with 13 CPU-minutes to spare, and the run of the results did not, on a machine that also carried four crossing runs; the failed runs of a249439 and c692397 were over the allowance on their own. The rest of each run is the set-up, the bank's own configuration, the unit tests and the four faults, two of which rerun the model bench at every corner.

Open items
----------

Every row of the specification and of the project is met at the three corners in the CI run above, and the jitter is 0.238, 0.315 and 0.213 ps at typ, slow and fast with the shorter reset delay. output_pulse reads 0.4935, 0.4700 and 0.4939 UI at typ, slow and fast against at least 0.45, the enabled output's steady pulses lie within 0.4937 and 0.5069 UI, the driver swings 0.997, 1.041 and 0.984 of its DC level at 8 GHz, and outbuf takes 6.77, 5.10 and 8.77 mW. The fault planted in the slave's clock phases is caught at slow, where output_pulse falls to 0.343 UI, while typ and fast read 0.497 and 0.494 UI under it. One figure of the project's own list stays open: at the ss, -40 C crossing, outside CI, output_pulse reads 0.200 UI on disable (Output buffer). The 4 GHz data crosses only 18.4 ps before the 8 GHz master closes there, and five changes run at that crossing did no better than the kept gate (design notes, outbuf). It stands in signoff/pending under its own key with those figures. The largest band step at the slow and cold crossing reads 47.82 MHz against the project's 49 MHz (Crossings).

Of the rows that are met, lock_time_one_repeat reads 18.63 to 18.74 us against 20 us, phase_margin_drift_hot_cold 55.85 degrees at fast against 55, and bank_ratio at slow_fast_passives 2.509 against 2.5 (Crossings). loop_gain_fit reads 0.953, 0.975 and 0.908 at typ, slow and fast in this run, against 0.876, 0.929 and 0.863 with the half-size dummy switches: with the half-size dummy switches each pump source's node jumped by a switch drop whenever it was steered, and the transistor loop delivered 0.85 to 0.92 of the detector bench's charge per unit phase error; dummy switches as large as the output switches cure it (design notes, Loop bench). The same change moved the static phase error from 8 to 35 ps to 47 to 53 ps at the three corners, and to 40 to 60 ps over the mismatch samples in this run, against 100 ps, and the lock row's error with it, to 45 to 56 ps. Its cause is in the design notes (pfd and cpump).
