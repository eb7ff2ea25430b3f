pfd window bias start-up
{preamble}
.option method=trap

* bias enabled after the supplies stand
vbias supply_bias 0 {vdd}
ven en 0 pwl(0 0 {enable} 0 {enable_done} {vdd})
xbias en ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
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

* pump with up held on into a held control voltage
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
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_pump vctrl supply_cp 0 cpump
vpump ibias_cp ibias_pump 0
vhold vctrl 0 {mid}

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata bias.dat i(vpump) i(vvco) i(vcml) i(vbuf) i(vhold)
.endc
.end
