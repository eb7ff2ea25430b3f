* a flat bank of two units, as an extraction names it
.subckt cdac_bank outp outn t0 t1 t2 t3 t4 t5 t6 b0 b1 vdd vss
X0 outp net_1 cap_cmim l=4u w=4u
X1 outn net_2 cap_cmim l=4u w=4u
X2 bias_1 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u
X3 net_1 t0 net_2 vss sg13_lv_nmos w=4.5u l=0.13u
X4 outp net_3 cap_cmim l=4u w=4u
X5 outn net_4 cap_cmim l=4u w=4u
X6 net_4 b0 net_3 vss sg13_lv_nmos w=4.5u l=0.13u
X7 net_5 b1 vss vss sg13_lv_nmos w=4.5u l=0.13u
.ends
