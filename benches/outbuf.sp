outbuf on the tank, band {code} at {vctrl_volts} V
.include {header}
.include {netlist}
.include {txload}
.option method=trap

* supplies
vtank supply_tank 0 {vdd}
vbias supply_bias 0 {vdd}
vbuf supply_buf 0 {vdd}
vlogic supply_logic 0 {vdd}
vtx supply_tx 0 {vdd}

* bias, the outputs outbuf does not use into copies of their consumers' diodes
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw_ibias_vco ibias_vco 0 cparasitic c=20f
xcw_ibias_buf ibias_buf 0 cparasitic c=20f

* control voltage from the pump side into the loop filter
vcontrol control_source 0 {vctrl_volts}
rcontrol control_source vctrl 10k
xfilter vctrl 0 loop_filter
xcw_vctrl vctrl 0 cparasitic c=15f

* band code
{code_sources}

* tank
xcore tankp tankn vctrl ibias_vco supply_tank 0 vco_core
xbank tankp tankn t0 t1 t2 t3 t4 t5 t6 b0 b1 supply_tank 0 cdac_bank
xcoil tankp tankn coil
xwire tankp tankn 0 tank_wire
* div2_cml is no cell of this bench, so its input stands as its 150 ff coupling capacitors in series with the clock gates
xcw_divp tankp 0 cparasitic c=12f
xcw_divn tankn 0 cparasitic c=12f

* start-up kick, a switch that pulls tankp down for 100 ps, and its idle twin on tankn keeps the load even
vkick kick 0 pwl(0 0 10p {vdd} 110p {vdd} 120p 0)
xkickp tankp kick 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkickn tankn 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* enable from the logic's output inverters, asynchronous to the tank
venable enable_source 0 {enable_pwl}
xlogic1n enable_b enable_source 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic1p enable_b enable_source supply_logic supply_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlogic2n en enable_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic2p en enable_b supply_logic supply_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcw_en en 0 cparasitic c=10f

xbuf tankp tankn en outp outn ibias_buf supply_buf 0 outbuf
xtx outp outn supply_tx 0 txload

.control
save v(tankp) v(tankn) v(outp) v(outn) v(en) i(vbuf)
tran {step} {stop} 0 {step}
wrdata outbuf.txt v(tankp) v(tankn) v(outp) v(outn) v(en) i(vbuf)
.endc
.end
