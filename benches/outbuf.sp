outbuf on the tank and the divided clock, band {code} at {vctrl_volts} V
.include {header}
.include {netlist}
.include {txload}
.option method=trap

* supplies, one a block
vtank supply_tank 0 {vdd}
vbias supply_bias 0 {vdd}
vcml supply_cml 0 {vdd}
vdivbuf supply_divbuf 0 {vdd}
vconv supply_conv 0 {vdd}
vbuf supply_buf 0 {vdd}
vlogic supply_logic 0 {vdd}
vload supply_load 0 {vdd}
vtx supply_tx 0 {vdd}

* bias, the pump's output into a copy of its diode
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the pump's input diode
xcw_ibias_vco ibias_vco 0 cparasitic c=20f
xcw_ibias_cml ibias_cml 0 cparasitic c=20f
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

* start-up kick, a switch that pulls tankp down for 40 ps in each of the first four 8 ghz periods, and its idle twin on tankn keeps the load even
* the train brings the tank to full swing in about 1.5 ns at the slow corner, where a single pulse took 2.5 ns
* the tank starts at its common mode while oscillating, so the nodes coupled to it settle from a smaller step
.ic v(tankp)={tank_cm} v(tankn)={tank_cm}
vkick kick 0 pwl(0 0 10p {vdd} 50p {vdd} 60p 0 135p 0 145p {vdd} 175p {vdd} 185p 0 260p 0 270p {vdd} 300p {vdd} 310p 0 385p 0 395p {vdd} 425p {vdd} 435p 0)
xkickp tankp kick 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small, so that it barely loads the tank once off
xkickn tankn 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twin of the kick switch

* divided clock, as the top wires it
xdiv2 tankp tankn halfp halfn ibias_cml supply_cml 0 div2_cml
xcw_halfp halfp 0 cparasitic c=5f
xcw_halfn halfn 0 cparasitic c=5f
xdivbuf halfp halfn divp divn supply_divbuf 0 div2_buffer
xcw_divp divp 0 cparasitic c=5f
xcw_divn divn 0 cparasitic c=5f
xconv halfp halfn half supply_conv 0 cml2cmos
xcw_half half 0 cparasitic c=5f

* div16_tspc's clocked gates stand in for its input, with drains and sources on their rails
xload_s12 supply_load half supply_load supply_load sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm_s12
xload_s14 supply_load half supply_load supply_load sg13_lv_pmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=6.36u pd=6.36u $ as xm_s14
xload_s16 0 half 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=6.36u pd=6.36u $ as xm_s16
xload_s18 0 half 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=7.36u pd=7.36u $ as xm_s18

* enable from the logic's output inverters, asynchronous to the tank
venable enable_source 0 {enable_pwl}
xlogic1n enable_b enable_source 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, as the logic's cells
xlogic1p enable_b enable_source supply_logic supply_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xlogic2n en enable_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, as the logic's cells
xlogic2p en enable_b supply_logic supply_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xcw_en en 0 cparasitic c=10f

xbuf tankp tankn divp divn en outp outn ibias_buf supply_buf 0 outbuf
xtx outp outn supply_tx 0 txload

{control}
.end
