.subckt div16_tspc in out vdd vss

* stage 1, q1 fed back to the input so each clock rise toggles it
* about twice the 2 um base stage in its clocked devices and its q1 pull-down, because at the slow corner
* q1 did not fall in a 5 ghz half period while s1y was precharged only to 0.83 v
xm_s11 s1a q1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos stack twice the nmos for the rise
xm_s12 s1x in s1a vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_s13 s1x q1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_s14 s1y in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=6.36u pd=6.36u $ precharges s1y near the rail within a half period at the slow corner
xm_s15 s1y s1x s1b vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=6.36u pd=6.36u
xm_s16 s1b in vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.275p ad=1.275p ps=6.36u pd=6.36u
xm_s17 q1 s1y vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=9.36u pd=9.36u $ drives the buffer and the feedback, as wide as the pull-down stack so q1 rises before the precharge cuts it off
xm_s18 q1 in s1c vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=7.36u pd=7.36u $ pulls q1 down in half a period against the buffer and feedback load
xm_s19 s1c s1y vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=7.36u pd=7.36u
xm_b1n c2 q1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ buffers the dynamic output, large enough that stage 2's clock has clean edges at 2.5 ghz
xm_b1p c2 q1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* stage 2, the 2 um base stage scaled by 0.6
xm_s21 s2a q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s22 s2x c2 s2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s23 s2x q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_s24 s2y c2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_s25 s2y s2x s2b vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s26 s2b c2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s27 q2 s2y vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xm_s28 q2 c2 s2c vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s29 s2c s2y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_b2n c3 q2 vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xm_b2p c3 q2 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u

* stage 3, the 2 um base stage scaled by 0.4
xm_s31 s3a q3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s32 s3x c3 s3a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s33 s3x q3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm_s34 s3y c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_s35 s3y s3x s3b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s36 s3b c3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s37 q3 s3y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s38 q3 c3 s3c vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s39 s3c s3y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_b3n c4 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_b3p c4 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stage 4, the 2 um base stage scaled by 0.4
xm_s41 s4a q4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s42 s4x c4 s4a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s43 s4x q4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm_s44 s4y c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_s45 s4y s4x s4b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s46 s4b c4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s47 q4 s4y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_s48 q4 c4 s4c vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_s49 s4c s4y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output driver for pfd and the counting divider
xm_o1n ob q4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_o1p ob q4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_o2n out ob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fb into the pfd, div2_tspc and wire, about 30 ff
xm_o2p out ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire load
xcw_s1a s1a vss cparasitic c=1f
xcw_s1x s1x vss cparasitic c=1f
xcw_s1y s1y vss cparasitic c=1f
xcw_s1b s1b vss cparasitic c=1f
xcw_s1c s1c vss cparasitic c=1f
xcw_q1 q1 vss cparasitic c=2f
xcw_c2 c2 vss cparasitic c=2f
xcw_s2a s2a vss cparasitic c=1f
xcw_s2x s2x vss cparasitic c=1f
xcw_s2y s2y vss cparasitic c=1f
xcw_s2b s2b vss cparasitic c=1f
xcw_s2c s2c vss cparasitic c=1f
xcw_q2 q2 vss cparasitic c=2f
xcw_c3 c3 vss cparasitic c=2f
xcw_s3a s3a vss cparasitic c=1f
xcw_s3x s3x vss cparasitic c=1f
xcw_s3y s3y vss cparasitic c=1f
xcw_s3b s3b vss cparasitic c=1f
xcw_s3c s3c vss cparasitic c=1f
xcw_q3 q3 vss cparasitic c=2f
xcw_c4 c4 vss cparasitic c=2f
xcw_s4a s4a vss cparasitic c=1f
xcw_s4x s4x vss cparasitic c=1f
xcw_s4y s4y vss cparasitic c=1f
xcw_s4b s4b vss cparasitic c=1f
xcw_s4c s4c vss cparasitic c=1f
xcw_q4 q4 vss cparasitic c=2f
xcw_ob ob vss cparasitic c=2f
xcw_out out vss cparasitic c=5f
.ends
