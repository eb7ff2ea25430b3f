vco {name}
.include {header}
.include {netlist}
.include {root}/benches/outbuf_load.spice

* supplies
vvco supply_vco 0 {supply}
vaux supply_aux 0 {supply}
vtx supply_tx 0 {supply}

* bias
xbias supply_aux ibias_cp ibias_vco ibias_cml ibias_buf supply_aux 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the pump's input diode

* control voltage
* the source stands for the pump's output resistance, and the filter's c2 takes the tank's even harmonics
vctl control_source 0 {vctrl}
rctl control_source vctrl 100k
xfilter vctrl 0 loop_filter

* band code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vb1 b1 0 0
vb0 b0 0 0

* tank
xcore outp outn vctrl ibias_vco supply_vco 0 vco_core
xbank outp outn t0 t1 t2 t3 t4 t5 t6 b0 b1 supply_vco 0 cdac_bank
xcoil outp outn coil
xwire outp outn 0 tank_wire $ the top's tank wiring

* tank loads
xdiv outp outn divp divn ibias_cml supply_aux 0 div2_cml
xconv divp divn divided supply_aux 0 cml2cmos
xcw_divided divided 0 cparasitic c=5f
* outbuf's input stands for outbuf, whose enable retiming and driver the tank does not see; div2_buffer's pairs
* stand as two gates a side on div2_cml's outputs
xbuf outp outn supply_aux 0 outbuf_load
xdbp supply_aux divp tail_divbuf 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbq supply_aux divp tail_divbuf 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbn supply_aux divn tail_divbuf 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbm supply_aux divn tail_divbuf 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdb tail_divbuf 0 0 rppd w=1u l=2.8u b=0

{initial}
.option method=trap
.control
set num_threads=1
{control}
.endc
.end
