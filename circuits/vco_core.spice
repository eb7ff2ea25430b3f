.subckt vco_core outp outn vctrl ibias vdd vss

* cross-coupled pair
xmn1 outp outn tail vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ near weak inversion, leaves the tail about 0.2 v
xmn2 outn outp tail vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmp1 outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u $ twice the nmos, tank common mode near 0.72 v
xmp2 outn outp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* tail mirror
* the rc on the mirror gate keeps the tail's swing off the gate, so the bias does not drift after start-up
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 ua reference, near weak inversion for a low vdsat
xrf ibias mirror vss rppd w=0.5u l=19u b=0 $ 10 kohm, with the gates and xcf a corner near 2 mhz
xcf mirror vss cap_cmim w=52u l=52u $ 4 pf, settles in about 0.4 us from enable
xmt tail mirror vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=125 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 ma with the tail near 0.2 v against the diode's 0.4 v

* varactor bias ladder
* taps at 0.75 and 0.90 of vdd, so the segments follow the supply with the control range
xrl1 vdd tap_high vss rppd w=0.5u l=11.5u b=0 $ 60 kohm ladder, 20 ua
xrl2 tap_high tap_low vss rppd w=0.5u l=17.3u b=0
xrl3 tap_low vss vss rppd w=0.5u l=86.6u b=0

* varactor segments
* 2u x 0.2u single-finger varactors give a q of 25 to 45, many fingers per instance lose it to gate resistance
* each segment's slope peaks near its tap less 0.5 v, and the tank's swing spreads it over about 0.5 v
* the segment on vdd is the largest because no tap can centre a segment above vctrl = 0.7 v
xccp1 outp gp1 cap_cmim w=12u l=12u $ 0.22 pf coupling
xmvp1 vctrl gp1 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=9 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 9:6:13 holds kvco at lock to 300-360 mhz/v
xrbp1 gp1 tap_low vss rppd w=0.5u l=19u b=0 $ 10 kohm, settles in 2 ns and costs the tank 2% of its q
xccn1 outn gn1 cap_cmim w=12u l=12u
xmvn1 vctrl gn1 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=9 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn1 gn1 tap_low vss rppd w=0.5u l=19u b=0

xccp2 outp gp2 cap_cmim w=12u l=12u
xmvp2 vctrl gp2 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=6 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp2 gp2 tap_high vss rppd w=0.5u l=19u b=0
xccn2 outn gn2 cap_cmim w=12u l=12u
xmvn2 vctrl gn2 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=6 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn2 gn2 tap_high vss rppd w=0.5u l=19u b=0

xccp3 outp gp3 cap_cmim w=12u l=12u
xmvp3 vctrl gp3 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=13 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp3 gp3 vdd vss rppd w=0.5u l=19u b=0
xccn3 outn gn3 cap_cmim w=12u l=12u
xmvn3 vctrl gn3 vctrl vss sg13_lv_nmos w=2u l=0.2u ng=1 m=13 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbn3 gn3 vdd vss rppd w=0.5u l=19u b=0

* fixed tank capacitance
* sets 8.8 ghz at code 0, so the bank's 31 units give a 1.19 frequency ratio
xcfp outp vss cap_cmim w=13.05u l=13.05u $ 0.25 pf
xcfn outn vss cap_cmim w=13.05u l=13.05u

* wire loads
xcw_outp outp vss cparasitic c=15f
xcw_outn outn vss cparasitic c=15f
xcw_tail tail vss cparasitic c=5f
xcw_ibias ibias vss cparasitic c=3f
xcw_mirror mirror vss cparasitic c=10f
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
