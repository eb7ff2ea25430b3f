divider chain on the scaled tank, band {code} at {vctrl_volts} V
.include {header}
.include {netlist}
* the shunt only helps the operating point past the floating nodes of the tspc stages
.option method=trap rshunt=1e10

* supplies, one a block
vtank supply_tank 0 {vdd}
vbias supply_bias 0 {vdd}
vcml supply_cml 0 {vdd}
vconv supply_conv 0 {vdd}
vdiv16 supply_div16 0 {vdd}
vcount supply_count 0 {vdd}
vload supply_load 0 {vdd}
vdivbuf supply_divbuf 0 {vdd}

* bias, the outputs the chain does not use into copies of their consumers' diodes
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcw_ibias_vco ibias_vco 0 cparasitic c=20f
xcw_ibias_cml ibias_cml 0 cparasitic c=20f

* control voltage from the pump side into the loop filter
vcontrol control_source 0 {vctrl_volts}
rcontrol control_source vctrl 10k
xfilter vctrl 0 loop_filter
xcw_vctrl vctrl 0 cparasitic c=15f

* band code
{code_sources}

* tank with the scaled coil
xcore tankp tankn vctrl ibias_vco supply_tank 0 vco_core
xbank tankp tankn t0 t1 t2 t3 t4 t5 t6 b0 b1 supply_tank 0 cdac_bank
xcoil tankp tankn coil scale={coil_scale}
xwire tankp tankn 0 tank_wire

* start near the final swing, either side of the common mode that the operating point below puts in tank_cm
.param tank_cm={vdd / 2}
.ic v(tankp)={tank_cm + {kick}} v(tankn)={tank_cm - {kick}}

* chain
xcml tankp tankn halfp halfn ibias_cml supply_cml 0 div2_cml
xcw_halfp halfp 0 cparasitic c=5f
xcw_halfn halfn 0 cparasitic c=5f
xconv halfp halfn half supply_conv 0 cml2cmos
xdivbuf halfp halfn divp divn supply_divbuf 0 div2_buffer
xcw_divp divp 0 cparasitic c=5f
xcw_divn divn 0 cparasitic c=5f
xcw_half half 0 cparasitic c=5f
xdiv16 half fb supply_div16 0 div16_tspc
xcount fb supply_count cnt_clk supply_count 0 div2_tspc

* next stages: the pfd's two fb gates with the fb wire, and the counter's clock wire
xpfd_fbp supply_load fb supply_load supply_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpfd_fbn 0 fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw_fb fb 0 cparasitic c=10f
xcw_cnt_clk cnt_clk 0 cparasitic c=30f
* outbuf's 4 ghz clock input: its coupling capacitors in series with the flops' clock devices
xload_divp divp load_divp cap_cmim w=10u l=10u
xload_divn divn load_divn cap_cmim w=10u l=10u
xcw_load_divp load_divp 0 cparasitic c=30f
xcw_load_divn load_divn 0 cparasitic c=30f

.control
set num_threads=1

* tank common mode
op
let tank_cm = (v(tankp) + v(tankn)) / 2
print tank_cm
alterparam tank_cm = $&tank_cm
reset

save v(tankp) v(tankn) v(halfp) v(halfn) v(half) v(fb) v(cnt_clk) i(vcml) i(vconv) i(vdiv16) i(vcount)
tran {step} {stop} 0 {step}
wrdata chain.txt v(tankp) v(tankn) v(halfp) v(halfn) v(half) v(fb) v(cnt_clk) i(vcml) i(vconv) i(vdiv16) i(vcount)
.endc
.end
