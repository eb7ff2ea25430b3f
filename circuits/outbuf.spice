.subckt outbuf inp inn divp divn en outp outn ibias vdd vss

* bias
xmb ibias ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 20 ua, every tail at the same density
xmbs pbias ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 40 ua into the pmos mirror
xmbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a low vds error
xmb4 clock4_bias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 clock4_bias clock4_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 ua/um at rest, so the latches keep their gain on the 0.2 to 0.4 v clock that div2_buffer gives at the slow corners
xmb8 clock8_bias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr8 clock8_bias clock8_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ an 8 ghz clock device scaled down, as div2_cml biases its own
xmb9 gate_bias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr9 gate_bias gate_bias gate_bias_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ the gate's clock device scaled down ten times, at its density where the clock crosses
xrr9 gate_bias_low vss vss rppd w=0.5u l=14.5u b=0 $ about 7.5 kohm, which lifts the clock pair's source 0.3 v for the select pair and tail below it

* 8 ghz clock onto the clock devices
* the tank drives them through capacitors, as it drives div2_cml, and clock8_p follows tankn
xck8p inn clock8_p cap_cmim w=10u l=10u $ 150 ff, as div2_cml takes the tank
xck8n inp clock8_n cap_cmim w=10u l=10u
xrk8p clock8_p clock8_bias vss rhigh w=0.5u l=7u b=0 $ about 23 kohm, corner near 50 mhz
xrk8n clock8_n clock8_bias vss rhigh w=0.5u l=7u b=0
* the gate's clock pair stands on the select pair, so its clock rides near 1 v; the coupling and the capacitance to ground
* take the swing down to about two thirds of the tank's, which keeps its peak at 1.36 v or below over the corners
xck9p inn gate_clock_p cap_cmim w=7.1u l=7.1u $ 75 ff
xck9n inp gate_clock_n cap_cmim w=7.1u l=7.1u
xcs9p gate_clock_p vss cap_cmim w=4u l=4u $ 24 ff
xcs9n gate_clock_n vss cap_cmim w=4u l=4u
xrk9p gate_clock_p gate_bias vss rhigh w=0.5u l=7u b=0
xrk9n gate_clock_n gate_bias vss rhigh w=0.5u l=7u b=0

* 4 ghz clock onto the clock devices
xck4p divp clock4_p cap_cmim w=10u l=10u $ 150 ff, seven times the clock gates
xck4n divn clock4_n cap_cmim w=10u l=10u
xrk4p clock4_p clock4_bias vss rhigh w=0.5u l=7u b=0 $ about 23 kohm
xrk4n clock4_n clock4_bias vss rhigh w=0.5u l=7u b=0

* 4 ghz clock of the last synchroniser latch, delayed
* two rc sections delay it by about 22 ps at fast, where its data edge would otherwise reach the master as it closes
xrd1p clock4_p clock4_mid_p vss rppd w=0.5u l=2.04u b=0 $ 1.2 kohm
xrd1n clock4_n clock4_mid_n vss rppd w=0.5u l=2.04u b=0
xcd1p clock4_mid_p vss cap_cmim w=1.4u l=1.4u $ about 3 ff
xcd1n clock4_mid_n vss cap_cmim w=1.4u l=1.4u
xrd2p clock4_mid_p clock4_late_p vss rppd w=0.5u l=2.04u b=0
xrd2n clock4_mid_n clock4_late_n vss rppd w=0.5u l=2.04u b=0

* enable into rail levels on both sides
xmi1 enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmi2 enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi3 enable_p enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi4 enable_p enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* synchroniser, two flops at 4 ghz built as div2_cml's latches
* the clock devices are the tails, so two devices stand under each load
xms1t sync1_track clock4_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half div2_cml's clock device, a 4 ghz latch settles in time on a third of its current
xms1h sync1_hold clock4_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice the track device, so the latch holds against a track device that the small clock at slow leaves on
xms1d1 sync1_master_n enable_p sync1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1d2 sync1_master_p enable_n sync1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1l1 sync1_master_n sync1_master_p sync1_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1l2 sync1_master_p sync1_master_n sync1_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs1p vdd sync1_master_p vss rppd w=0.5u l=5.88u b=0 $ 3.2 kohm, about 0.8 v swing at slow
xrs1n vdd sync1_master_n vss rppd w=0.5u l=5.88u b=0

