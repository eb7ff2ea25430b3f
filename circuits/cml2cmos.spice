.subckt cml2cmos inp inn out vdd vss

* preamplifier with a current-mirror load
* self-biased inverters have a gain near one at 5 ghz at the slow corner, so the gain comes from this stage,
* whose single output swings about 0.6 v where a resistor-loaded pair gave 0.4 v
xm_ap mirror inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ steers the whole tail on the divider's 0.3 v
xm_an pp inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr_tail tail vss vss rppd w=1u l=1u b=0 $ resistor tail because the block has no bias input, about 1 ma
xm_md mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ short, the mirror pole stays above 20 ghz
xm_mo pp mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* ac coupling
xc_p pp ap cap_cmim w=10u l=10u $ about 150 ff, eight times the inverter gate
xr_p ap bp vss rhigh w=0.5u l=5u b=0 $ holds the input at the inverter's trip point, which restores the duty cycle, and settles in 2 ns

* inverters
xm_i1n bp ap vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the driver
xm_i1p bp ap vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the nmos for a trip point near vdd/2
xm_i2n out bp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ drives the first tspc clock, about 25 ff, with 20 to 80 % edges near 45 ps at the slow corner
xm_i2p out bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* wire load
xcw_tail tail vss cparasitic c=1f
xcw_mirror mirror vss cparasitic c=2f
xcw_pp pp vss cparasitic c=2f
xcw_ap ap vss cparasitic c=1f
xcw_bp bp vss cparasitic c=2f
xcw_out out vss cparasitic c=4f
.ends
