Design review
=============

The plan was reviewed before design work against the requirements and the plan alone. Each finding below was worked as a concrete case, and the plan was changed to the fix given. No limit was eased. The last column names the test or run that shows the fix.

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
     - model row vctrl_headroom at every corner; logic bench case count_edge with band steps of 35 and 55 MHz
   * - 2
     - Icp 300 uA, C2 2.2 pF and Kvco 300 MHz/V give 4.56 MHz of closed-loop bandwidth, not 3.9 MHz, because C2 and the peaking were left out.
     - serious
     - Icp 260 uA and C2 1.6 pF, from the full transfer function with half a reference period of sampling delay, give 3.90 MHz, 2.56 MHz unity gain and 60.6 degrees.
     - model rows bandwidth and phase_margin at every corner, from parameters measured at the corner
   * - 3
     - A strong-inversion constant-gm cell gives a loop gain of 0.76 at ss, wcs, -40 C and 1.37 at ff, bcs, 125 C, outside the 0.75 to 1.28 window.
     - serious
     - bias_cgm runs in weak inversion with an rsil resistor, so Icp follows kT/q over R_bias. A 3-bit pump trim is held at its middle code.
     - model rows bandwidth and phase_margin, own rows bandwidth_split_a and bandwidth_split_b with the trim search, and the same rows at the four corners of make crossings, passives against transistors among them
   * - 4
     - A top band 100 MHz short reads inside the old tolerance, so the loop closes on a rail and neither cal_fail nor lock rises. A stopped cnt_clk hangs the count handshake.
     - serious
     - cal_fail beyond 3 counts from 512 or without lock 512 logic cycles after closing. A missing acknowledge reads as a count of 0 after 32 logic cycles.
     - logic bench cases near_miss, unreachable_band and stopped_cnt_clk
   * - 5
     - The lock pin stays high through a reference loss, because the lock detector stops with clk_logic, and relock then measures 0 us.
     - serious
     - The lock pin is the lock flag gated by ref_lost, and ref_lost clears the lock detector.
     - model row relock; logic bench case reference_loss_in_lock
   * - 6
     - A reference dropout during a search window corrupts the count, and the fb-domain release of park can close the loop mid-search.
     - serious
     - A sticky loss-seen bit makes the sequencer repeat the window. Release of park and the PFD is gated by the sequencer's closed-loop state.
     - logic bench case reference_loss_in_search
   * - 7
     - The whole transistor loop deck, about 250 PSP devices for 400,000 steps, can pass the 30-minute run limit.
     - serious
     - The loop run is fixed at 1 us. The choice between the whole deck and the two-run form is made once per corner from a measured run time and recorded.
     - loop bench figure whole_deck_cpu_min_estimate, and the whole transistor deck run once at typical by make whole-loop, with its CPU time in the datasheet
   * - 8
     - An absolute 400 ps window on the widths of up and dn rejects a correct lock at the slow corner, where the reset delay alone reaches 300 to 375 ps.
     - minor
     - The window is judged on the difference of up and dn.
     - own rows wide_window_lead and wide_window_lag of the window bench at every corner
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
     - own rows drift_cold_to_hot and drift_hot_to_cold of the model bench, with the park voltage following temperature
   * - 12
     - The extracted bank never enters a gated row. Wiring that adds 18% to the tank capacitance at code 0 pulls the top frequency to 8.2 GHz while the vco rows, run on the schematic, still pass.
     - serious
     - A configuration of kind analog for cdac_bank with its ratio and resistance bench, and vco, model and loop benches that use the netlist extracted in the same run and fail without it.
     - signoff/cdac_bank.toml (DRC, LVS, extraction, row bank_ratio and the bank bench), and the layout key of cdac_bank in signoff/txpll.toml, whose vco, pfdcp, outbuf, model and loop benches simulate the extraction that ``make extract`` reduces; rows vco_low, vco_high and band_overlap
   * - 13
     - Icp is set by rsil and the filter resistor is rppd. The corners move both together, so the spread cancels. With rppd 10% high, rsil 10% low and Kvco 10% high the loop gain is 1.34, above 1.28, and the opposite case gives 0.74.
     - serious
     - Rows with rsil and rppd at opposite corners, and a rule that sets the pump trim per die from a measured rsil-to-rppd ratio.
     - own rows bandwidth_split_a, bandwidth_split_b, phase_margin_split_a and phase_margin_split_b of the splits bench, with the trim set by the on-die comparison
   * - 14
     - A registered clear cannot rise and fall within one clk_logic cycle, so a level-sensitive clear either holds wide low for good or misses one reference cycle in two, and lock can be declared at any phase error.
     - serious
     - pfd clears wide with a short pulse made from each edge of clear, and a set during that pulse wins. The logic toggles clear once every clk_logic cycle and reads wide just before.
     - pfdcp bench figures wide_0ps, wide_lead_100ps, wide_lag_100ps, wide_lead_520ps and wide_lag_520ps, with clear toggled as the logic toggles it; the ten-cycle loop run with the same clear waveform