xms2t sync2_track clock4_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2h sync2_hold clock4_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms2d1 sync1_n sync1_master_p sync2_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2d2 sync1_p sync1_master_n sync2_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2l1 sync1_n sync1_p sync2_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2l2 sync1_p sync1_n sync2_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs2p vdd sync1_p vss rppd w=0.5u l=5.88u b=0
xrs2n vdd sync1_n vss rppd w=0.5u l=5.88u b=0

xms3t sync3_track clock4_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3h sync3_hold clock4_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms3d1 sync2_master_n sync1_p sync3_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3d2 sync2_master_p sync1_n sync3_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3l1 sync2_master_n sync2_master_p sync3_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3l2 sync2_master_p sync2_master_n sync3_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs3p vdd sync2_master_p vss rppd w=0.5u l=5.88u b=0
xrs3n vdd sync2_master_n vss rppd w=0.5u l=5.88u b=0

xms4t sync4_track clock4_late_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wider than the others, so its data edge is steep at the master
xms4h sync4_hold clock4_late_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ twice the track device, as in the other latches
xms4d1 sync_n sync2_master_p sync4_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms4d2 sync_p sync2_master_n sync4_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms4l1 sync_n sync_p sync4_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms4l2 sync_p sync_n sync4_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrs4p vdd sync_p vss rppd w=0.5u l=2.62u b=0 $ 1.5 kohm, a short clock-to-data delay keeps the corners' spread small
xrs4n vdd sync_n vss rppd w=0.5u l=2.62u b=0

* flop at 8 ghz, master and slave built as div2_cml's latches
* the master tracks while clock8_p is high and the slave while it is low, so the gate only changes in the low half
* the clock devices of both share the gate area that the tank's budget allows, 5.6 um a phase, which the tank benches' stand-in copies
xmmt master_track clock8_p vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u $ it drives only the slave's data pair
xmmh master_hold clock8_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xmmd1 master_n sync_p master_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmd2 master_p sync_n master_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmml1 master_n master_p master_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmml2 master_p master_n master_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrmp vdd master_p vss rppd w=0.5u l=2.81u b=0 $ 1.6 kohm, about 0.6 v at slow, which steers the slave's data pair fully
xrmn vdd master_n vss rppd w=0.5u l=2.81u b=0

xmlt latch_track clock8_n vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u $ the rest of the budget, short fingers load the tank least
xmlh latch_hold clock8_p vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u
xmld1 gate_n master_p latch_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmld2 gate_p master_n latch_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmll1 gate_n gate_p latch_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds the state, loop gain above one
xmll2 gate_p gate_n latch_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrlp vdd gate_p vss rppd w=0.5u l=1.65u b=0 $ about 1 kohm, 0.6 v swing
xrln vdd gate_n vss rppd w=0.5u l=1.65u b=0

* enable gate
* a cml multiplexer whose select pair steers the tail into the clock pair while enabled and into the constant pair while
* disabled, so both halves of the clock pair carry the same tail; the latch changes while clock8_n is high, when both
* branches pull drive_p, so the switch-over makes no runt
xmgt gate_tail ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 0.8 ma, forty times xmb
xmgs1 gate_clocked gate_p gate_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ steers the tail on the flop's 0.6 v; at 12 um the slave's output crossed after the half in which it may change, at slow
xmgs2 gate_constant gate_n gate_tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmgc1 drive_n gate_clock_p gate_clocked vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ a wider pair pulls the gate's clock off its centre and shortens the high half
xmgc2 drive_p gate_clock_n gate_clocked vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* at slow the select pair leaks part of the tail, and the constant pair splits the leak between drive_p and drive_n
* while enabled, so that the leak and the latch's ripple on it do not tip one half
xmgk1 drive_p gate_n gate_constant vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds drive_p low while disabled; the three are small, as they load the slave too
xmgk2 drive_p gate_p gate_constant vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgk3 drive_n gate_p gate_constant vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 0.5 um wider than xmgk2, which evens the halves at the hot slow corners, where the select leaks most
xrgp vdd drive_p vss rppd w=1u l=1.27u b=0 $ about 400 ohm
xrgn vdd drive_n vss rppd w=1u l=1.27u b=0

