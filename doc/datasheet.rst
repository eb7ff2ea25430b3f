TX PLL datasheet
================

The PLL multiplies a 250 MHz reference by 32 to give the 8.000 GHz clock of a half-rate 16 Gb/s transmitter lane on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump loop around a complementary LC oscillator, tuned coarsely by a 5-bit segmented switched-capacitor bank (seven thermometer cells of 4C and binary cells of 2C and C) and finely by a segmented MOS varactor. At start-up the control logic parks the control voltage, trims the pump current against an on-die replica of the filter resistor, picks the bank code by a binary band search that counts divided oscillator cycles, and then closes the loop.

Every figure on this page comes from one ``signoff run signoff/txpll.toml`` of this tree in ``.ci/run`` on a clean clone, on 22 December 2026, unless it names another run, and the tables say where it comes from. The bank is the one drawn block. Its own figures come from its extracted layout in ``signoff run signoff/cdac_bank.toml`` of the same CI run. Every bench that runs the tank simulates the extracted bank with the other blocks as schematics with estimated wire loads, and the model's rows come from the phase-domain model with parameters that the same bench measured that way at the same corner.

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

Control logic
-------------

The control logic is the SystemVerilog module txpll_ctrl in rtl/txpll_ctrl.sv, with its timing in the package txpll_pkg (rtl/txpll_pkg.sv). It runs on three clocks that enter as input ports: clk_logic for the sequencer, the searches, the lock detector and the registers, cnt_clk for the band-search counter, and fb for the reference-loss detector. Every flip-flop has an asynchronous reset, and each clock domain leaves reset two of its own clock cycles after rstb rises.

After reset the logic calibrates on its own. It holds the band code at 16, parks the control voltage, holds the PFD reset and enables the bias, then waits for the bias and the oscillator to start. It sets the pump trim by three comparisons and searches the band code over six counting windows, as described below. It then releases park, enables the PFD and waits for lock. In the logic bench, with band tables shaped like those of the three corners, lock is reached 17.6 to 17.7 us after reset.

The pump trim is set by successive approximation from code 4. Each comparison holds trim_check high for 16 cycles and reads the synchronised trim_high at its end, and a high result clears the bit under trial. The band search decides the five code bits from the most significant one. Each trial code is applied for 16 cycles, and both edges of cnt_clk are then counted over 256 cycles, which gives 512 counts at 8.000 GHz. A count above 512 keeps the bit, because a higher code adds capacitance and lowers the frequency. A sixth window measures the code on the other side of the crossing from the fifth trial, and the code whose count is nearer 512 is kept, a tie going to the code of the sixth window. The counter saturates, and its count is read through a request and acknowledge pair once it has stopped. An acknowledge that is missing for 32 cycles reads as a count of 0.

Calibration fails when the final count lies more than 3 counts from 512, or when lock is not declared within 512 cycles of closing the loop. cal_fail is then set and the loop stays parked with the PFD held reset until the calibration is started again. Lock is declared after 32 clean clk_logic cycles in a row and dropped on any cycle in which wide was set. The logic toggles clear once each clk_logic cycle and samples wide at the same edge.

The reference-loss detector samples a reference/4 toggle on fb and flags a loss when the toggle has not moved for 6 fb cycles, which the logic bench measures at 7.2 reference periods after the first missing edge. While the reference is missing the codes stay frozen, park is high, the PFD is held reset and the lock pin is low. When the toggle has kept moving for 8 fb cycles, ref_lost falls. If the loop had been closed, park is released, the PFD is enabled and the loop relocks from mid-range, 0.72 us after the return in the logic bench. The lock timeout then starts again. A loss during the trim or band search repeats the comparison or window that it interrupted.

Setting CTRL.manual_band before the calibration starts skips the band search and the count check, and the band code then follows BAND.override whenever no search is running. Setting CTRL.trim_override skips the trim search and drives trim from CTRL.trim_value. Clearing CTRL.enable turns the bias off, parks the loop and clears lock, and setting it again restarts from the start-up wait. Writing 1 to CTRL.start repeats the calibration from the trim search, and is ignored during the start-up wait and while the logic is disabled. Register writes in the first two clk_logic cycles after rstb rises are lost, because the register block is still held in reset.

.. list-table:: Timing of the control logic
   :header-rows: 1

   * - Parameter
     - Value
   * - start-up wait (StartupCycles)
     - 448 clk_logic cycles, 3.58 us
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

Loop
----

