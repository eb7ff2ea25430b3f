.subckt pfd ref fb en clear up upb dn dnb wide vdd vss

* enable
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, static control
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static control

* reference flip-flop, d tied high
xmua2 ua_s2 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series enable device, no fight with the enable discharge
xmua3 ua ref ua_s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge while the clock is low, two nanoseconds to do it
xmua4 ua rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset discharge, outruns the precharge when the phase error passes half a period
xmua5 ua enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds reset while disabled
xmub1 ub ua vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ ends the output pulse, in the reset loop
xmub2 ub ref ub_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, fast edge into the output and reset loads
xmub3 ub_s ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, fast edge into the output and reset loads

* feedback flip-flop, d tied high
xmda2 da_s2 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series enable device, no fight with the enable discharge
xmda3 da fb da_s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge while the clock is low, two nanoseconds to do it
xmda4 da rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset discharge, outruns the precharge when the phase error passes half a period
xmda5 da enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds reset while disabled
xmdb1 db da vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ ends the output pulse, in the reset loop
xmdb2 db fb db_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, fast edge into the output and reset loads
xmdb3 db_s da vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, fast edge into the output and reset loads

* reset when both outputs are active
xmrspa mrs_s ub vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in the reset loop, sized for its rising edge into four gates
xmrspb rst db mrs_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in the reset loop, sized for its rising edge into four gates
xmrsna rst ub vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ in the reset loop, sized for its rising edge into four gates
xmrsnb rst db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ in the reset loop, sized for its rising edge into four gates

* up and upb outputs
xmutn ut vdd ub vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on, matches the extra stage of the complement
xmutp ut vss ub vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on, matches the extra stage of the complement
xmuop up ut vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the pump gates and the window detector
xmuon up ut vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the pump gates and the window detector
xmuxp ux ub vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first of two stages
xmuxn ux ub vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first of two stages
xmukp ub ux vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, holds the stage while its clock stands still
xmukn ub ux vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, holds the stage while its clock stands still
xmuobp upb ux vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the pump gates and the window detector
xmuobn upb ux vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the pump gates and the window detector

* dn and dnb outputs
xmdtn dt vdd db vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on, matches the extra stage of the complement
xmdtp dt vss db vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on, matches the extra stage of the complement
xmdop dn dt vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the pump gates and the window detector
xmdon dn dt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the pump gates and the window detector
xmdxp dx db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first of two stages
xmdxn dx db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first of two stages
xmdkp db dx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, holds the stage while its clock stands still
xmdkn db dx vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, holds the stage while its clock stands still
xmdobp dnb dx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the pump gates and the window detector
xmdobn dnb dx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the pump gates and the window detector

* window detector, difference of up and dn integrated and thresholded
xmwxn1 diff up mwx_n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against the integrator resistor
xmwxn2 mwx_n1 dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against the integrator resistor
xmwxn3 diff upb mwx_n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against the integrator resistor
xmwxn4 mwx_n2 dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against the integrator resistor
xmwxp1 mwx_p up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against the integrator resistor
xmwxp2 mwx_p dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against the integrator resistor
xmwxp3 diff upb mwx_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against the integrator resistor
xmwxp4 diff dnb mwx_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against the integrator resistor
xrw diff ramp vss rppd w=0.5u l=12.5u b=0 $ with xcw sets the 400 ps window
xcw ramp vss cap_cmim w=5.7u l=5.7u $ about 50 ff
xmwsp ramp_b ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold skewed low, near 0.47 v
xmwsn ramp_b ramp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ threshold skewed low, near 0.47 v
xmwtp set ramp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the set
xmwtn set ramp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares the set

* clear pulse on both edges of clear
xmcd1p cd1 clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, sets the clear pulse width
xmcd1n cd1 clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, sets the clear pulse width
xmcd2p cd2 cd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, sets the clear pulse width
xmcd2n cd2 cd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, sets the clear pulse width
xmcd3p cd3 cd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, sets the clear pulse width
xmcd3n cd3 cd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, sets the clear pulse width
xmcd4p cd4 cd3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, sets the clear pulse width
xmcd4n cd4 cd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, sets the clear pulse width
xmcxn1 clr clear mcx_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmcxn2 mcx_n1 cd4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmcxn3 clr cd1 mcx_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmcxn4 mcx_n2 cd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmcxp1 mcx_p clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmcxp2 mcx_p cd4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmcxp3 clr cd1 mcx_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmcxp4 clr cd3 mcx_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum

* sticky flag, set wins over clear
xmlhpa mlh_s clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmlhpb hold flag_b mlh_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmlhna hold clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xmlhnb hold flag_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xmlspa mls_s set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmlspb flag_b hold mls_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xmlsna flag_b set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xmlsnb flag_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xmlop wide flag_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output to the logic
xmlon wide flag_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output to the logic

* wire loads
xcw_enb enb vss cparasitic c=2f
xcw_ua_s2 ua_s2 vss cparasitic c=0.3f
xcw_ua ua vss cparasitic c=1f
xcw_ub ub vss cparasitic c=1.5f
xcw_ub_s ub_s vss cparasitic c=0.3f
xcw_da_s2 da_s2 vss cparasitic c=0.3f
xcw_da da vss cparasitic c=1f
xcw_db db vss cparasitic c=1.5f
xcw_db_s db_s vss cparasitic c=0.3f
xcw_mrs_s mrs_s vss cparasitic c=0.5f
xcw_rst rst vss cparasitic c=2f
xcw_ux ux vss cparasitic c=0.8f
xcw_ut ut vss cparasitic c=0.8f
xcw_up up vss cparasitic c=3f
xcw_upb upb vss cparasitic c=3f
xcw_dx dx vss cparasitic c=0.8f
xcw_dt dt vss cparasitic c=0.8f
xcw_dn dn vss cparasitic c=3f
xcw_dnb dnb vss cparasitic c=3f
xcw_mwx_n1 mwx_n1 vss cparasitic c=0.5f
xcw_mwx_n2 mwx_n2 vss cparasitic c=0.5f
xcw_mwx_p mwx_p vss cparasitic c=0.5f
xcw_diff diff vss cparasitic c=1.5f
xcw_ramp ramp vss cparasitic c=1f
xcw_ramp_b ramp_b vss cparasitic c=1f
xcw_set set vss cparasitic c=1f
xcw_cd1 cd1 vss cparasitic c=4f
xcw_cd2 cd2 vss cparasitic c=4f
xcw_cd3 cd3 vss cparasitic c=4f
xcw_cd4 cd4 vss cparasitic c=4f
xcw_mcx_n1 mcx_n1 vss cparasitic c=0.5f
xcw_mcx_n2 mcx_n2 vss cparasitic c=0.5f
xcw_mcx_p mcx_p vss cparasitic c=0.5f
xcw_clr clr vss cparasitic c=1f
xcw_mlh_s mlh_s vss cparasitic c=0.5f
xcw_mls_s mls_s vss cparasitic c=0.5f
xcw_hold hold vss cparasitic c=1f
xcw_flag_b flag_b vss cparasitic c=1f
xcw_wide wide vss cparasitic c=3f
.ends
