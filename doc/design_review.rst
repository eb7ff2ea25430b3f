Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was worked as a concrete case, and the plan was changed to the fix given. No limit was eased. The last column names the test or run that shows the fix, or says that it is not built yet; every row marked so stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One count of cnt_clk over 256 logic cycles is 31.25 MHz, against band steps of 40 to 49 MHz. With a 55 MHz step and 250 MHz/V the search can leave vctrl 0.235 V from mid-range, which leaves 0.085 V of headroom at 1.14 V.
     - serious
     - Both edges of cnt_clk are counted (512 counts at 8 GHz, 15.6 MHz a count). A sixth window measures the neighbouring code and a tie goes to the neighbour, so the worst offset is 40 MHz, or 0.16 V.
     - not built yet (model row vctrl_headroom, logic bench case at a count edge)
   * - 2
     - Icp 300 uA, C2 2.2 pF and Kvco 300 MHz/V give 4.56 MHz of closed-loop bandwidth, not 3.9 MHz, because C2 and the peaking were left out.
     - serious
     - Icp 260 uA and C2 1.6 pF, from the full transfer function with half a reference period of sampling delay, give 3.90 MHz, 2.56 MHz unity gain and 60.6 degrees.
     - model/loop.py (``python -m model.loop``), tests/test_model.py; the model rows bandwidth and phase_margin are not built yet
   * - 3
     - A strong-inversion constant-gm cell gives a loop gain of 0.76 at ss, wcs, -40 C and 1.37 at ff, bcs, 125 C, outside the 0.75 to 1.28 window.
     - serious
     - bias_cgm runs in weak inversion with an rsil resistor, so Icp follows kT/q over R_bias. A 3-bit pump trim is held at its middle code.
     - pfdcp bench figure icp_r_kohm_ua at typical; the crossings are not run yet
   * - 4
     - A top band 100 MHz short reads inside the old tolerance, so the loop closes on a rail and neither cal_fail nor lock rises. A stopped cnt_clk hangs the count handshake.
     - serious
     - cal_fail beyond 3 counts from 512 or without lock 512 logic cycles after closing. A missing acknowledge reads as a count of 0 after 32 logic cycles.
     - not built yet (logic bench cases)
   * - 5
     - The lock pin stays high through a reference loss, because the lock detector stops with clk_logic, and relock then measures 0 us.
     - serious
     - The lock pin is the lock flag gated by ref_lost, and ref_lost clears the lock detector.
     - not built yet (model row relock, logic bench case)
   * - 6
     - A reference dropout during a search window corrupts the count, and the fb-domain release of park can close the loop mid-search.
     - serious
     - A sticky loss-seen bit makes the sequencer repeat the window. Release of park and the PFD is gated by the sequencer's closed-loop state.
     - not built yet (logic bench case)
   * - 7
     - The whole transistor loop deck, about 250 PSP devices for 400,000 steps, can pass the 30-minute run limit.
     - serious
     - The loop run is fixed at 1 us. The choice between the whole deck and the two-run form is made once per corner from a measured run time and recorded.
     - loop bench figure whole_deck_cpu_min_estimate, and the CPU time of each bench at typical in the datasheet
   * - 8
     - An absolute 400 ps window on the widths of up and dn rejects a correct lock at the slow corner, where the reset delay alone reaches 300 to 375 ps.
     - minor
     - The window is judged on the difference of up and dn.
     - pfd wide detector; its threshold at typical is in the datasheet
   * - 9
     - pfd had no port for the window, and a flag updated every reference cycle but read on clk_logic is seen only every other cycle.
     - minor
     - pfd has a sticky wide output and a clear input.
     - circuits/pfd.spice, circuits/txpll.spice
   * - 10
     - The band step of 35 to 55 MHz contradicts the coverage, since the step grows as f cubed.
     - minor
     - The step is stated at 8 GHz (40 to 49 MHz), and the varactor span as at least 3 times the bank unit's step.
     - vco bench figures band_step_mhz_NN and varactor_span_mhz_NN

Second review
-------------

The cases below were found by reading the plan and the specification, with nothing simulated, and all four hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Calibrated at -40 C with the lock point 0.16 V from mid-range, a lane that warms to 125 C moves the varactor's curve by 0.12 to 0.17 V, and vctrl can leave the pump's range. Nothing recalibrates, and every row calibrates and measures at one temperature.
     - serious
     - A row that calibrates at each temperature end and holds lock at the other with the same code. The drift is to be budgeted in the varactor span, or the park voltage made to follow temperature.
     - not built yet (pending drift_relock)
   * - 12
     - The extracted bank never enters a gated row. Wiring that adds 18% to the tank capacitance at code 0 pulls the top frequency to 8.2 GHz while the vco rows, run on the schematic, still pass.
     - serious
     - A configuration of kind analog for cdac_bank with its ratio and resistance bench, and vco, model and loop benches that use the netlist extracted in the same run and fail without it.
     - not built yet (pending cell_cdac_bank_layout, config_cdac_bank_analog)
   * - 13
     - Icp is set by rsil and the filter resistor is rppd. The corners move both together, so the spread cancels. With rppd 10% high, rsil 10% low and Kvco 10% high the loop gain is 1.34, above 1.28, and the opposite case gives 0.74.
     - serious
     - Rows with rsil and rppd at opposite corners, and a rule that sets the pump trim per die from a measured rsil-to-rppd ratio.
     - not built yet (pending resistor_split)
   * - 14
     - A registered clear cannot rise and fall within one clk_logic cycle, so a level-sensitive clear either holds wide low for good or misses one reference cycle in two, and lock can be declared at any phase error.
     - serious
     - pfd clears wide with a short pulse made from each edge of clear, and a set during that pulse wins. The logic toggles clear once every clk_logic cycle and reads wide just before.
     - circuits/pfd.spice; the transistor pfd driven by the logic's clear waveform is not run yet (pending wide_clear_transistors)
