* transmitter input pair standing in for the serializer's clock input, on its own supply
.subckt txload inp inn vtx vss
xm1 dp inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0.68e-12 ad=0.68e-12 ps=9.36e-6 pd=9.36e-6
xm2 dn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0.68e-12 ad=0.68e-12 ps=9.36e-6 pd=9.36e-6
xr1 vtx dp vss rppd w=1u l=2u b=0
xr2 vtx dn vss rppd w=1u l=2u b=0
xm3 tail bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36e-12 ad=1.36e-12 ps=17.4e-6 pd=17.4e-6
xm4 bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xr3 vtx bias vss rppd w=1u l=20u b=0
xcw_p inp vss cparasitic c=60f
xcw_n inn vss cparasitic c=60f
.ends txload
