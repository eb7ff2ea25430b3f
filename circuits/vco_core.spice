.subckt vco_core outp outn vctrl ibias vdd vss

* cross-coupled pair
xmn1 outp outn tail vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ near weak inversion, leaves the tail about 0.25 v
xmn2 outn outp tail vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmp1 outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u $ twice the nmos, tank common mode near 0.72 v
xmp2 outn outp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* tail mirror
* minimum length keeps the mirror gate fast, because a long mirror let the bias drift for tens of ns after start-up
xmd ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 ua reference
xmt tail ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 160 rather than 125, the tail sits at 0.25 v against the diode's 0.6 v

* varactor bias ladder
* taps at 0.60 and 0.80 of vdd, so the segments follow the supply with the control range
xrl1 vdd tap_high vss rppd w=0.5u l=23.1u b=0 $ 60 kohm ladder, 20 ua
xrl2 tap_high tap_low vss rppd w=0.5u l=23.1u b=0
xrl3 tap_low vss vss rppd w=0.5u l=69.2u b=0

* varactor segments
* 2u x 0.2u single-finger varactors give a q of 25 to 45, many fingers per instance lose it to gate resistance
* the segment on vdd is the largest because no tap can centre a segment above vctrl = 0.72 V
xccp1 outp gp1 cap_cmim w=12u l=12u $ 0.22 pf coupling
xmvp1 vctrl gp1 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp1 gp1 tap_low vss rppd w=0.5u l=19u b=0 $ 10 kohm, settles in 2 ns and costs the tank 2% of its q
xccn1 outn gn1 cap_cmim w=12u l=12u
xmvn1 vctrl gn1 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn1 gn1 tap_low vss rppd w=0.5u l=19u b=0

xccp2 outp gp2 cap_cmim w=12u l=12u
xmvp2 vctrl gp2 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=7 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp2 gp2 tap_high vss rppd w=0.5u l=19u b=0
xccn2 outn gn2 cap_cmim w=12u l=12u
xmvn2 vctrl gn2 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=7 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn2 gn2 tap_high vss rppd w=0.5u l=19u b=0

xccp3 outp gp3 cap_cmim w=12u l=12u
xmvp3 vctrl gp3 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=22 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp3 gp3 vdd vss rppd w=0.5u l=19u b=0
xccn3 outn gn3 cap_cmim w=12u l=12u
xmvn3 vctrl gn3 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=22 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn3 gn3 vdd vss rppd w=0.5u l=19u b=0

* fixed tank capacitance
* sets 8.8 GHz at code 0, so the bank's 31 units give a 1.19 frequency ratio
xcfp outp vss cap_cmim w=12.45u l=12.45u $ 0.23 pf
xcfn outn vss cap_cmim w=12.45u l=12.45u

* wire loads
xcw_outp outp vss cparasitic c=15f
xcw_outn outn vss cparasitic c=15f
xcw_tail tail vss cparasitic c=5f
xcw_ibias ibias vss cparasitic c=3f
xcw_vctrl vctrl vss cparasitic c=5f
xcw_tap_high tap_high vss cparasitic c=2f
xcw_tap_low tap_low vss cparasitic c=2f
xcw_gp1 gp1 vss cparasitic c=2f
xcw_gn1 gn1 vss cparasitic c=2f
xcw_gp2 gp2 vss cparasitic c=2f
xcw_gn2 gn2 vss cparasitic c=2f
xcw_gp3 gp3 vss cparasitic c=2f
xcw_gn3 gn3 vss cparasitic c=2f
.ends