Review of the first cut
-----------------------

The first transistor cut, with the loop locking at the three corners in its two-run form, was read as netlists and waveforms, its benches were read, and short runs were made at the typical and slow corners. Findings L1 to L10 are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the measured Icp (277, 237 and 348 uA), R_filter and Kvco at lock (353, 355 and 325 MHz/V) the bandwidth is 4.86, 4.68 and 5.07 MHz at typical, slow and fast, and 5.99 to 6.19 MHz with rsil 10% low and rppd 10% high.
     - serious
     - Icp at the middle trim code set from the measured Kvco at lock, the fast-corner rise of bias_cgm brought within 8%, and the trim set per die by an Icp x R comparison in cpump before the band search.
     - model rows bandwidth and phase_margin; own split rows; pfdcp figures loop_gain and icp_r_kohm_ua
   * - L2
     - Band 15 at typical falls 35 MHz from -40 C to 125 C, so with the code frozen the lock voltage rises 0.116 V and leaves 0.04 V of headroom at 1.14 V.
     - serious
     - The park voltage follows temperature at about +0.7 mV/K and equals vdd/2 at 42 C.
     - own rows drift_cold_to_hot and drift_hot_to_cold; pfdcp figure park_error_mv
   * - L3
     - The outbuf and divider benches drove the block with 0.4 V peak differential while the tank swings 0.80 to 1.07 V, so both unmet rows rested on the stand-in.
     - serious
     - Both benches are driven by a tank of vco_core, cdac_bank and coil at the corner.
     - rows output_pulse and divider_margin
   * - L4
     - The ten-cycle run judged a cycle by the PFD's pulse widths, so a pump with up and dn swapped read 0 faults, and only a lagging fb was tried.
     - serious
     - Each cycle is judged by the step of vctrl across it against the sign of the phase error, with a leading and a lagging fb.
     - row lock_cycles; tests/test_lock.py with a swapped pump
   * - L5
     - A clean CI run took about 150 CPU-minutes before the model, logic, flow, bank and faults were added.
     - serious
     - Pump currents by DC runs, two control points a band, shorter oscillator starts, a bisection for the divider limit, one process a bench, 180 CPU-minutes in all.
     - CPU time printed by each bench; run-time table of the datasheet
   * - L6
     - outbuf's shortest pulse was 0.106 UI at slow, because the last latch saw a small sinusoidal clock and switched over about 200 ps.
     - serious
     - A limiting clock stage for the last latch and the gate pair. None of the limiting clocks or later variants reached 0.45 UI at slow, and the first cut was kept (design notes, outbuf).
     - row output_pulse, still missed at typ and slow and listed in signoff/pending with its best figures
   * - L7
     - At slow the chain divided to 8.6 GHz only, because cml2cmos did not reach full swing and the first TSPC stage failed near 4.9 GHz.
     - serious
     - A full-swing converter and a faster first TSPC stage, measured with the tank's drive.
     - row divider_margin
   * - L8
     - An off bank cell held its plates at vdd while the tank swung them, so a thin-oxide switch saw 1.6 to 1.7 V from gate to drain.
     - serious
     - The off-plate bias is chosen so that no oxide exceeds the kit's rating over a cycle at the fast corner.
     - vco bench figures oxide_max_v and oxide_rating_v
   * - L9
     - With aligned inputs the up switch's gate was low for 24 ps against the down switch's 97 ps, so fb settled 25 ps late at typical and 47 ps at slow.
     - serious
     - Switch drivers sized for equal slews, park gating ahead of them, dummy switches as large as the output switches.
     - row static_phase_error
   * - L10
     - refbuf's self-bias moved the first reference edges by tens of ps, which alone could miss the 20% agreement.
     - serious
     - The phase step is applied after at least 50 ns of closed-loop running.
     - row model_agreement
   * - L11
     - The replica amplifier absorbed only 20 to 40 uA, so the dummy node railed whenever one source stayed on.
     - moderate
     - A class-AB replica amplifier that sinks and sources the whole Icp.
     - pfdcp figure updn_mismatch_pct; row model_agreement
   * - L12
     - The wide flag, an RC integrator against an inverter threshold, set only between 400 and 550 ps at slow.
     - moderate
     - A sampling detector on each output's exclusive pulse.
     - own rows wide_window_lead and wide_window_lag of the window bench at every corner
   * - L13
     - Kvco at lock came from a cubic through five points, which cannot follow the ripple of three varactor segments.
     - moderate
     - The slope at the lock voltage +-25 mV.
     - vco, pfdcp and model figures kvco_mhz_per_v
   * - L14
     - The vco bench fed vctrl through 6.7 kOhm with 5 fF on the node.
     - moderate
     - loop_filter on vctrl in the vco bench.
     - rows vco_low, vco_high and band_overlap
   * - L15
     - The tail mirror was 1 um by 0.13 um repeated 160 times with no gate filter.
     - minor
     - A longer mirror with a filtered gate.
     - row jitter, oscillator share of the noise budget
   * - L16
     - A 2.5 ps step gave 45 steps a cycle at 8.9 GHz and under 31 in the divider search.
     - minor
     - The step is set per run from its highest frequency.
     - every bench
   * - L17
     - Some unit tests could not fail, for twice the gain or for NaN edges.
     - minor
     - Tests with known answers that catch a factor of 2, and garbled inputs that must fail.
     - tests/
   * - L18
     - The vco, pfdcp and divider benches kept paths that put ideal sources in place of a missing block.
     - minor
     - Removed, so a missing block fails.
     - every bench

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wide flag made by letting each output, delayed by the window, sample the other is set in every cycle at zero phase error, because both outputs are reset after 150 to 300 ps.
     - serious
     - The flag is judged on each output's exclusive pulse, delayed by the window, clocking a flop that samples the same pulse.
     - window bench figures wide_0ps, wide_lead_100ps, wide_lag_100ps, wide_lead_520ps and wide_lag_520ps at every corner, and the rows on its window
   * - R2
     - A divider bench driven by the real tank cannot reach 1.1 times the tank's own highest frequency.
     - serious
     - The divider bench's tank has a smaller coil at the same Q.
     - row divider_margin
   * - R3
     - At 1.14 V with the park 58 mV above mid-range at 125 C and 40 MHz of search error at 250 MHz/V, 2 mV are left over the 0.10 V row.
     - serious
     - Kvco at lock held to 300 to 360 MHz/V, the park made vdd/2 plus the temperature term within +-10 mV, and the drift rows run with the measured Kvco.
     - rows vctrl_headroom, drift_cold_to_hot and drift_hot_to_cold
   * - R4
     - bank_ratio is a whole-bank figure, so binary cells at a ratio of 2.5 pass it while each carry step grows to 59 MHz.
     - serious
     - Every cell is built from repeated unit cells, and an own row holds the largest step between adjacent codes at 8 GHz to 49 MHz on the extracted bank.
     - 31 equal unit cells in the schematic and the layout; own row band_step_largest of the vco bench on the extracted bank, and the bank bench's unit ratio
   * - R5
     - 240 CPU-minutes on 2 cores take 120 minutes with perfect packing, at CI's limit.
     - serious
     - 180 CPU-minutes in all, no bench run over 25 minutes.
     - CPU time printed by each bench; run-time table of the datasheet
   * - R6
     - The 3-bit trim had nothing on the die to read, and with rsil at -14% and rppd at +10% Icp x R_filter is 1.28 at the middle code.
     - minor, serious with the kit's spreads
     - A copy of the trimmed pump current through an rppd replica of the filter resistor is compared with a fraction of vdd, and the sequencer sets the trim by successive approximation before the band search.
     - own split rows; logic bench case trim_search

