.subckt cml2cmos inp inn out vdd vss

* preamplifier
xm_ap pn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ switches fully on the 0.4 v of the latch
xm_an pp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr_tail tail vss vss rppd w=1u l=0.8u b=0 $ resistor tail because the block has no bias input, about 0.6 ma
xr_lp vdd pp vss rppd w=1u l=4.5u b=0 $ about 0.5 v swing, pole near 8 ghz
xr_ln vdd pn vss rppd w=1u l=4.5u b=0

* ac coupling
xc_p pp ap cap_cmim w=8u l=8u $ about 100 ff, five times the inverter gate
xc_n pn an cap_cmim w=8u l=8u
xr_p ap bp vss rhigh w=0.5u l=20u b=0 $ holds each input at its own trip point, which restores the duty cycle
xr_n an bn vss rhigh w=0.5u l=20u b=0

* self-biased inverters
xm_i1pn bp ap vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fanout near two into the driver
xm_i1pp bp ap vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ twice the nmos for a trip point near vdd/2
xm_i1nn bn an vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ second side loads the preamplifier alike
xm_i1np bn an vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output drivers
xm_i2pn out bp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the first tspc clock, about 16 ff
xm_i2pp out bp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_i2nn cn bn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ dummy keeps the two latch outputs loaded alike
xm_i2np cn bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire load
xcw_tail tail vss cparasitic c=1f
xcw_pp pp vss cparasitic c=3f
xcw_pn pn vss cparasitic c=3f
xcw_ap ap vss cparasitic c=1f
xcw_an an vss cparasitic c=1f
xcw_bp bp vss cparasitic c=2f
xcw_bn bn vss cparasitic c=2f
xcw_cn cn vss cparasitic c=1f
xcw_out out vss cparasitic c=4f
.ends
