.subckt outbuf inp inn en outp outn ibias vdd vss

* bias mirror
xmb ibias ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 20 ua, every tail at the same density

* input coupling
* ac coupling sets the input pair's common mode whatever the tank's, and the 73 ff in series keeps the tank's load small
xcc1 inp input_p cap_cmim w=7u l=7u $ smallest cap_cmim
xcc2 inn input_n cap_cmim w=7u l=7u
xrb1 vdd input_bias vss rppd w=0.5u l=24.7u b=0 $ 20 ua divider at 0.78 vdd
xrb2 input_bias vss vss rppd w=0.5u l=90.1u b=0
xrc1 input_bias input_p vss rppd w=0.5u l=76.7u b=0 $ 55 mhz high pass
xrc2 input_bias input_n vss rppd w=0.5u l=76.7u b=0

* input amplifier
xmpt pre_tail ibias vss vss sg13_lv_nmos w=38u l=0.5u ng=8 as=8.645p ad=7.22p ps=51.14u pd=41.04u $ 0.5 ma
xmp1 pre_n input_p pre_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ small to load the tank lightly
xmp2 pre_p input_n pre_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrp1 vdd pre_p vss rppd w=1u l=3.58u b=0 $ 0.5 v swing
xrp2 vdd pre_n vss rppd w=1u l=3.58u b=0

* clock buffer
xmct clock_tail ibias vss vss sg13_lv_nmos w=90u l=0.5u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 1.2 ma
xmc1 clock_n pre_p clock_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmc2 clock_p pre_n clock_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrc3 clock_common clock_p vss rppd w=1u l=1.27u b=0 $ 0.48 v swing
xrc4 clock_common clock_n vss rppd w=1u l=1.27u b=0
* the common resistor drops the clock by 0.1 v, so the clock pairs under the stacked pairs leave their tails some headroom
xrcs vdd clock_common vss rppd w=4u l=0.962u b=0

* enable into cml levels
xmi1 enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmi2 enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi3 enable_p enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi4 enable_p enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* synchroniser, first flop
xml1t latch1_tail ibias vss vss sg13_lv_nmos w=22.5u l=0.5u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u $ 0.3 ma
xml1c1 latch1_track clock_p latch1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clock pair, a switch at the low clock level
xml1c2 latch1_hold clock_n latch1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml1d1 sync1_master_n enable_p latch1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ track pair near 0.8 v of gate drive
xml1d2 sync1_master_p enable_n latch1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml1h1 sync1_master_n sync1_master_p latch1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hold pair as large as the track pair, for fast regeneration
xml1h2 sync1_master_p sync1_master_n latch1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrl1p vdd sync1_master_p vss rppd w=0.5u l=2.81u b=0 $ 0.48 v swing
xrl1n vdd sync1_master_n vss rppd w=0.5u l=2.81u b=0

xml2t latch2_tail ibias vss vss sg13_lv_nmos w=22.5u l=0.5u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u $ 0.3 ma
xml2c1 latch2_track clock_n latch2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clock pair, a switch at the low clock level
xml2c2 latch2_hold clock_p latch2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml2d1 sync1_n sync1_master_p latch2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ track pair near 0.8 v of gate drive
xml2d2 sync1_p sync1_master_n latch2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml2h1 sync1_n sync1_p latch2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hold pair as large as the track pair, for fast regeneration
xml2h2 sync1_p sync1_n latch2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrl2p vdd sync1_p vss rppd w=0.5u l=2.81u b=0 $ 0.48 v swing
xrl2n vdd sync1_n vss rppd w=0.5u l=2.81u b=0

* synchroniser, second flop
xml3t latch3_tail ibias vss vss sg13_lv_nmos w=22.5u l=0.5u ng=5 as=4.95p ad=4.95p ps=29.2u pd=29.2u $ 0.3 ma
xml3c1 latch3_track clock_p latch3_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clock pair, a switch at the low clock level
xml3c2 latch3_hold clock_n latch3_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml3d1 sync2_master_n sync1_p latch3_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ track pair near 0.8 v of gate drive
xml3d2 sync2_master_p sync1_n latch3_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml3h1 sync2_master_n sync2_master_p latch3_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hold pair as large as the track pair, for fast regeneration
xml3h2 sync2_master_p sync2_master_n latch3_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrl3p vdd sync2_master_p vss rppd w=0.5u l=2.81u b=0 $ 0.48 v swing
xrl3n vdd sync2_master_n vss rppd w=0.5u l=2.81u b=0