Review of the first complete tree
---------------------------------

The tree with every block on transistors, the logic routed, the model bench and the drawn bank was run from a clean clone, and its figures were checked against the block runs they come from. Small-signal figures were fitted from the benches' own outputs, and cases were run that no bench of the project held. No limit was eased. Findings G1, G3, G4 and G7 are serious. A finding marked open is built by later work, and the row or case named is the one that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model's loop gain was the DC pump current, while pfd and cpump delivered 1.73, 1.56 and 2.02 times Icp per unit of phase error near lock at typical, slow and fast. The model fitted to the loop bench's step response wanted 1.45 to 1.52 times its gain, so the transistor loop ran at 5.1 to 5.8 MHz against the model's 3.3 to 3.9 MHz. The PFD reset through its reset gate alone, so the pump pulses near lock ended before the pump current had settled.
     - serious
     - The PFD's reset runs through a delay that outlasts the pump's settling at every corner. The model bench measures the charge per unit phase error at the lock voltage in its own command and uses it in place of the DC current, and the loop bench fits the model's gain to the transistor step response.
     - own rows pd_gain (pfdcp bench), loop_gain_fit and bandwidth_fit (loop bench) at every corner
   * - G2
     - The analog top put 10 fF of wiring on each tank node and the vco bench did not, so at slow the top's tank ran 33 MHz lower and the model's lock voltages, Kvco and headroom were not the top's.
     - moderate
     - One subcircuit, tank_wire in circuits/tank_wire.spice, is instanced by the top and by every bench that runs the tank.
     - vco, pfdcp, outbuf, model and loop benches
   * - G3
     - Bandwidth was judged at the calibration's lock voltage only, while Kvco fell from 316 to 191 MHz/V between 0.70 and 0.85 V at slow in band 16, so a lock the headroom row accepted gave 2.85 MHz.
     - serious
     - Bandwidth and phase margin are computed at the lock voltage of each drift case and of each code that the search can leave at each resistor split, with Kvco measured there. The cure for Kvco's fall is in S2.
     - own rows bandwidth_drift_cold_hot, bandwidth_drift_hot_cold, phase_margin_drift_cold_hot, phase_margin_drift_hot_cold and the split rows; the vco bench's Kvco sweep
   * - G4
     - The out-of-reach evidence for output_pulse held for the stacked retiming latch only, while div2_cml, with its clock devices as the latches' tails, divides to 9.98 GHz at slow.
     - serious
     - Built: the enable is resolved by two flops at 4 GHz, clocked from div2_buffer beside div2_cml, and one latch alone runs at 8 GHz. The latch and the gate are built as div2_cml's latches are, with the clock devices as their tails and the tank driving them through 150 fF. output_pulse is met at typical and fast and missed at slow, where the 4 GHz data reaches the latch at its closing edge, and it stands open.
     - row output_pulse at the three corners; the outbuf crossings page; fault outbuf_last_latch_phase
   * - G5
     - The outbuf bench sampled the enable at 12 phases placed from an interpolated band estimate, while the fast corner's margin was 0.023 UI.
     - moderate
     - Built: a run of the chosen band measures the tank's period and edges, the events are placed from them, and a grid of 12 enable and 12 disable phases is refined by bisection in steps of 5.2, 2.6 and 1.3 ps, one run a step. Each event's phase is measured in its own run, at en against the tank.
     - row output_pulse; outbuf bench figures worst_enable_phase_ui, worst_disable_phase_ui and placement_error_ps
   * - G6
     - The calibration model fixed the wide flag's window at 400 ps, while the window bench measures 350 to 450 ps over the corners.
     - minor
     - Lock, reference loss and relock are run with the window at 300 ps and at 500 ps, the ends of the window rows' range, and each row takes the worse.
     - rows lock_time, ref_loss_flag and relock; model bench figures lock_us_window_300ps and lock_us_window_500ps
   * - G7
     - A reference gap of 2 to 4 edges inside a search window, below the loss detector's 6 fb cycles, biased the count by about one count an edge, and the search ended on code 16 with a count of 509 where code 15 counts 512.
     - serious
     - Built: a window in which refbuf flagged a missing edge is measured again, once (S4).
     - logic bench cases gap_one_edge, gap_two_edges_at_close and gap_four_edges
   * - G8
     - With cnt_clk starting 16.5 us after reset, the partly counted window passed the final count check on code 0, and only the lock timeout raised cal_fail.
     - moderate
     - Built: a window in which the counting clock did not run from its start is measured again, once (S4); a counting clock that starts late now fails the count check after the search rather than the lock timeout.
     - logic bench case count_clock_late_start

