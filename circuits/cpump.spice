.subckt cpump up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias vctrl vdd vss

* reference, a cascoded diode so the mirror sees the outputs' drain voltage
xmr1 nref ibias vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.32p ad=1.74p ps=10.32u pd=7.74u $ six unit fingers share the bias current
xmr2 ibias vcn nref vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.64p ad=3.48p ps=18.32u pd=13.74u $ cascode, same density as the output cascode
xcb ibias vss cap_cmim w=20u l=20u $ 0.6 pf against switch kickback on the gate line

* pmos reference and cascode gate bias
xmr3 nref2 ibias vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.32p ad=1.74p ps=10.32u pd=7.74u $ copy of mr1
xmr4 vbp vcn nref2 vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.64p ad=3.48p ps=18.32u pd=13.74u $ copy of mr2
xmr5 vbp vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=34.32u pd=25.74u $ six unit fingers of the up source
xmr6 vcn vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=34.32u pd=25.74u $ the bias current into the cascode bias diode
xmr7 vcn vcn vss vss sg13_lv_nmos w=7u l=3u ng=5 as=1.218p ad=1.218p ps=5.94u pd=5.94u $ narrow and long, gate about 0.5 v, leaves 0.17 v across the sources
xcp vbp vdd cap_cmim w=20u l=20u $ 0.6 pf against switch kickback on the gate line
xcc vcn vss cap_cmim w=14u l=14u $ 0.3 pf

* start-up, the cascodes and the pmos reference hold each other off until ibias rises above vcn
xmst vdd ibias vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ off once running, ibias sits below vcn

* trim control
xmti0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ minimum, static control
xmti0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum, static control
xmti1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ minimum, static control
xmti1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum, static control
xmti2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ minimum, static control
xmti2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum, static control
xmpip parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ minimum, static control
xmpin parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum, static control
xmkip trim_checkb trim_check vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ minimum, static control
xmkin trim_checkb trim_check vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum, static control

* down source, 53 unit fingers and legs of 4, 8 and 16, so code 4 is 69 fingers
xmdn0 dsrc ibias vss vss sg13_lv_nmos w=106u l=2u ng=53 as=15.66p ad=15.66p ps=69.66u pd=69.66u $ 53 unit fingers, 0.77 of code 4; the comparison's copy keeps 25, so the trimmed loop gain sits mid kvco spread
xmdn1 dsrc gn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ 4 unit fingers
xmdg0n gn0 trim0 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmdg0p gn0 trim0b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmdo0 gn0 trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ turns the leg off
xmdn2 dsrc gn1 vss vss sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=12.9u pd=10.32u $ 8 unit fingers
xmdg1n gn1 trim1 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmdg1p gn1 trim1b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmdo1 gn1 trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ turns the leg off
xmdn3 dsrc gn2 vss vss sg13_lv_nmos w=32u l=2u ng=16 as=5.22p ad=4.64p ps=23.22u pd=20.64u $ 16 unit fingers
xmdg2n gn2 trim2 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmdg2p gn2 trim2b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmdo2 gn2 trim2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ turns the leg off
xmdc dcas vcn dsrc vss sg13_lv_nmos w=324u l=0.5u ng=81 as=47.56p ad=47.56p ps=187.78u pd=187.78u $ cascode, one finger for each unit of the largest code

* up source, 53 unit fingers and legs of 4, 8 and 16
xmup0 usrc vbp vdd vdd sg13_lv_pmos w=424u l=4u ng=53 as=62.64p ad=62.64p ps=231.66u pd=231.66u $ 53 unit fingers, 0.77 of code 4, as the down source
xmup1 usrc gp0 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=6.96p ad=4.64p ps=25.74u pd=17.16u $ 4 unit fingers
xmug0n gp0 trim0 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmug0p gp0 trim0b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmuo0 gp0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ turns the leg off
xmup2 usrc gp1 vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=11.6p ad=9.28p ps=42.9u pd=34.32u $ 8 unit fingers
xmug1n gp1 trim1 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmug1p gp1 trim1b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmuo1 gp1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ turns the leg off
xmup3 usrc gp2 vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=20.88p ad=18.56p ps=77.22u pd=68.64u $ 16 unit fingers
xmug2n gp2 trim2 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ passes the gate bias
xmug2p gp2 trim2b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ passes the gate bias
xmuo2 gp2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ turns the leg off

* park gating ahead of the drivers
xmgu1 gum_s upb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ nor, series pair
xmgu2 gum park gum_s vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ nor, series pair
xmgu3 gum upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nor
xmgu4 gum park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nor
xmgv1 gud up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand
xmgv2 gud parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand
xmgv3 gud up gud_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand, series pair
xmgv4 gud_s parkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand, series pair
xmgd1 gdm dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand
xmgd2 gdm parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u $ nand
xmgd3 gdm dn gdm_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nand, series pair
xmgd4 gdm_s parkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nand, series pair
xmge1 gdd_s dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nor, series pair
xmge2 gdd park gdd_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ nor, series pair
xmge3 gdd dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ nor
xmge4 gdd park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ nor

