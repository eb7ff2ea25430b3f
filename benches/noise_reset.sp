noise reset pulse
.include {header}
.include {netlist}
.option method=trap

* supplies
vref_supply supply_ref 0 {vdd}
vpfd supply_pfd 0 {vdd}
vcp supply_cp 0 {vdd}
vbias supply_bias 0 {vdd}

* reference through the reference buffer, feedback as from the divider and in phase with it at the phase detector
vref ref_src 0 {ref_clock}
rref ref_src ref_in 50 $ the reference source's impedance
xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf
xcw_ref ref 0 cparasitic c=8f
vfb fb_src 0 {fb_clock}
rfb fb_src fb 50 $ the divider's output resistance, roughly
xcw_fb fb 0 cparasitic c=10f

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

* phase detector, released after the first reference edge
ven en 0 pwl(0 0 {enable} 0 {enable_done} {vdd})
vclear clear 0 0
xpfd ref fb en clear up upb dn dnb wide supply_pfd 0 pfd
xcw_up up 0 cparasitic c=3f
xcw_upb upb 0 cparasitic c=3f
xcw_dn dn 0 cparasitic c=3f
xcw_dnb dnb 0 cparasitic c=3f
xcw_wide wide 0 cparasitic c=5f

* bias, unused outputs into diode loads
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the tail mirror's diode
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the divider's diode
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the buffer's diode
xcw_ibcp ibias_cp 0 cparasitic c=20f

* pump at the calibrated trim, control node held at the lock voltage
vpark park 0 0
vtrim0 trim0 0 {trim0}
vtrim1 trim1 0 {trim1}
vtrim2 trim2 0 {trim2}
vtrim_check trim_check 0 0
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
xcw_trim_high trim_high 0 cparasitic c=5f
vhold vctrl 0 {vctrl}

.control
set num_threads=1
save v(up) v(dn)
tran {step} {stop} 0 {step}
wrdata reset.txt v(up) v(dn)
.endc
.end