Review of the plan as changed after the first complete tree
-----------------------------------------------------------

The plan as changed by G1 to G8 was read against the specification, the locked limits and the tree's results, with two small estimates, the loop's transfer function and a one-pole model of the output's first pulse. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The phase detector's share was not in the loop-gain budget. At slow, split a read 3.064 MHz with the DC current, so a detector at 0.90 Icp gave about 2.8 MHz.
     - serious
     - The detector is held to Icp within 5%, and the window of 0.75 to 1.28 on the loop gain is shared by Kvco over the lock range, Icp x R after the trim (3%) and the detector (5%). Icp at code 4 is set from the measured gain so that the bandwidth sits at 3.5 to 4.5 MHz at the corners.
     - own rows pd_gain and the split rows
   * - S2
     - A varactor segment tapped near 0.85 vdd cannot hold Kvco at the top of the lock range, because a segment's slope peaks near its tap less about 0.5 V.
     - serious
     - The tap is withdrawn. The Kvco sweep at slow peaks at 347 MHz/V near 0.61 V and falls to about 240 MHz/V at both ends of 0.35 V to vdd - 0.35 V, and at typical and fast it falls further at the bottom of the range, so a top segment would not cure it. The loop gain is instead centred on the measured spread: the pump's sources carried 57 base fingers against the comparison copy's 25, which lifted the trimmed Icp about 10%. Since outbuf's retiming added its load to the tank they carry 53, about 5% above the design value (design notes, pfd and cpump).
     - own rows bandwidth_drift_cold_hot, bandwidth_drift_hot_cold and their phase margins; vco bench figures kvco_sweep_min_mhz_per_v and kvco_sweep_max_mhz_per_v
   * - S3
     - The first pulse after enable stays short whatever the latch does, because the disabled driver rests at its full DC level while it swings 398 mV at typical and 337 mV at slow at 8 GHz.
     - serious
     - Built: the enable gate is a CML multiplexer whose clock pair carries the gate's whole DC tail, so the gate's swing at 8 GHz reaches its disabled level. In the outbuf bench outside CI the driver swings 1.10 of its DC level at slow, and the disabled output rests 0.14 V from zero against 0.31 V of swing there.
     - own rows outbuf_driver_swing and outbuf_power; outbuf bench figures drive_swing_ratio and out_swing_ratio
   * - S4
     - Repeating a window without bound breaks the failure path and the lock time, and the loss detector on fb cannot see a gap of one edge.
     - serious
     - Built: refbuf flags a missing edge with an RC timer of its own, its threshold 1.50, 1.55 and 1.44 reference periods at typ, slow and fast in runs outside CI; a window is repeated at most once, and the start-up wait is 256 logic cycles.
     - logic bench cases gap_two_windows, gap_same_window_twice and stopped_count_clock; own rows gap_threshold and lock_time_one_repeat
   * - S5
     - The divided clock for outbuf's first resolution has no safe source.
     - moderate
     - Built: div2_buffer beside div2_cml, about 0.8 mA, turns its outputs into a rail-to-rail 4 GHz clock, one chain an output, and the divider bench carries it. Its first cut with 4 um pairs cut the divider margin at slow to 4.8%, and its pairs are now 2 um. The outbuf bench prints the hand-off margin at every corner and crossing.
     - row divider_margin; outbuf bench figures handoff_setup_ps and handoff_hold_ps

