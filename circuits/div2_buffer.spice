.subckt div2_buffer inp inn outp outn vdd vss

* one chain an output, so div2_cml sees the same load on both sides and the outputs need no inverter to part them
* each chain is a pair with a current-mirror load, whose single output swings wide, then an inverter behind a capacitor
xm_pd mirror_p inn tail_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of cml2cmos's pair: div2_cml already drives the converter, and a 4 um pair here cut its margin at slow to 5%
xm_pa amp_p inp tail_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_tp tail_p vss vss rppd w=0.5u l=2.8u b=0 $ about 1.6 kohm, near 0.2 ma
xm_pm mirror_p mirror_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, the mirror pole stays well above 4 ghz
xm_po amp_p mirror_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_p amp_p invert_p cap_cmim w=10u l=10u $ about 150 ff, ten times the inverter's gate
xr_p invert_p drive_p vss rhigh w=0.5u l=2.5u b=0 $ holds the inverter at its trip point, so the duty cycle cannot drift
xm_ipn drive_p invert_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ipp drive_p invert_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos for a trip point near vdd/2
xm_opn outn drive_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ rail to rail into the flops' clock gates
xm_opp outn drive_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xm_nd mirror_n inp tail_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_na amp_n inn tail_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_tn tail_n vss vss rppd w=0.5u l=2.8u b=0
xm_nm mirror_n mirror_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_no amp_n mirror_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_n amp_n invert_n cap_cmim w=10u l=10u
xr_n invert_n drive_n vss rhigh w=0.5u l=2.5u b=0
xm_inn drive_n invert_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_inp drive_n invert_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_onn outp drive_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_onp outp drive_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire load
xcw_tail_p tail_p vss cparasitic c=1f
xcw_tail_n tail_n vss cparasitic c=1f
xcw_mirror_p mirror_p vss cparasitic c=1f
xcw_mirror_n mirror_n vss cparasitic c=1f
xcw_amp_p amp_p vss cparasitic c=2f
xcw_amp_n amp_n vss cparasitic c=2f
xcw_invert_p invert_p vss cparasitic c=1f
xcw_invert_n invert_n vss cparasitic c=1f
xcw_drive_p drive_p vss cparasitic c=1f
xcw_drive_n drive_n vss cparasitic c=1f
xcw_outp outp vss cparasitic c=2f
xcw_outn outn vss cparasitic c=2f
.ends
