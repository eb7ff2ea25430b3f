pfd window pump current and filter resistor
{preamble}

* bias, outputs into their consumers' diodes
vbias supply_bias 0 {vdd}
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
* consumers' reference diodes, with the gates of the mirrors they feed
vvco ibias_vco vco_ref 0
xvcod vco_ref vco_ref 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvcot supply_bias vco_ref 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcml ibias_cml cml_ref 0
xcmld cml_ref cml_ref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmls supply_bias cml_ref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbuf ibias_buf buf_ref 0
xbufd buf_ref buf_ref 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbuft supply_bias buf_ref 0 0 sg13_lv_nmos w=270u l=0.5u ng=54 as=48.6p ad=48.6p ps=297u pd=297u

* pump at its middle trim code into a held control voltage
vcp supply_cp 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vpark park 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vcheck trim_check 0 0
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
vhold vctrl 0 {mid}

* loop filter alone for its resistor
vf filter 0 dc 0 ac 1
xlf filter 0 loop_filter

.control
set num_threads=1
op
let pump_up = i(vhold)
print pump_up
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let pump_dn = -i(vhold)
print pump_dn
ac lin 1 100meg 100meg
let r_filter = 1/real(-i(vf))
print r_filter
.endc
.end