Review of the tree with the gap flag
------------------------------------

The tree with the PFD's reset delay, the gap flag, the repeated window and the enable resolved at 4 GHz was run from a clean clone on a quiet machine, every figure of its README was compared with that run, and cases were run at the kit's process skews and on a changed copy that no bench of the project holds. No limit was eased. Findings T1, T2 and T4 are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - CI took 193 CPU-minutes on a quiet machine of 8 cores (loop 46, vco 42, model 17 with 31 more in the two faults that rerun it, pfdcp 30 with its ten samples, outbuf 9 with 8 more in its fault), over the 180 that a machine of 2 cores finishes within CI's 120 minutes.
     - serious
     - Open: the benches are to be brought to at most 150 CPU-minutes before the fractional mode adds its own, with no row, corner, sample or fault dropped and no fewer steps a cycle, and each fault aimed at the shortest bench that shows its row.
     - CPU time printed by each bench; the datasheet's run-time table
   * - T2
     - At sf, 1.26 V, -40 C, bcs passives, the pfdcp bench's locked deck and the loop bench's settling deck find no operating point, and every node of refbuf reads NaN. The detector decks were mended for the same failure at ss and -40 C by a shunt on every node.
     - serious
     - Built: refbuf bleeds a few nA from its held node and its comparator's mirror, and div2_tspc keeps q with a weak keeper, so every deck that carries refbuf converges at fs and sf at both ends, at the crossings and at the three corners without shunts, and the detector decks lost theirs. Open: the divider, transistor-loop and noise-stage decks keep a shunt for div16_tspc's and the converter's dynamic nodes (signoff/pending, deck_shunts).
     - one operating point of each deck at fs and sf, 1.14 V and 125 C and 1.26 V and -40 C, outside CI, recorded in the datasheet
   * - T3
     - The pump is on for 540 to 1080 ps at lock, and it gives 0.40, 0.56 and 0.27 ps of the 0.42, 0.58 and 0.32 ps of jitter at typical, slow and fast. With the reset delay's gate loads at minimum size the pulses are 295 and 328 ps at typical, pd_gain 1.035 and the spur -57.5 dBc.
     - moderate
     - Built: the reset delay's gate loads are 0.3 by 1 um, the shortest tried that holds pd_gain at fast. The pulses at lock last 231 to 501 ps over the corners, pd_gain reads 1.002 to 1.028 and the gain over -350 to +350 ps 1.002 to 1.008, and the jitter at slow falls to 0.315 ps in runs outside CI. The static phase error's cause is in the design notes.
     - rows pd_gain, pd_gain_span, jitter and ref_spur; pfdcp bench charge against phase error at each corner
   * - T4
     - At slow the enabled output's high pulses are 0.424 UI in steady state (the lows 0.579), because it swings about a zero 30 mV above its centre, and 0.390 UI at ss, 125 C, bcs passives. The hand-off into the one 8 GHz latch has 0.4 ps of margin at ss, -40 C and none at ss, 125 C, bcs passives, where the first pulse after enable falls to 0.10 and 0.08 UI. The disabled output rests at -0.2 V, further from zero than its 0.145 V of swing at 8 GHz.
     - serious
     - Built: the enable gate is a CML multiplexer whose select pair steers one DC tail into the clock pair or into a constant pair, so both halves of the output carry the same current, and a flop at 8 GHz takes the hand-off, its master closing where the slave opens. In the crossings run of cd4534b and the outbuf bench runs of the same circuits the steady pulses lie within 0.4918 and 0.5087 UI, the driver swings at least 0.83 of its DC level, and the disabled output rests nearer zero than its swing at 8 GHz; output_pulse reads 0.470 UI or more at the three corners and three crossings. Open: at ss and -40 C the data crosses 18.4 ps before the master closes and output_pulse reads 0.200 UI (signoff/pending).
     - rows output_pulse, outbuf_duty_short, outbuf_duty_long and outbuf_driver_swing at every corner; the outbuf crossings table in the datasheet
   * - T5
     - The README's paragraph on the open rows gave the slow and cold crossing's band step as 50.0 MHz in signoff/pending, while the datasheet gave 47.82 MHz with the row off the list.
     - minor
     - Built: the paragraph is written from this tree's own figures and pending list.
     - README

