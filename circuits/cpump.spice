.subckt cpump up upb dn dnb park trim0 trim1 trim2 ibias vctrl vdd vss

* reference, a cascoded diode so the mirror sees the outputs' drain voltage
xmr1 nref ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five unit fingers, 4 ua each
xmr2 ibias vcn nref vss sg13_lv_nmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ cascode, same density as the output cascode
xcb ibias vss cap_cmim w=20u l=20u $ 0.6 pf against switch kickback on the gate line

* pmos reference and cascode gate bias
xmr3 nref2 ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ copy of mr1, 20 ua
xmr4 vbp vcn nref2 vss sg13_lv_nmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ copy of mr2
xmr5 vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ five unit fingers of the up source
xmr6 vcn vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ 20 ua into the cascode bias diode
xmr7 vcn vcn vss vss sg13_lv_nmos w=7u l=3u ng=5 as=1.54p ad=1.54p ps=10.6u pd=10.6u $ narrow and long, gate about 0.5 v, leaves 0.17 v across the sources
xcp vbp vdd cap_cmim w=20u l=20u $ 0.6 pf against switch kickback on the gate line
xcc vcn vss cap_cmim w=14u l=14u $ 0.3 pf

* trim control
xmti0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmti0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control
xmti1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmti1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control
xmti2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmti2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control
xmpip parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmpin parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control

* down source, 196 ua base and 16, 32, 64 ua trim legs
xmdn0 dsrc ibias vss vss sg13_lv_nmos w=98u l=2u ng=49 as=18.92p ad=18.92p ps=118.9u pd=118.9u $ 49 unit fingers, 0.76 of 260 ua
xmdn1 dsrc gn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 unit fingers
xmdg0n gn0 trim0 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmdg0p gn0 trim0b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmdo0 gn0 trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the leg off
xmdn2 dsrc gn1 vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 unit fingers
xmdg1n gn1 trim1 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmdg1p gn1 trim1b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmdo1 gn1 trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the leg off
xmdn3 dsrc gn2 vss vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ 16 unit fingers
xmdg2n gn2 trim2 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmdg2p gn2 trim2b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmdo2 gn2 trim2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the leg off
xmdc dcas vcn dsrc vss sg13_lv_nmos w=308u l=0.5u ng=77 as=59.12p ad=59.12p ps=341.6u pd=341.6u $ cascode, one finger for each unit of the largest code

* up source, 196 ua base and 16, 32, 64 ua trim legs
xmup0 usrc vbp vdd vdd sg13_lv_pmos w=392u l=4u ng=49 as=75.68p ad=75.68p ps=418.9u pd=418.9u $ 49 unit fingers, 0.76 of 260 ua
xmup1 usrc gp0 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 unit fingers
xmug0n gp0 trim0 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmug0p gp0 trim0b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmuo0 gp0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the leg off
xmup2 usrc gp1 vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 8 unit fingers
xmug1n gp1 trim1 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmug1p gp1 trim1b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmuo1 gp1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the leg off
xmup3 usrc gp2 vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ 16 unit fingers
xmug2n gp2 trim2 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the gate bias
xmug2p gp2 trim2b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the gate bias
xmuo2 gp2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the leg off

* switch drivers, park steers both sources to the dummy node
xmgdopa mgdo_s dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives a 10 um switch gate
xmgdopb sdo park mgdo_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives a 10 um switch gate
xmgdona sdo dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a 10 um switch gate
xmgdonb sdo park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a 10 um switch gate
xmgddpa sdd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 10 um switch gate
xmgddpb sdd parkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 10 um switch gate
xmgddna sdd dn mgdd_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 10 um switch gate
xmgddnb mgdd_s parkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 10 um switch gate
xmguopa suo up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 40 um switch gate
xmguopb suo parkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 40 um switch gate
xmguona suo up mguo_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 40 um switch gate
xmguonb mguo_s parkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a 40 um switch gate
xmgudpa mgud_s upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives a 40 um switch gate
xmgudpb sud park mgud_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives a 40 um switch gate
xmgudna sud upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a 40 um switch gate
xmgudnb sud park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a 40 um switch gate

* steering switches
xmsdo vctrl sdo dcas vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ a few millivolts at 300 ua
xmsdd dummy sdd dcas vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ matches msdo
xmsuo vctrl suo usrc vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ a few millivolts at 300 ua
xmsud dummy sud usrc vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ matches msuo

* replica amplifier, nmos and pmos input pairs in parallel to cover 0.25 v to vdd - 0.25 v
xman1 na vctrl ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ input pair, weak inversion
xman2 dummy dummy ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ input pair, follower feedback
xman3 na na vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ mirror load
xman4 dummy na vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ mirror load
xman5 ntail ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 20 ua tail
xmap1 pa vctrl ptail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ input pair, weak inversion
xmap2 dummy dummy ptail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ input pair, follower feedback
xmap3 pa pa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirror load
xmap4 dummy pa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirror load
xmap5 ptail vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ 20 ua tail
xcd dummy vss cap_cmim w=26u l=26u $ 1 pf holds the dummy node through a steering edge

* park to vdd/2
xrd1 vdd mid vss rppd w=0.5u l=34u b=1 $ 36 kohm, 17 ua through the divider
xrd2 mid vss vss rppd w=0.5u l=34u b=1 $ matches xrd1
xcm mid vss cap_cmim w=20u l=20u $ 0.6 pf
xmpkn vctrl park mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few kohm, vctrl settles in tens of nanoseconds
xmpkp vctrl parkb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few kohm, vctrl settles in tens of nanoseconds

* wire loads
xcw_nref nref vss cparasitic c=1f
xcw_nref2 nref2 vss cparasitic c=1f
xcw_vbp vbp vss cparasitic c=5f
xcw_vcn vcn vss cparasitic c=5f
xcw_ibias ibias vss cparasitic c=5f
xcw_trim0b trim0b vss cparasitic c=2f
xcw_trim1b trim1b vss cparasitic c=2f
xcw_trim2b trim2b vss cparasitic c=2f
xcw_parkb parkb vss cparasitic c=3f
xcw_gn0 gn0 vss cparasitic c=2f
xcw_gn1 gn1 vss cparasitic c=2f
xcw_gn2 gn2 vss cparasitic c=2f
xcw_gp0 gp0 vss cparasitic c=2f
xcw_gp1 gp1 vss cparasitic c=2f
xcw_gp2 gp2 vss cparasitic c=2f
xcw_dsrc dsrc vss cparasitic c=10f
xcw_dcas dcas vss cparasitic c=8f
xcw_usrc usrc vss cparasitic c=10f
xcw_mgdo_s mgdo_s vss cparasitic c=0.5f
xcw_mgdd_s mgdd_s vss cparasitic c=0.5f
xcw_mguo_s mguo_s vss cparasitic c=0.5f
xcw_mgud_s mgud_s vss cparasitic c=0.5f
xcw_sdo sdo vss cparasitic c=2f
xcw_sdd sdd vss cparasitic c=2f
xcw_suo suo vss cparasitic c=2f
xcw_sud sud vss cparasitic c=2f
xcw_na na vss cparasitic c=2f
xcw_pa pa vss cparasitic c=2f
xcw_ntail ntail vss cparasitic c=2f
xcw_ptail ptail vss cparasitic c=2f
xcw_dummy dummy vss cparasitic c=10f
xcw_mid mid vss cparasitic c=3f
xcw_vctrl vctrl vss cparasitic c=10f
.ends
