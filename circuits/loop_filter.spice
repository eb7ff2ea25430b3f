.subckt loop_filter vctrl vss
xr vctrl zero vss rppd w=2u l=24.55u b=1 $ 6.7 kohm, wide for matching and low 1/f noise
xc1_1 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_2 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_3 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_4 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_5 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_6 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_7 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_8 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_9 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_10 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_11 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_12 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_13 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_14 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_15 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_16 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_17 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_18 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_19 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc1_20 zero vss cap_cmim w=30.5u l=30.5u $ twenty of 1.4 pf make c1 28 pf
xc2 vctrl vss cap_cmim w=32.6u l=32.6u $ 1.6 pf

* wire loads
xcw_zero zero vss cparasitic c=20f
.ends
