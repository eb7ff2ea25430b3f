.subckt div2_tspc in rstb out vdd vss

* reset
xm_rstn rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, reset is slow
xm_rstp rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* divider, the 2 um base stage of div16_tspc scaled by 0.4 with reset added
xm_t1 ta q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pmos stack twice the nmos for the rise
xm_t2 tx in ta vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_t3 tx q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm_t4 ty in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_t5 ty tx tb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_t6 tb in tr vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_tr1 tr rstb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ opens the evaluate path in reset
xm_tr2 ty rstb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ holds the middle node high in reset
xm_t7 q ty vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the buffer and the feedback
xm_t8 q in tc vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_t9 tc ty vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_tr3 q rst vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ pulls q low while the clock is low

* keeper
* holds q while the clock stands still, so that the divider keeps its state when its clock stops and has one at dc
xm_kp q ob vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak and long, the t8-t9 stack and xm_tr3 overcome it at once
xm_kn q ob vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak and long, xm_t7 overcomes it at once

* output driver for about 30 fF of logic
xm_o1n ob q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_o1p ob q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_o2n out ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ edges near 60 ps into 30 ff
xm_o2p out ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
xcw_ta ta vss cparasitic c=1f
xcw_tx tx vss cparasitic c=1f
xcw_ty ty vss cparasitic c=1f
xcw_tb tb vss cparasitic c=1f
xcw_tc tc vss cparasitic c=1f
xcw_tr tr vss cparasitic c=1f
xcw_q q vss cparasitic c=1f
xcw_rst rst vss cparasitic c=1f
xcw_ob ob vss cparasitic c=1f
xcw_out out vss cparasitic c=3f
.ends
