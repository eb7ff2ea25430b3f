.subckt div2_cml inp inn outp outn ibias vdd vss

* clock gate bias
* the clock devices are the tail sources, which saves a device in the stack at 1.14 v
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for the 20 ua from bias_cgm, near 0.46 v
xm_sink pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 ua into the pmos mirror
xm_pdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a low vds error
xm_psource vb pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_replica vb vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a clock device scaled down 27 times, so each clock device carries about 0.9 ma at rest

* clock coupling
xc_p inp clkp cap_cmim w=10u l=10u $ 150 ff, ten times the gate, so the clock loses under 10 %
xc_n inn clkn cap_cmim w=10u l=10u
xr_bp clkp vb vss rhigh w=0.5u l=7u b=0 $ about 23 kohm, corner near 50 mhz
xr_bn clkn vb vss rhigh w=0.5u l=7u b=0

* master latch, transparent while inp is high
xm_mck1 mt_a clkp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two of these on each input stay under 15 ff
xm_mck2 mt_b clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_md1 mn outn mt_a vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ wide for a low vgs, so the clock device keeps its vds
xm_md2 mp outp mt_a vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_ml1 mn mp mt_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ holds the state, loop gain above one
xm_ml2 mp mn mt_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr_mp vdd mp vss rppd w=1u l=3.0u b=0 $ about 850 ohm, 0.55 v swing
xr_mn vdd mn vss rppd w=1u l=3.0u b=0

* slave latch, transparent while inn is high
xm_sck1 st_a clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_sck2 st_b clkp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_sd1 outn mp st_a vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_sd2 outp mn st_a vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_sl1 outn outp st_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm_sl2 outp outn st_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr_sp vdd outp vss rppd w=1u l=3.0u b=0
xr_sn vdd outn vss rppd w=1u l=3.0u b=0

* wire load
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
xcw_clkp clkp vss cparasitic c=2f
xcw_clkn clkn vss cparasitic c=2f
xcw_mp mp vss cparasitic c=3f
xcw_mn mn vss cparasitic c=3f
xcw_outp outp vss cparasitic c=3f
* one route is drawn longer, and the mismatch also breaks the exact symmetry that would hold a simulation at the metastable start
xcw_outn outn vss cparasitic c=4f
xcw_mt_a mt_a vss cparasitic c=1f
xcw_mt_b mt_b vss cparasitic c=1f
xcw_st_a st_a vss cparasitic c=1f
xcw_st_b st_b vss cparasitic c=1f
xcw_vb vb vss cparasitic c=2f
xcw_pbias pbias vss cparasitic c=2f
xcw_ibias ibias vss cparasitic c=5f
.ends
