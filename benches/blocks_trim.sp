blocks park trim and filter
.include {header}
.include {netlist}

* supply
vsupply supply 0 {vdd}

* bias, the other outputs into their blocks' reference diodes
xbias supply ibias_cp ibias_vco ibias_cml ibias_buf supply 0 bias_cgm
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as vco_core's reference diode
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as div2_cml's reference diode
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as outbuf's reference diode
xcw_ibcp ibias_cp 0 cparasitic c=20f $ bias line to the pump, as in the top

* pump parked with the switches off, as the sequencer holds it through the trim search
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpark park 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vcheck trim_check 0 0
xpump up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply 0 cpump
xcw_trim_high trim_high 0 cparasitic c=5f $ result line to the logic, as in the top
xfilter vctrl 0 loop_filter
xcw_vctrl vctrl 0 cparasitic c=15f $ control line, as in the top

* filter alone, driven by a small-signal current
iprobe 0 probe dc 0 ac 1
xprobe probe 0 loop_filter

.control
set num_threads=1
{control}
.endc
.end
