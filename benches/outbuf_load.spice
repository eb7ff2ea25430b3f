.subckt outbuf_load inp inn vdd vss

* couplings and biases, as outbuf has them
xck8p inn clock8_p cap_cmim w=10u l=10u
xck8n inp clock8_n cap_cmim w=10u l=10u
xck9p inn gate_clock_p cap_cmim w=7.1u l=7.1u
xck9n inp gate_clock_n cap_cmim w=7.1u l=7.1u
xcs9p gate_clock_p vss cap_cmim w=4u l=4u
xcs9n gate_clock_n vss cap_cmim w=4u l=4u
xrk8p clock8_p clock8_bias vss rhigh w=0.5u l=7u b=0
xrk8n clock8_n clock8_bias vss rhigh w=0.5u l=7u b=0
xrk9p gate_clock_p gate_bias vss rhigh w=0.5u l=7u b=0
xrk9n gate_clock_n gate_bias vss rhigh w=0.5u l=7u b=0
xrb8 vdd clock8_bias vss rppd w=0.5u l=15u b=0 $ about 40 ua into the replica, as outbuf's mirror gives
xmr8 clock8_bias clock8_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrb9 vdd gate_bias vss rppd w=0.5u l=11u b=0 $ about 35 ua into the gate's clock replica
xmr9 gate_bias gate_bias gate_bias_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrr9 gate_bias_low vss vss rppd w=0.5u l=14.5u b=0

* the clock devices of the 8 ghz flop and the gate, their drains on a quiet node; the gate's clock pair stands on the
* select pair in outbuf, and a resistor holds its source near the 0.3 v it sits at there
xmmt drains clock8_p vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xmmh drains clock8_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xmlt drains clock8_n vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u
xmlh drains clock8_p vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u
xmgc1 drains gate_clock_p sources vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmgc2 drains gate_clock_n sources vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrsr sources vss vss rppd w=2u l=2.6u b=0 $ about 370 ohm, 0.8 ma at 0.3 v
xrdr vdd drains vss rppd w=2u l=1u b=0
xcdr drains vss cap_cmim w=20u l=20u

* wire loads, with 0.65 fF more a side, fitted so that the tank runs within about 1 MHz of its frequency with the whole
* outbuf at typ and slow
xcw_inp inp vss cparasitic c=3.65f
xcw_inn inn vss cparasitic c=3.65f
xcw_clock8_p clock8_p vss cparasitic c=5f
xcw_clock8_n clock8_n vss cparasitic c=5f
xcw_gate_clock_p gate_clock_p vss cparasitic c=5f
xcw_gate_clock_n gate_clock_n vss cparasitic c=5f
.ends
