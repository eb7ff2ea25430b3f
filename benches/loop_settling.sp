loop settling run, pfd, pump, filter and bias on transistors, oscillator and dividers behavioural
.include {header}
.include {netlist}
vdd vdd 0 dc {vdd}

* reference, its edges 300 ps later from the step on
bref ref_src 0 v={vdd / 2 * (1 + tanh(20 * sin(2 * pi * ({fref} * time - v(ref_delay)))))}
vref_delay ref_delay 0 pwl(0 {start_delay} {step_time} {start_delay} {step_end} {step_delay})
rref ref_src ref_in 50 $ source impedance of the generator

* logic outputs
{controls}
vclear clear_src 0 pulse(0 {vdd} {clear_time} 50p 50p {clear_width} {clear_period})
rclear clear_src clear 200 $ output of a small logic flop

* reference path, phase detector, pump, filter, bias
xrefbuf ref_in ref gap clear_gap vdd 0 refbuf
xclkdiv ref rstb clk_logic vdd 0 div2_tspc
xpfd ref fb pfd_en clear up upb dn dnb wide vdd 0 pfd
xpump up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl vdd 0 cpump
xfilter vctrl 0 loop_filter
xbias bias_en ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias_cgm

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

* bias loads standing in for the oscillator tail, the cml divider and the output buffer
xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ diode, the size of a mirror input
xload_cml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ diode, the size of a mirror input
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ diode, the size of a mirror input

* oscillator and divide by 32 as the phase of fb against an ideal 250 MHz, in fb cycles
bphase 0 phase i={{kvco} * (v(vctrl) - {vlock}) / {ratio}}
cphase phase 0 1 $ one farad, so its voltage counts fb cycles
rphase phase 0 1e12 $ dc path for the operating point
bfb fb_ideal 0 v={vdd / 2 * (1 + tanh(20 * sin(2 * pi * ({fref} * time + v(phase)))))}
rfb fb_ideal fb 200 $ output of the last divider stage
xcntdiv fb rstb cnt_clk vdd 0 div2_tspc

* wire loads
xcw_ref ref 0 cparasitic c=8f
xcw_fb fb 0 cparasitic c=10f
xcw_up up 0 cparasitic c=3f
xcw_upb upb 0 cparasitic c=3f
xcw_dn dn 0 cparasitic c=3f
xcw_dnb dnb 0 cparasitic c=3f
xcw_vctrl vctrl 0 cparasitic c=15f
xcw_ibcp ibias_cp 0 cparasitic c=20f

.ic v(vctrl)={vlock} v(phase)={start_phase}
* pfd and pump edges last tens of ps, and trtol=1 makes the step control resolve them inside the 80 ps steps;
* the default leaves about 10 ps of numerical noise on the phase error
.option method=trap trtol=1
.tran {step} {stop} 0 {step}
.control
set num_threads=1
save v(ref) v(fb) v(vctrl) v(up) v(dn)
run
wrdata settling.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