* the last latch opens when the clock falls and holds while it is high, so the gate only changes in the clock's low half
xml4t latch4_tail ibias vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=15p ad=15p ps=86u pd=86u $ 1 ma
xml4c1 latch4_track clock_n latch4_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ clock pair, a switch at the low clock level
xml4c2 latch4_hold clock_p latch4_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml4d1 gate_n sync2_master_p latch4_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ track pair near 0.8 v of gate drive
xml4d2 gate_p sync2_master_n latch4_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xml4h1 gate_n gate_p latch4_hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ hold pair as large as the track pair, for fast regeneration
xml4h2 gate_p gate_n latch4_hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrl4p vdd gate_p vss rppd w=1u l=1.58u b=0 $ 0.48 v swing
xrl4n vdd gate_n vss rppd w=1u l=1.58u b=0

* enable gate
* the enable pair steers only while the clock is high, and the dummy gives both edges the same stack
xmat and_tail ibias vss vss sg13_lv_nmos w=90u l=0.5u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 1.2 ma
xmac1 and_high clock_p and_tail vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmac2 and_low clock_n and_tail vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmae1 drive_n gate_p and_high vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ enabled, follows the clock
xmae2 drive_p gate_n and_high vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ disabled, holds drive_p low
xmad drive_p vdd and_low vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ dummy
xmao drive_n vss and_low vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ off, evens the drain load of drive_n
xra1 vdd drive_p vss rppd w=1u l=1.27u b=0 $ 0.48 v swing
xra2 vdd drive_n vss rppd w=1u l=1.27u b=0

* output driver
xmdt drive_tail ibias vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 2 ma
xmd1 outn drive_p drive_tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmd2 outp drive_n drive_tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrd1 vdd outp vss rppd w=4u l=2.04u b=0 $ 0.3 v swing
xrd2 vdd outn vss rppd w=4u l=2.04u b=0

* wire loads
xcw_inp inp vss cparasitic c=3f
xcw_inn inn vss cparasitic c=3f
xcw_input_p input_p vss cparasitic c=2f
xcw_input_n input_n vss cparasitic c=2f
xcw_input_bias input_bias vss cparasitic c=2f
xcw_ibias ibias vss cparasitic c=15f
xcw_pre_tail pre_tail vss cparasitic c=2f
xcw_pre_p pre_p vss cparasitic c=4f
xcw_pre_n pre_n vss cparasitic c=4f
xcw_clock_tail clock_tail vss cparasitic c=3f
xcw_clock_common clock_common vss cparasitic c=3f
xcw_clock_p clock_p vss cparasitic c=15f
xcw_clock_n clock_n vss cparasitic c=15f
xcw_enable_n enable_n vss cparasitic c=1f
xcw_enable_p enable_p vss cparasitic c=2f
xcw_and_tail and_tail vss cparasitic c=3f
xcw_and_high and_high vss cparasitic c=2f
xcw_and_low and_low vss cparasitic c=2f
xcw_drive_p drive_p vss cparasitic c=8f
xcw_drive_n drive_n vss cparasitic c=8f
xcw_drive_tail drive_tail vss cparasitic c=5f
xcw_outp outp vss cparasitic c=5f
xcw_outn outn vss cparasitic c=5f
xcw_sync1_master_p sync1_master_p vss cparasitic c=3f
xcw_sync1_master_n sync1_master_n vss cparasitic c=3f
xcw_latch1_tail latch1_tail vss cparasitic c=1f
xcw_latch1_track latch1_track vss cparasitic c=1f
xcw_latch1_hold latch1_hold vss cparasitic c=1f
xcw_sync1_p sync1_p vss cparasitic c=3f
xcw_sync1_n sync1_n vss cparasitic c=3f
xcw_latch2_tail latch2_tail vss cparasitic c=1f
xcw_latch2_track latch2_track vss cparasitic c=1f
xcw_latch2_hold latch2_hold vss cparasitic c=1f
xcw_sync2_master_p sync2_master_p vss cparasitic c=3f
xcw_sync2_master_n sync2_master_n vss cparasitic c=3f
xcw_latch3_tail latch3_tail vss cparasitic c=1f
xcw_latch3_track latch3_track vss cparasitic c=1f
xcw_latch3_hold latch3_hold vss cparasitic c=1f
xcw_gate_p gate_p vss cparasitic c=3f
xcw_gate_n gate_n vss cparasitic c=3f
xcw_latch4_tail latch4_tail vss cparasitic c=1f
xcw_latch4_track latch4_track vss cparasitic c=1f
xcw_latch4_hold latch4_hold vss cparasitic c=1f
.ends
