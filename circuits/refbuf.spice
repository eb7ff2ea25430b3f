.subckt refbuf ref_in ref gap clear_gap vdd vss

* input coupling
* ac coupling lets a sine or a square of any offset reach the inverter's own trip point
xcc ref_in input cap_cmim w=20u l=20u $ 0.6 pf, far above the gate it drives
xrf input first vss rppd w=0.5u l=19u b=0 $ 10 kohm, settles the bias within a few reference periods

* self-biased first stage
xmp1 first input vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, it conducts class-a current at its trip point
xmn1 first input vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* squaring chain
xmp2 second first vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ restores full swing
xmn2 second first vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 third second vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn3 third second vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp4 ref third vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ fanout of two and a half, edges under 40 ps into the load
xmn4 ref third vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* sample and restart pulses
* a slow stage sets each width and a fast one squares it, so both pulses reach the rails at the slow corner
xmt1p tap1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, the timer's only load on ref
xmt1n tap1 ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, the timer's only load on ref
xmt2p tap2 tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and narrow, with xct2 sets the sample width
xmt2n tap2 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, it acts on the falling edge of ref only
xct2 tap2 vss cap_cmim w=1.8u l=1.8u $ 5 ff, about 220 ps of sample at typical
xmt3p tap3 tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, squares tap2
xmt3n tap3 tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, squares tap2
xmt4p tap4 tap3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, starts the restart width
xmt4n tap4 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, starts the restart width
xmt5p tap5 tap4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, it acts on the falling edge of ref only
xmt5n tap5 tap4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrowest, with xct5 sets the restart width
xct5 tap5 vss cap_cmim w=1.4u l=1.4u $ 3 ff, restart long enough to empty the ramps at the fast corner
xmt6p tap6 tap5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, squares tap5
xmt6n tap6 tap5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, squares tap5
xmsp1 sample_s tap1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked pair at twice the minimum
xmsp2 sample tap2 sample_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked pair at twice the minimum
xmsn1 sample tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one switch gate to drive
xmsn2 sample tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one switch gate to drive
xmrp1 restart_s tap3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair for 4.5 um of switch gates
xmrp2 restart tap6 restart_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair for 4.5 um of switch gates
xmrn1 restart tap3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the pulse within tens of ps
xmrn2 restart tap6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the pulse within tens of ps

* period ramp and held sample
* both ramps charge through equal resistors and traverse the same voltages, so the threshold is their
* capacitance ratio in reference periods whatever the resistors, the supply and the curvature
xrpd vdd period vss rppd w=0.5u l=33u b=9 $ 170 kohm, the ramp ends near a quarter of vdd after one period
xcpd1 period vss cap_cmim w=2.9u l=2.9u $ four 13 ff units
xcpd2 period vss cap_cmim w=2.9u l=2.9u $ four 13 ff units
xcpd3 period vss cap_cmim w=2.9u l=2.9u $ four 13 ff units
xcpd4 period vss cap_cmim w=2.9u l=2.9u $ four 13 ff units
xmpd period restart vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um a unit, so both ramps empty with one time constant
xmsh held sample period vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um, so held follows a new sample within a few periods at every corner for a few mv of injection
xchd1 held vss cap_cmim w=2.9u l=2.9u $ four units like the period ramp, so held moves about halfway to each new sample
xchd2 held vss cap_cmim w=2.9u l=2.9u $ four units like the period ramp
xchd3 held vss cap_cmim w=2.9u l=2.9u $ four units like the period ramp
xchd4 held vss cap_cmim w=2.9u l=2.9u $ four units like the period ramp

* timer ramp
* five units against four reach held after 1.25 periods, and the restart and the comparator's delay add the rest of the 1.5
xrtm vdd timer vss rppd w=0.5u l=33u b=9 $ matches xrpd
xctm1 timer vss cap_cmim w=2.9u l=2.9u $ five units
xctm2 timer vss cap_cmim w=2.9u l=2.9u $ five units
xctm3 timer vss cap_cmim w=2.9u l=2.9u $ five units
xctm4 timer vss cap_cmim w=2.9u l=2.9u $ five units
xctm5 timer vss cap_cmim w=2.9u l=2.9u $ five units
xmtm timer restart vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units of 0.5 um
xmtc timer clear_gap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the timer within tens of mv while cleared

* comparator
xrcb bias_p vss vss rhigh w=0.5u l=14.3u b=3 $ 175 kohm, about 4 ua through the diode
xmcb bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a steady copy into the tail and the load
xmct tail bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the diode, 8 ua for speed on a ramp of 60 mv/ns
xmc1 mirror timer tail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.2 um, short for speed, long enough to match xmc2
xmc2 compare held tail vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmc1, small so little of the tail's swing couples into held
xmcm1 mirror mirror vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, so compare carries little capacitance
xmcm2 compare mirror vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmcm1
xmcs decision compare vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the mirror's size, so it sits at the mirror's current when balanced
xmcl decision bias_p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the diode's size, 4 ua

* bleeds
* a few na pull held and the mirror to ground while the reference stands still, because nothing else sets them
* at dc: the operating point then has held below the timer and the flag set, and held droops by less than a
* millivolt in a period
xmbr bleed bias_p vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, 20 to 65 na from the comparator's bias
xmbd bleed bleed vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, so each copy is a small fraction
xmbh held bleed vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 to 12 na over the corners, far above the gate leakage of xmc2
xmbm mirror bleed vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmbh, a few thousandths of the mirror's current

* sticky flag
xmls flag decision vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overcomes the keeper at once
xmlc flag clear_gap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outruns xmls, so a clear wins
xmlap flag_b flag vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, drives the keeper and the output
xmlan flag_b flag vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives the keeper and the output
xmlkp flag flag_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, long
xmlkn flag flag_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, long
xmop gap flag_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ edges near 50 ps into a flop and its wire
xmon gap flag_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ edges near 50 ps into a flop and its wire

* wire loads
xcw_input input vss cparasitic c=3f
xcw_first first vss cparasitic c=2f
xcw_second second vss cparasitic c=2f
xcw_third third vss cparasitic c=3f
xcw_ref ref vss cparasitic c=15f
xcw_tap1 tap1 vss cparasitic c=2f
xcw_tap2 tap2 vss cparasitic c=2f
xcw_tap3 tap3 vss cparasitic c=2f
xcw_tap4 tap4 vss cparasitic c=2f
xcw_tap5 tap5 vss cparasitic c=2f
xcw_tap6 tap6 vss cparasitic c=2f
xcw_sample sample vss cparasitic c=2f
xcw_restart restart vss cparasitic c=4f
xcw_period period vss cparasitic c=2f
xcw_held held vss cparasitic c=2f
xcw_timer timer vss cparasitic c=2f
xcw_bleed bleed vss cparasitic c=1f
xcw_compare compare vss cparasitic c=1f
xcw_decision decision vss cparasitic c=1f
xcw_flag flag vss cparasitic c=1f
xcw_flag_b flag_b vss cparasitic c=1f
xcw_gap gap vss cparasitic c=2f
.ends