The loop filter is a series rppd resistor of 6.7 kOhm and cap_cmim C1 of 28 pF, with C2 of 1.6 pF across. The pump current at trim code 4 is set so that Icp x R x Kvco at lock equals 260 uA x 6.7 kOhm x 300 MHz/V at the typical corner with the measured Kvco, which gives about 232 uA. bias_cgm runs in weak inversion with a resistor of about four fifths rsil and one fifth rppd, so Icp x R_filter follows the process and temperature corners within a few percent. rsil and rppd come from different process steps, so before the band search the logic trims the pump by three comparisons of a copy of the trimmed current through a replica of the filter resistor against a fraction of vdd. The model bench runs the same rule at the two resistor splits (rsil and rppd at opposite ends of their spread).

With the design values (``python -m model.loop``, model) the loop has 2.56 MHz of unity-gain frequency, 3.90 MHz of closed-loop bandwidth, 60.6 degrees of phase margin and 1.9 dB of peaking, from the full transfer function Icp Kvco Z(s) / (N s) with C2 and half a reference period of sampling delay. The measured figures at each corner follow. The first table holds every row of the specification and of the project's own configuration, with its limit and the bench that judges it, and the others hold each bench's figures. The model bench's rows come from the model with parameters measured at the same corner, and every other figure from the schematic, with the extracted bank wherever the tank runs.

.. include:: figures.rst

Model bench
-----------

The model bench measures the pump's up and down currents by DC runs over the control range at the trim code that the on-die comparison and the logic's search choose, the filter by AC runs, the park voltage, the bands that the search visits at the park voltage and Kvco as the slope at the lock voltage +-25 mV. The time-domain model then runs from reset through the start-up wait, the trim search, the six counting windows and the lock detector with the logic's own timing, read from rtl/txpll_pkg.sv, and gives the lock time, the reference-loss flag time and the relock time. The control-voltage headroom is the worst distance from either end of 0.25 V to vdd - 0.25 V that the counted search can leave, with the count's quantisation and the tie rule. The drift rows calibrate at one temperature end at 1.14 V and measure the lock voltage at the other with the same code.

The jitter is an estimate from simulated device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The pump, filter, reference buffer and dividers are taken from ``.noise`` at their bias points (each divider and buffer stage held at its switching point, its noise over its slew), and the oscillator from its impulse sensitivity, found from 20 small charge kicks in one transient, with its device noise from ``.noise`` at eight points along the cycle. Each source is shaped by the closed loop with the measured parameters and integrated from 10 kHz to 100 MHz. The reference's own noise is taken as a floor of -150 dBc/Hz and stated apart.

.. image:: plots/phase_noise.png

Loop on transistors
-------------------

The loop bench runs in the two-run form at every corner, because the whole transistor deck for 1 us is estimated at well over an hour of CPU a corner from the ten-cycle run's time, over the 30 minutes that allow it. The choice is made from that estimate and printed as loop_form.

The settling run has refbuf, pfd, cpump, loop_filter and bias_cgm on transistors, and the oscillator and dividers as a phase integrator fitted at the corner from the model bench's measurements. It runs closed for 160 ns, so that refbuf's self-bias has settled, and the reference's edges are then delayed by 300 ps. The largest phase error over the last 20 reference cycles of 1 us is the lock error, and the largest difference between the run's phase response and the model's with the same parameters, as a share of the step, is the model's agreement. The ten-cycle run has every analog block on transistors, with the transmitter load and clear toggled once each clk_logic cycle as the logic does. It starts in lock, with fb lagging for five cycles and then leading for five, and each cycle is judged by its count of 32 tank cycles and by the step of vctrl across it against the sign of the phase error.

.. image:: plots/lock_transient.png

Oscillator and bank
-------------------

The vco bench runs every band at 0.25 V and vdd - 0.25 V through the loop filter, with the tank loaded by div2_cml and outbuf into the transmitter load, and searches the divider chain's highest working input with a tank whose coil is 0.78 of the inductance at the same Q. Band overlap is the top of the lower band less the bottom of the upper band, over the larger of the two spans. The off bank cells hold their plates at 0.8 vdd, so that no thin oxide sees more than the kit's 1.65 V rating for sg13_lv devices (SG13G2 Process Specification, sections on the NMOS and PMOS devices) over a cycle. The coil's pi model has a Q of 11.0 at 8 GHz and 0.55 nH.

.. image:: plots/tuning_curves.png

