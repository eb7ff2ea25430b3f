.subckt refbuf ref_in ref vdd vss

* input coupling
* ac coupling lets a sine or a square of any offset reach the inverter's own trip point
xcc ref_in input cap_cmim w=20u l=20u $ 0.6 pf, far above the gate it drives
xrf input first vss rppd w=0.5u l=19u b=0 $ 10 kohm, settles the bias within a few reference periods

* self-biased first stage
xmp1 first input vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, it conducts class-a current at its trip point
xmn1 first input vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* squaring chain
xmp2 second first vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ restores full swing
xmn2 second first vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 third second vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn3 third second vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp4 ref third vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ fanout of two and a half, edges under 40 ps into the load
xmn4 ref third vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire loads
xcw_input input vss cparasitic c=3f
xcw_first first vss cparasitic c=2f
xcw_second second vss cparasitic c=2f
xcw_third third vss cparasitic c=3f
xcw_ref ref vss cparasitic c=15f
.ends