* switch drivers, sized to each gate for equal slews
xmdu1 suo gum vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ turns the 40 um up switch off
xmdu2 suo gum vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u $ turns the 40 um up switch on
xmdv1 sud gud vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ as xmdu1, the dummy switch is as large as msuo
xmdv2 sud gud vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u $ as xmdu2
xmdd1 sdo gdm vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=3.08u pd=3.08u $ turns the 10 um down switch on
xmdd2 sdo gdm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=1.78u pd=1.78u $ turns the 10 um down switch off
xmde1 sdd gdd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=3.08u pd=3.08u $ as xmdd1, the dummy switch is as large as msdo
xmde2 sdd gdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=1.78u pd=1.78u $ as xmdd2

* steering switches
xmsdo vctrl sdo dcas vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=9.24u pd=6.16u $ a few millivolts at 300 ua
xmsdd dummy sdd dcas vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=9.24u pd=6.16u $ as msdo, so dcas keeps its voltage whichever way the current goes
xmsuo vctrl suo usrc vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=7.25p ad=5.8p ps=27.9u pd=22.32u $ a few millivolts at 300 ua
xmsud dummy sud usrc vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=7.25p ad=5.8p ps=27.9u pd=22.32u $ as msuo, so usrc keeps its voltage whichever way the current goes

* replica amplifier, nmos and pmos input pairs in parallel to cover 0.25 v to vdd - 0.25 v
xman1 gp vctrl ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ input pair, weak inversion
xman2 na dummy ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ input pair, follower feedback
xman3 na na vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ mirror load
xman4 gp na vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ mirror load
xman5 ntail ibias vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.32p ad=1.74p ps=10.32u pd=7.74u $ tail, the bias current
xmap1 gn vctrl ptail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.48p ad=2.32p ps=13.74u pd=9.16u $ input pair, weak inversion
xmap2 pa dummy ptail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.48p ad=2.32p ps=13.74u pd=9.16u $ input pair, follower feedback
xmap3 pa pa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ mirror load
xmap4 gn pa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ mirror load
xmap5 ptail vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=34.32u pd=25.74u $ tail, the bias current

* class ab output, a floating source between the two output gates
xmop dummy gp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=18.32u pd=13.74u $ sources the whole icp near the top of the range
xmon dummy gn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ sinks the whole icp near the bottom of the range
xmfp gp vfp gn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u $ floating source, pmos half
xmfn gp vfn gn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ floating source, nmos half
xmft gp vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=4.64p ad=2.32p ps=17.16u pd=8.58u $ two unit fingers into the floating source
xmfb fb_s ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ two unit fingers out of the floating source
xmfc gn vcn fb_s vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ cascode, so the sink matches the source above it
xmbn1 bn1 bn1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ a quarter of mon, sets its idle current
xmbn2 vfn vfn bn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ matches mfn
xmbnt vfn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=8.58u pd=8.58u $ one unit finger
xmbp1 bp1 bp1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=7.16u pd=3.58u $ a quarter of mop, sets its idle current
xmbp2 vfp vfp bp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u $ matches mfp
xmbpt vfp ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ one unit finger
xccp gp dummy cap_cmim w=12u l=12u $ 0.2 pf, miller compensation
xccn gn dummy cap_cmim w=12u l=12u $ 0.2 pf, miller compensation
xcd dummy vss cap_cmim w=52u l=52u $ 4 pf, so the dummy barely moves while one source runs alone near lock; 1 pf added 2% to the charge per unit phase error

* park, vdd/2 from the divider and a term that follows temperature
* the bias current runs down rsil into a sink that draws as much again down rhigh from the divider; the term
* crosses zero where the two drops are equal, and the mix of rhigh and rppd cancels the sheet corners
xmkp1 park_v vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=34.32u pd=25.74u $ the bias current into the park node
xmkn1 pk_c vcn pk_s vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=32.06u pd=27.48u $ cascode of the sink
xmkn2 pk_s ibias vss vss sg13_lv_nmos w=24u l=2u ng=12 as=4.06p ad=3.48p ps=18.06u pd=15.48u $ twice the bias current out of the chain
xrpx park_v pk_c vss rsil w=1u l=129.8u b=9 $ about 9.1 kohm, the drop that grows with temperature
xrpc pk_m pk_c vss rhigh w=1u l=1.94u b=0 $ about 2.7 kohm, the drop that falls with temperature
xrp1 vdd pk_m vss rppd w=1u l=52.3u b=0 $ about 13 kohm, with xrp2 half of vdd and the rest of the drop
xrp2 pk_m vss vss rppd w=1u l=52.3u b=0 $ matches xrp1
xcpk pk_m vss cap_cmim w=20u l=20u $ 0.6 pf
xmpkn vctrl park park_v vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ a few kohm against the 20 kohm source
xmpkp vctrl parkb park_v vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u $ a few kohm against the 20 kohm source

