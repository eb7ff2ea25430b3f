.subckt outbuf_load inp inn vdd vss

* couplings and biases, as outbuf has them
xck8p inn clock8_p cap_cmim w=10u l=10u
xck8n inp clock8_n cap_cmim w=10u l=10u
xck9p inn gate_clock_p cap_cmim w=10u l=10u
xck9n inp gate_clock_n cap_cmim w=10u l=10u
xrk8p clock8_p clock8_bias vss rhigh w=0.5u l=7u b=0
xrk8n clock8_n clock8_bias vss rhigh w=0.5u l=7u b=0
xrk9p gate_clock_p gate_bias vss rhigh w=0.5u l=7u b=0
xrk9n gate_clock_n gate_bias vss rhigh w=0.5u l=7u b=0
xrb8 vdd clock8_bias vss rppd w=0.5u l=15u b=0 $ about 40 ua into the replica, as outbuf's mirror gives
xmr8 clock8_bias clock8_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrb9 vdd gate_bias vss rppd w=0.5u l=33u b=0 $ about 40 ua at the gate's lower bias
xmr9 gate_bias gate_bias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* the clock devices of the 8 ghz flop and the gate, their drains on a quiet node
* the flop's master and slave share the gate area that the one 8 ghz latch had, and the stand-in carries both
xmmt drains clock8_p vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xmmh drains clock8_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xmlt drains clock8_n vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u
xmlh drains clock8_p vss vss sg13_lv_nmos w=3.8u l=0.13u ng=4 as=0.912p ad=0.912p ps=5.62u pd=5.62u
xmgh drains gate_clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.88p ps=17.76u pd=17.76u
xmgl drains gate_clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.88p ps=17.76u pd=17.76u
xrdr vdd drains vss rppd w=2u l=1u b=0
xcdr drains vss cap_cmim w=20u l=20u

* wire loads, with 3.65 fF more a side for the charge that the switching drains of outbuf's clock devices take, fitted so
* that the tank runs within about 1 MHz of its frequency with the whole outbuf at typ and slow
xcw_inp inp vss cparasitic c=6.65f
xcw_inn inn vss cparasitic c=6.65f
xcw_clock8_p clock8_p vss cparasitic c=5f
xcw_clock8_n clock8_n vss cparasitic c=5f
xcw_gate_clock_p gate_clock_p vss cparasitic c=5f
xcw_gate_clock_n gate_clock_n vss cparasitic c=5f
.ends