Review of the plan for the fractional mode and the enable's re-plan
-------------------------------------------------------------------

The plan's section on the fractional mode and the re-planned outbuf row were read with the circuits, the logic and the design notes, and worked with NumPy models of the loop, the modulator and the jitter that reproduce the plan's typical figures. No limit was eased. A finding marked open is built by later work, and the row, case or run named is the one that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An offset of 0.11 Icp holds a mean phase error of 440 ps, while the lengthened window's short end was set at the excursion plus 200 ps (535 ps). The phase error then runs from about 190 to 690 ps, the wide flag sets in 30 to 32% of logic cycles, and only 4 to 55% of lock timeouts hold 32 clean cycles.
     - serious
     - Open: the fractional window's short end is to exceed the mean phase error plus the excursion about the mean plus 200 ps (500 ps without an offset, about 950 ps with 0.11 Icp), and matched currents without an offset are preferred.
     - fractional lock time; window rows at each corner in fractional mode
   * - F2
     - A third pole of 1 kOhm and 2 pF hangs C3 on vctrl in the loop's band, so the phase margin falls to 48.6 to 49.5 degrees over loop gains of 0.75 to 1.28.
     - serious
     - Open: R3 10 kOhm and C3 0.2 pF give the same 80 MHz pole with at least 55.7 degrees, and the loop-gain window, 0.73 to 1.23 with the pole, is re-centred in the model.
     - bandwidth and phase margin rows in both modes
   * - F3
     - Phases from TSPC stages on div2_cml's master and slave outputs are 0, 62.5, 250 and 312.5 ps, not 125 ps apart, which adds about 31 ps rms of unshaped error. The ratio with 125 ps steps is N + F / 65536, and the final check at 512 plus or minus 3 rejects 8.20 GHz (525 counts).
     - serious
     - Open: the four phases are to come from one master-slave divider on the converter's 4 GHz output with no further load on div2_cml, and the search and the final check are to use the target 16 (N + F / 65536).
     - divider bench; logic bench cases at 7.80, 7.90 and 8.20 GHz
   * - F4
     - Both outbuf options of the re-plan were already measured short: the flop on the 8 GHz clock gave 0.481, 0.430 and 0.484 period and 12.5 mW at fast, and a tank-following CML 4 GHz clock gave 0.22 period at typical. The flop's 0.430 at slow is the enabled output's own duty cycle (T4).
     - serious
     - Built: the master latch at 8 GHz stands before the gate's latch within the clock gate area that the tank allowed the one latch, and the four 4 GHz latches run on 2 um tails, so outbuf takes 8.77 mW at fast in the outbuf bench. The tank-following CML clock was not used, and div2_cml carries no further load. The duty cycle is T4's.
     - rows output_pulse and outbuf_power; outbuf bench figures handoff_setup_ps and handoff_hold_ps at every corner and crossing; fault outbuf_last_latch_phase
   * - F5
     - The modulator's own sequence shows every ratio only after 2,541 to 19,295 fb cycles, and at 1/256 the +4 offset never appears in 40,000, so counting it on transistors takes at least 420 CPU-minutes a corner. The flow's 250 MHz constraint checks 4 ns, while the shortest fb period is 3.4 ns.
     - serious
     - Open: the divider bench is to start the modulator from a state whose sequence holds all nine ratios within about ten fb cycles and count 12 fb cycles after warm-up, and the flow is to constrain fb at 3.4 ns.
     - divider bench; flow rows for the fb domain
