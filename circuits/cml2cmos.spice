.subckt cml2cmos inp inn out vdd vss

* preamplifier with a current-mirror load
* self-biased inverters have a gain near one at 5 ghz at the slow corner, so the gain comes from this stage,
* whose single output swings about 0.5 v where a resistor-loaded pair gave 0.4 v
xm_ap mirror inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.632p ps=17.36u pd=8.68u $ steers the whole tail on the divider's 0.3 v, and no wider, since div2_cml slows with more load
xm_an pp inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.632p ps=17.36u pd=8.68u
xr_tail tail vss vss rppd w=1.5u l=1u b=0 $ resistor tail because the block has no bias input, wider than 1 um because the slow corner starved the pair
xm_md mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.632p ps=17.36u pd=8.68u $ short, the mirror pole stays above 20 ghz
xm_mo pp mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.632p ps=17.36u pd=8.68u

* two self-biased inverters, each behind its own coupling capacitor
* each stage gains little at 5 ghz at the slow corner, so a second one feeds the driver, and its own bias
* holds its input at its trip point, so the duty cycle does not drift as it did with inverters in series
xc_p pp ap cap_cmim w=10u l=10u $ about 150 ff, eight times the inverter gate
xr_p ap bp vss rhigh w=0.5u l=5u b=0 $ holds the input at the inverter's trip point and settles in about 2 ns
xm_i1n bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=9.36u pd=8.68u $ two thirds of the second inverter
xm_i1p bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.632p ps=17.36u pd=8.68u $ twice the nmos for a trip point near vdd/2
xc_q bp dp cap_cmim w=10u l=10u $ about 150 ff, seven times the second inverter's gate
xr_q dp cp vss rhigh w=0.5u l=5u b=0 $ the same bias as the first inverter
xm_i2n cp dp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.224p ps=13.36u pd=6.68u $ half the driver
xm_i2p cp dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=2.448p ps=25.36u pd=12.68u

* driver
xm_i3n out cp vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=2.448p ps=25.36u pd=12.68u $ drives the first tspc clock, 20 um of gate, near rail to rail at 5 ghz at the slow corner
xm_i3p out cp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=4.896p ps=49.36u pd=24.68u

* wire load
xcw_tail tail vss cparasitic c=1f
xcw_mirror mirror vss cparasitic c=2f
xcw_pp pp vss cparasitic c=2f
xcw_ap ap vss cparasitic c=1f
xcw_bp bp vss cparasitic c=2f
xcw_dp dp vss cparasitic c=1f
xcw_cp cp vss cparasitic c=2f
xcw_out out vss cparasitic c=4f
.ends