* icp x r comparison, a copy of the trimmed down source into half of the filter resistor
xmkn0 ksrc ibias vss vss sg13_lv_nmos w=50u l=2u ng=25 as=7.54p ad=7.54p ps=33.54u pd=33.54u $ 25 unit fingers, the trim's target for the 53 of the pump
xmkl0 ksrc gn0 vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ half of the first leg
xmkl1 ksrc gn1 vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ half of the second leg
xmkl2 ksrc gn2 vss vss sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=12.9u pd=10.32u $ half of the third leg
xmkc krep vcn ksrc vss sg13_lv_nmos w=156u l=0.5u ng=39 as=23.2p ad=23.2p ps=91.6u pd=91.6u $ cascode, half of mdc
xmks0 ksup trim_checkb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=32.9u pd=26.32u $ about 15 ohm against 3.3 kohm, copy off while not checking
xrk1 ksup krep vss rppd w=2u l=24.55u b=1 $ same drawing as the filter resistor
xrk2 ksup krep vss rppd w=2u l=24.55u b=1 $ same drawing as the filter resistor

* threshold, a fraction of vdd below vdd
xmkts ktop trim_checkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ a few ohms against the 60 kohm divider
xrkt1 ktop kth vss rppd w=1u l=19.84u b=0 $ upper part of the divider
xrkt2 kth vss vss rppd w=1u l=40.3u b=0 $ lower part of the divider

* comparator, nmos pair near vdd, then a pmos gain stage
xmkp1 kd kth ktail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ large for a small offset
xmkp2 kco krep ktail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ matches xmkp1
xmkl3 kd kd vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ mirror load
xmkl4 kco kd vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=4.58u $ mirror load
xmkt ktail ibias kten vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ two unit fingers
xmkte kten trim_check vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ tail off while not checking
xmkco kco trim_checkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ holds the first stage while not checking
xmks kst kco vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=13.74u pd=9.16u $ twice the load, balances at the mirror's level
xmksl kst ibias ksle vss sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=7.74u pd=5.16u $ four unit fingers
xmksle ksle trim_check vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ stage off while not checking

* result, high only while checking and icp x r above the threshold
xmko1 kor kst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ minimum nor
xmko2 trim_high trim_checkb kor vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u $ minimum nor
xmko3 trim_high kst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum nor
xmko4 trim_high trim_checkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.08u pd=1.08u $ minimum nor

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
xcw_trim_checkb trim_checkb vss cparasitic c=3f
xcw_gn0 gn0 vss cparasitic c=2f
xcw_gn1 gn1 vss cparasitic c=2f
xcw_gn2 gn2 vss cparasitic c=2f
xcw_gp0 gp0 vss cparasitic c=2f
xcw_gp1 gp1 vss cparasitic c=2f
xcw_gp2 gp2 vss cparasitic c=2f
xcw_dsrc dsrc vss cparasitic c=10f
xcw_dcas dcas vss cparasitic c=8f
xcw_usrc usrc vss cparasitic c=10f
xcw_gum gum vss cparasitic c=1f
xcw_gud gud vss cparasitic c=1f
xcw_gdm gdm vss cparasitic c=1f
xcw_gdd gdd vss cparasitic c=1f
xcw_gum_s gum_s vss cparasitic c=0.5f
xcw_gud_s gud_s vss cparasitic c=0.5f
xcw_gdm_s gdm_s vss cparasitic c=0.5f
xcw_gdd_s gdd_s vss cparasitic c=0.5f
xcw_sdo sdo vss cparasitic c=2f
xcw_sdd sdd vss cparasitic c=2f
xcw_suo suo vss cparasitic c=3f
xcw_sud sud vss cparasitic c=2f
xcw_na na vss cparasitic c=2f
xcw_pa pa vss cparasitic c=2f
xcw_gp gp vss cparasitic c=3f
xcw_gn gn vss cparasitic c=3f
xcw_vfp vfp vss cparasitic c=1f
xcw_vfn vfn vss cparasitic c=1f
xcw_bn1 bn1 vss cparasitic c=1f
xcw_fb_s fb_s vss cparasitic c=1f
xcw_bp1 bp1 vss cparasitic c=1f
xcw_ntail ntail vss cparasitic c=2f
xcw_ptail ptail vss cparasitic c=2f
xcw_dummy dummy vss cparasitic c=10f
xcw_park_v park_v vss cparasitic c=3f
xcw_pk_c pk_c vss cparasitic c=3f
xcw_pk_s pk_s vss cparasitic c=2f
xcw_pk_m pk_m vss cparasitic c=3f
xcw_ksrc ksrc vss cparasitic c=5f
xcw_ksup ksup vss cparasitic c=3f
xcw_krep krep vss cparasitic c=3f
xcw_ktop ktop vss cparasitic c=1f
xcw_kth kth vss cparasitic c=2f
xcw_kd kd vss cparasitic c=1f
xcw_kco kco vss cparasitic c=1f
xcw_ktail ktail vss cparasitic c=1f
xcw_kten kten vss cparasitic c=0.5f
xcw_kst kst vss cparasitic c=1f
xcw_ksle ksle vss cparasitic c=0.5f
xcw_kor kor vss cparasitic c=0.5f
xcw_vctrl vctrl vss cparasitic c=10f
.ends
