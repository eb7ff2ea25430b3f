pfd window
{preamble}
.option method=trap

* supplies
vref_supply supply_ref 0 {vdd}
vpfd supply_pfd 0 {vdd}
vcp supply_cp 0 {vdd}
vbias supply_bias 0 {vdd}

* reference through the reference buffer, feedback as from the divider
vref ref_src 0 {ref_wave}
rref ref_src ref_in 50
xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf
* wire to the pfd and the logic's divider, with the divider's clock pin
xcw_ref ref 0 cparasitic c=10f
vfb fb_src 0 {fb_wave}
rfb fb_src fb 50
xcw_fb fb 0 cparasitic c=10f

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

* clear toggled once each logic cycle, as from a logic cell
vclear clear_src 0 {clear_wave}
rclear clear_src clear 2k
xcw_clear clear 0 cparasitic c=5f
xcw_wide wide 0 cparasitic c=5f

* phase detector, released before the first reference edge
ven en 0 pwl(0 0 {enable} 0 {enable_done} {vdd})
xpfd ref fb en clear up upb dn dnb wide supply_pfd 0 pfd

* bias, outputs into their consumers' diodes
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

* pump at its middle trim code into the loop filter
vpark park 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vcheck trim_check 0 0
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
xcw_vctrl vctrl 0 cparasitic c=15f
xlf vctrl 0 loop_filter
.ic v(vctrl)={mid} v(xlf.zero)={mid}

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata window.dat v(ref) v(fb) v(clear) v(wide)
.endc
.end
