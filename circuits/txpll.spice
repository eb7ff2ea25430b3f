* analog top of the tx pll, included by the loop decks after the cells
.subckt txpll ref_in txclkp txclkn fb clk_logic cnt_clk wide trim_high vctrl
+ t0 t1 t2 t3 t4 t5 t6 b0 b1 pfd_en clear park trim0 trim1 trim2 trim_check bias_en out_en rstb gap clear_gap vdd vss

* reference and logic clock
xrefbuf ref_in ref gap clear_gap vdd vss refbuf
xclkdiv ref rstb clk_logic vdd vss div2_tspc

* phase detector, pump, filter
xpfd ref fb pfd_en clear up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl vdd vss cpump
xfilter vctrl vss loop_filter

* bias
xbias bias_en ibias_cp ibias_vco ibias_cml ibias_buf vdd vss bias_cgm

* oscillator
xvco tankp tankn vctrl ibias_vco vdd vss vco_core
xbank tankp tankn t0 t1 t2 t3 t4 t5 t6 b0 b1 vdd vss cdac_bank
xcoil tankp tankn coil

* feedback divider and counting clock
xdiv2 tankp tankn halfp halfn ibias_cml vdd vss div2_cml
xdivbuf halfp halfn divp divn vdd vss div2_buffer
xconv halfp halfn half vdd vss cml2cmos
xdiv16 half fb vdd vss div16_tspc
xcntdiv fb rstb cnt_clk vdd vss div2_tspc

* transmitter clock
xout tankp tankn divp divn out_en txclkp txclkn ibias_buf vdd vss outbuf

* wire loads between blocks
xcw_ref ref vss cparasitic c=8f
xcw_fb fb vss cparasitic c=10f
xcw_up up vss cparasitic c=3f
xcw_upb upb vss cparasitic c=3f
xcw_dn dn vss cparasitic c=3f
xcw_dnb dnb vss cparasitic c=3f
xcw_vctrl vctrl vss cparasitic c=15f
xcw_trim_high trim_high vss cparasitic c=5f
xwire tankp tankn vss tank_wire
xcw_halfp halfp vss cparasitic c=5f
xcw_halfn halfn vss cparasitic c=5f
xcw_half half vss cparasitic c=5f
xcw_divp divp vss cparasitic c=5f
xcw_divn divn vss cparasitic c=5f
xcw_ibcp ibias_cp vss cparasitic c=20f
xcw_ibvco ibias_vco vss cparasitic c=20f
xcw_ibcml ibias_cml vss cparasitic c=20f
xcw_ibbuf ibias_buf vss cparasitic c=20f
.ends txpll
