.subckt bias_cgm en ibias_cp ibias_vco ibias_cml ibias_buf vdd vss

* enable inverter
xmi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control

* weak-inversion core
* the core is pmos because an nmos diode in weak inversion falls below 4 kt/q of drain voltage when hot
xmp1 vpg vpg vdd vdd sg13_lv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 0.04 ua a square, weak inversion
xmp2 vm vpg source vdd sg13_lv_pmos w=800u l=1u ng=80 as=155p ad=152p ps=851u pd=830.4u $ k = 8 against xmp1
xrb vdd mid vss rsil w=1u l=102u b=19 $ 15 kohm of rsil, whose +3100 ppm/k offsets kt/q
xrc mid source vss rppd w=1u l=13.6u b=0 $ 3.6 kohm of rppd, a fifth that cancels the slope factor's rise when cold and follows the filter resistor's corner
xmn1 vm vm vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ long for a 1:1 mirror with unequal drains, 3.4 ua
xmn2 vpg vm vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xmn1

* start-up
* kick rises only while the core is off, because xms2 copies the core current and outruns xms1 many times
xms1 kick enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, a fraction of a microampere
xms2 kick vm vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ copy of xmn1
xms3 vpg kick vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the core diode on
xms4 kick enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up off while disabled

* output reference
xmn3 vq vm vss vss sg13_lv_nmos w=80u l=8u ng=10 as=16.8p ad=15.2p ps=101u pd=83.8u $ five times xmn1, near 20 ua with its higher drain
xmq vq vq vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ wide for headroom at the outputs

* shut-down
xmd1 vpg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core off
xmd2 vq en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output reference off
xmd3 gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outputs off without waiting for the filter
xmd4 vm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core off

* gate filter
xrf vq gate vss rppd w=0.5u l=64u b=0 $ 33 kohm against about 14 pf of gates, settles within 1% in 1.5 us at the slow corner
xcf gate vdd cap_cmim w=20u l=20u $ 0.6 pf, the output gates add most of the filter capacitance

* outputs, 20 ua each
xmo1 ibias_cp gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matches xmq
xmo2 ibias_vco gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matches xmq
xmo3 ibias_cml gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matches xmq
xmo4 ibias_buf gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matches xmq

* wire loads
xcw_enb enb vss cparasitic c=2f
xcw_vpg vpg vss cparasitic c=8f
xcw_vm vm vss cparasitic c=5f
xcw_mid mid vss cparasitic c=5f
xcw_source source vss cparasitic c=5f
xcw_kick kick vss cparasitic c=2f
xcw_vq vq vss cparasitic c=5f
xcw_gate gate vss cparasitic c=10f
xcw_cp ibias_cp vss cparasitic c=10f
xcw_vco ibias_vco vss cparasitic c=10f
xcw_cml ibias_cml vss cparasitic c=10f
xcw_buf ibias_buf vss cparasitic c=10f
.ends
