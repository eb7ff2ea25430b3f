pdgain reference buffer delay and pump currents
{preamble}
.option method=trap

* reference buffer and feedback with the loads of the phase detector run, the pfd held disabled
vref_supply supply_ref 0 {vdd}
vref ref_src 0 {ref_wave}
rref ref_src ref_in 50
xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf
xcw_ref ref 0 cparasitic c=8f
xclkdiv ref supply_ref clk_logic supply_ref 0 div2_tspc
xcw_clk_logic clk_logic 0 cparasitic c=30f
vfb fb_src 0 {ref_wave}
rfb fb_src fb 50
xcw_fb fb 0 cparasitic c=10f
xpfd ref fb 0 0 up upb dn dnb wide supply_ref 0 pfd

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

* bias, outputs into their consumers' reference diodes
vbias supply_bias 0 {vdd}
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xvcod ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvcot supply_bias ibias_vco 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmld ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufd ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pump with its switches held, into a held control voltage
vcp supply_cp 0 {vdd}
vup up_held 0 0
vupb upb_held 0 {vdd}
vdn dn_held 0 0
vdnb dnb_held 0 {vdd}
vpark park 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vcheck trim_check 0 0
xcp up_held upb_held dn_held dnb_held park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
xcw_trim_high trim_high 0 cparasitic c=5f
vhold vctrl 0 {mid}

.control
set num_threads=1
{control}
.endc
.end