The bank is 31 equal unit cells, four on each thermometer line t0 to t6, two on b1 and one on b0, so that every cell has the unit's ratio. A unit is two cap_cmim plates of 4 um by 3.35 um with their top plates on the tank, an sg13_lv_nmos switch of 8 um in four fingers between the bottom plates, two rhigh bias resistors of 50 kOhm from the bottom plates to a local bias node, and a minimum inverter that pulls that node to vss when the cell is on and to the shared off-plate level of 0.8 vdd when it is off. The off-plate level comes from an rhigh divider held by a 0.15 pF cap_cmim.

``layout/cdac_bank.py`` draws the unit once from the kit's parametric cells and places it 31 times in three columns of eleven rows, the middle column mirrored, with the divider in the two free slots (``make layout`` writes build/gds). Each unit is mirror-symmetric about its vertical axis, with the outp plate and its TopMetal1 bus on the left and the outn plate and bus on the right, so that the two tank nets see the same wiring and their buses never run side by side. The control lines run on Metal4 across the rail band of each row. ``signoff run signoff/cdac_bank.toml`` passes DRC with the kit's deck, matches the bank and the unit by LVS, extracts them for capacitance, and runs the bank bench on the extracted netlists at the three corners. It also plants a switch whose a side is left unconnected, which LVS catches. The bank bench drives each side of the bank with half of a 1 V test signal at 8 GHz about mid-supply and reads the differential capacitance and parallel resistance with every cell on and every cell off, and those of one unit cell.

The other configuration's benches simulate the extracted bank. ``make extract`` takes Magic's netlist from ``signoff extract`` and reduces it with scripts/reduce_bank.py. It removes the floating resistor bodies that Magic leaves, by putting their capacitors in series between their neighbours, joins each bias resistor's three drawn segments into one device, joins the four fingers of each switch into one four-finger device as the schematic has it, and moves the capacitance between a tank net and a supply or control line to ground. signoff checks that this netlist matches the schematic, and it keeps 82% of Magic's wiring capacitance, the rest being the series combinations of the bodies' capacitors. In one transient at slow with the earlier 3.45 um plate, run outside CI while designing, it put band 0 39 MHz (0.45%) above Magic's own netlist and band 31 within 0.2 MHz, and a band run took about a twelfth of the time. The bank bench of signoff/cdac_bank.toml uses Magic's netlist as it is.

.. image:: plots/bank_layout.png

Phase detector and pump
-----------------------

The pfdcp bench drives the pfd from refbuf, loaded by the logic clock divider, and a fb source through 50 Ohm with real edges, into the pump and the loop filter. The static phase error is the offset of fb from ref at zero average pump current, and the spur comes from the ripple on vctrl at 250 MHz with Kvco at the lock point of the same corner. The wide flag is run with clear toggled as the logic toggles it, and its window is the smallest phase error, in 20 ps steps, that sets it.

Output buffer
-------------

The outbuf bench drives outbuf from the tank in the band nearest 8 GHz, and toggles en through two logic inverters at twelve offsets over one period for both enable and disable, into the transmitter load. Pulse widths are in periods of the measured tank frequency.

Run time
--------

Each bench prints the CPU time of its parts, and the CPU table of the figures above gives each bench's CPU time at each corner. Each ngspice run uses one thread and each bench one process. In the same run the benches took 123 CPU-minutes in all: vco 27.0, pfdcp 39.1 (three corners and ten mismatch samples at typ), outbuf 3.6, model 20.1, loop 32.8 and logic 0.1. The four planted faults rerun their rows at every corner. The whole of ``.ci/run`` took 2049 s of wall time on 8 cores and 169 CPU-minutes, set-up, layout, extraction, the bank's own configuration, unit tests and faults included, within the 180 CPU-minutes that a machine of 2 cores allows. The extracted bank costs the tank benches up to half again of their time with the schematic bank, so little is left of that allowance. Two later clean-clone runs of the same design took 144 and 182.5 CPU-minutes, the second over the allowance, so the CPU time of the tank benches still has to come down. The longest bench run took 11.6 CPU-minutes (the loop bench at typ). The machine was shared with other work, so these times vary by about 10% from run to run.

The loop bench's whole transistor deck for 1 us was not run. From the ten-cycle run's CPU time it is estimated at 82 to 89 CPU-minutes a corner in this run, and the two-run form serves in its place.

Not done yet
------------

Every row that is not met and every part that is not built stands in signoff/pending with its reason. The logic's OpenROAD flow, the crossings of process, supply and temperature and the whole transistor loop for 1 us are among them.