* output driver
xmdt drive_tail ibias vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 2 ma
xmd1 outn drive_p drive_tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmd2 outp drive_n drive_tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrd1 vdd outp vss rppd w=4u l=2.04u b=0 $ 0.3 v swing
xrd2 vdd outn vss rppd w=4u l=2.04u b=0

* wire loads
xcw_inp inp vss cparasitic c=3f
xcw_inn inn vss cparasitic c=3f
xcw_divp divp vss cparasitic c=2f
xcw_divn divn vss cparasitic c=2f
xcw_ibias ibias vss cparasitic c=15f
xcw_pbias pbias vss cparasitic c=2f
xcw_clock8_bias clock8_bias vss cparasitic c=2f
xcw_clock8_p clock8_p vss cparasitic c=5f
xcw_clock8_n clock8_n vss cparasitic c=5f
xcw_gate_clock_p gate_clock_p vss cparasitic c=5f
xcw_gate_clock_n gate_clock_n vss cparasitic c=5f
xcw_gate_bias gate_bias vss cparasitic c=2f
xcw_gate_bias_low gate_bias_low vss cparasitic c=1f
xcw_enable_n enable_n vss cparasitic c=1f
xcw_sync_p sync_p vss cparasitic c=3f
xcw_sync_n sync_n vss cparasitic c=3f
xcw_clock4_bias clock4_bias vss cparasitic c=2f
xcw_clock4_p clock4_p vss cparasitic c=5f
xcw_clock4_n clock4_n vss cparasitic c=5f
xcw_enable_p enable_p vss cparasitic c=2f
xcw_sync1_master_p sync1_master_p vss cparasitic c=2f
xcw_sync1_master_n sync1_master_n vss cparasitic c=2f
xcw_sync1_p sync1_p vss cparasitic c=2f
xcw_sync1_n sync1_n vss cparasitic c=2f
xcw_sync2_master_p sync2_master_p vss cparasitic c=2f
xcw_sync2_master_n sync2_master_n vss cparasitic c=2f
xcw_sync1_track sync1_track vss cparasitic c=1f
xcw_sync1_hold sync1_hold vss cparasitic c=1f
xcw_sync2_track sync2_track vss cparasitic c=1f
xcw_sync2_hold sync2_hold vss cparasitic c=1f
xcw_sync3_track sync3_track vss cparasitic c=1f
xcw_sync3_hold sync3_hold vss cparasitic c=1f
xcw_sync4_track sync4_track vss cparasitic c=1f
xcw_sync4_hold sync4_hold vss cparasitic c=1f
xcw_clock4_mid_p clock4_mid_p vss cparasitic c=1f
xcw_clock4_mid_n clock4_mid_n vss cparasitic c=1f
xcw_clock4_late_p clock4_late_p vss cparasitic c=2f
xcw_clock4_late_n clock4_late_n vss cparasitic c=2f
xcw_master_p master_p vss cparasitic c=2f
xcw_master_n master_n vss cparasitic c=2f
xcw_master_track master_track vss cparasitic c=1f
xcw_master_hold master_hold vss cparasitic c=1f
xcw_latch_track latch_track vss cparasitic c=1f
xcw_latch_hold latch_hold vss cparasitic c=1f
xcw_gate_p gate_p vss cparasitic c=3f
xcw_gate_n gate_n vss cparasitic c=3f
xcw_gate_tail gate_tail vss cparasitic c=1f
xcw_gate_clocked gate_clocked vss cparasitic c=1f
xcw_gate_constant gate_constant vss cparasitic c=1f
xcw_drive_p drive_p vss cparasitic c=8f
xcw_drive_n drive_n vss cparasitic c=8f
xcw_drive_tail drive_tail vss cparasitic c=5f
xcw_outp outp vss cparasitic c=5f
xcw_outn outn vss cparasitic c=5f
.ends
