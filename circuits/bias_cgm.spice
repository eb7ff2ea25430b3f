.subckt bias_cgm en ibias_cp ibias_vco ibias_cml ibias_buf vdd vss

* enable inverter
xmi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control

* weak-inversion core
* the core is pmos because an nmos diode in weak inversion falls below 4 kt/q of drain voltage when hot
xmp1 vpg vpg vdd vdd sg13_lv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 0.04 ua a square, weak inversion
xmp2 vm vpg source vdd sg13_lv_pmos w=800u l=1u ng=80 as=155p ad=152p ps=851u pd=830.4u $ k = 8 against xmp1
xrb vdd source vss rsil w=1u l=137u b=19 $ 19 kohm sets 4 ua in the core
xmn1 vm vm vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for a 1:1 mirror with unequal drains
xmn2 vpg vm vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmn1

* start-up
* kick rises only while the core is off, because xms2 copies the core current and outruns xms1 many times
xms1 kick enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, a fraction of a microampere
xms2 kick vm vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of xmn1
xms3 vpg kick vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the core diode on
xms4 kick enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up off while disabled

* output reference
xmn3 vq vm vss vss sg13_lv_nmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ five times xmn1, 20 ua
xmq vq vq vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ wide for headroom at the outputs

* shut-down
xmd1 vpg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core off
xmd2 vq en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output reference off
xmd3 gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outputs off without waiting for the filter
xmd4 vm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ core off

* gate filter
xrf vq gate vss rppd w=0.5u l=192u b=0 $ 100 kohm, corner near 300 khz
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
xcw_source source vss cparasitic c=5f
xcw_kick kick vss cparasitic c=2f
xcw_vq vq vss cparasitic c=5f
xcw_gate gate vss cparasitic c=10f
xcw_cp ibias_cp vss cparasitic c=10f
xcw_vco ibias_vco vss cparasitic c=10f
xcw_cml ibias_cml vss cparasitic c=10f
xcw_buf ibias_buf vss cparasitic c=10f
.ends
