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

* reset when both outputs are active, through a delay
* the gate reads buffered copies, because a stacked gate on ub and db loaded the later one by the other's timing
xmrbup ur ub vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a light fixed load on ub
xmrbun ur ub vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, a light fixed load on ub
xmrbdp dr db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, a light fixed load on db
xmrbdn dr db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, a light fixed load on db
xmrspa rsn ur vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, minimum
xmrspb rsn dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, minimum
xmrsna rsn ur mrs_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at the pmos strength
xmrsnb mrs_s dr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, series pair at the pmos strength
xmrd1p rd1 rsn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, minimum drive into its gate load
xmrd1n rd1 rsn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, minimum drive into its gate load
xcrd1 vss rd1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load, with the next one the shortest reset that holds the detector's gain at fast
xmrd2p rd2 rd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, minimum drive into its gate load
xmrd2n rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, minimum drive into its gate load
xcrd2 vss rd2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate load, a transistor so the delay follows the pump's speed over the corners
xmrd3p rst rd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ squares the delayed edge into both reset devices
xmrd3n rst rd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the delayed edge into both reset devices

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

* window detector, each exclusive pulse delayed by the window samples itself
* the pulse arms a ramp that runs to its threshold however short the pulse, so the clock is always whole
* up and not dn
xmoup ou dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local complement, faster than the loaded complement lines
xmoun ou dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local complement, faster than the loaded complement lines
xmxupa xu_b up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxupb xu_b ou vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxuna xu_b up mxu_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxunb mxu_s ou vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxuip xu xu_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arms the window ramp, the only load on the gate
xmxuin xu xu_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arms the window ramp, the only load on the gate
xmsuip su xu_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the pulse for the sampling latch
xmsuin su xu_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the pulse for the sampling latch
xmaupa mau_p xu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, set by the pulse
xmaupb au_b au mau_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, set by the pulse
xmauna au_b xu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arm latch, set by the pulse
xmaunb au_b au vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ arm latch, set by the pulse
xmrupa mru_p ku vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, reset by the clock
xmrupb au au_b mru_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, reset by the clock
xmruna au ku vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arm latch, reset by the clock
xmrunb au au_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ arm latch, reset by the clock
xmwuip wu au_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the window resistor
xmwuin wu au_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the window resistor
xru wu ru vss rppd w=0.5u l=13.4u b=0 $ with the gate capacitor sets the window, about 400 ps at typical
xcu vdd ru vdd vdd sg13_lv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate held in inversion, about 45 ff; a mim plate would add its 10% corner to rppd's
xmtupa mtu_p ru vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtupb tu ru mtu_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtuna tu ru mtu_n vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtunb mtu_n ru vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtupf mtu_p tu vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hysteresis
xmtunf mtu_n tu vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hysteresis
xmkup ku tu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clock of the sampling latch
xmkun ku tu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock of the sampling latch
xmkbup ku_b ku vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock complement
xmkbun ku_b ku vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clock complement
xmlupa mlu_p su vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sampling latch, transparent while the clock is low
xmlupb mu_b ku mlu_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sampling latch, transparent while the clock is low
xmluna mu_b ku_b mlu_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sampling latch, transparent while the clock is low
xmlunb mlu_n su vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sampling latch, transparent while the clock is low
xmmup mu mu_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sampling latch feedback
xmmun mu mu_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sampling latch feedback
xmfupa mfu_p mu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfupb mu_b ku_b mfu_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfuna mu_b ku mfu_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfunb mfu_n mu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmsupa msu_p mu_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the flag while the clock is high on a high sample
xmsupb setu ku_b msu_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the flag while the clock is high on a high sample
xmsuna setu mu_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the flag while the clock is high on a high sample
xmsunb setu ku_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the flag while the clock is high on a high sample

* dn and not up
xmodp od up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local complement, faster than the loaded complement lines
xmodn od up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local complement, faster than the loaded complement lines
xmxdpa xd_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxdpb xd_b od vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxdna xd_b dn mxd_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxdnb mxd_s od vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on the pump drive
xmxdip xd xd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arms the window ramp, the only load on the gate
xmxdin xd xd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arms the window ramp, the only load on the gate
xmsdip sd xd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the pulse for the sampling latch
xmsdin sd xd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the pulse for the sampling latch
xmadpa mad_p xd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, set by the pulse
xmadpb ad_b ad mad_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, set by the pulse
xmadna ad_b xd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arm latch, set by the pulse
xmadnb ad_b ad vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ arm latch, set by the pulse
xmrdpa mrd_p kd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, reset by the clock
xmrdpb ad ad_b mrd_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ arm latch, reset by the clock
xmrdna ad kd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arm latch, reset by the clock
xmrdnb ad ad_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ arm latch, reset by the clock
xmwdip wd ad_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the window resistor
xmwdin wd ad_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the window resistor
xrd wd rd vss rppd w=0.5u l=13.4u b=0 $ with the gate capacitor sets the window, about 400 ps at typical
xcd vdd rd vdd vdd sg13_lv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate held in inversion, about 45 ff; a mim plate would add its 10% corner to rppd's
xmtdpa mtd_p rd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtdpb td rd mtd_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtdna td rd mtd_n vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtdnb mtd_n rd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ schmitt trigger, threshold a steady fraction of the supply
xmtdpf mtd_p td vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hysteresis
xmtdnf mtd_n td vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hysteresis
xmkdp kd td vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clock of the sampling latch
xmkdn kd td vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock of the sampling latch
xmkbdp kd_b kd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock complement
xmkbdn kd_b kd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clock complement
xmldpa mld_p sd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sampling latch, transparent while the clock is low
xmldpb md_b kd mld_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sampling latch, transparent while the clock is low
xmldna md_b kd_b mld_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sampling latch, transparent while the clock is low
xmldnb mld_n sd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sampling latch, transparent while the clock is low
xmmdp md md_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sampling latch feedback
xmmdn md md_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sampling latch feedback
xmfdpa mfd_p md vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfdpb md_b kd_b mfd_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfdna md_b kd mfd_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmfdnb mfd_n md vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback while the clock is high, so a marginal sample resolves to a rail
xmsdpa msd_p md_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the flag while the clock is high on a high sample
xmsdpb setd kd_b msd_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the flag while the clock is high on a high sample
xmsdna setd md_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the flag while the clock is high on a high sample
xmsdnb setd kd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the flag while the clock is high on a high sample

* complement loads, matching what the detector puts on up and dn
xmqup qu upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same gate area as the detector's pmos on up
xmqun qu upb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same gate area as the detector's nmos on up
xmqdp qd dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same gate area as the detector's pmos on dn
xmqdn qd dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same gate area as the detector's nmos on dn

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
xmlspa mls_s setu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series against the set pull-downs
xmlspb mls_t setd mls_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series against the set pull-downs
xmlspc flag_b hold mls_t vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series against the set pull-downs
xmlsna flag_b setu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outruns the hold pull-up
xmlsnd flag_b setd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outruns the hold pull-up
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
xcw_ur ur vss cparasitic c=0.5f
xcw_dr dr vss cparasitic c=0.5f
xcw_rsn rsn vss cparasitic c=0.8f
xcw_mrs_s mrs_s vss cparasitic c=0.3f
xcw_rd1 rd1 vss cparasitic c=1f
xcw_rd2 rd2 vss cparasitic c=1f
xcw_rst rst vss cparasitic c=2f
xcw_ux ux vss cparasitic c=0.8f
xcw_ut ut vss cparasitic c=0.8f
xcw_up up vss cparasitic c=3f
xcw_upb upb vss cparasitic c=3f
xcw_dx dx vss cparasitic c=0.8f
xcw_dt dt vss cparasitic c=0.8f
xcw_dn dn vss cparasitic c=3f
xcw_dnb dnb vss cparasitic c=3f
xcw_ou ou vss cparasitic c=0.8f
xcw_xu_b xu_b vss cparasitic c=1f
xcw_mxu_s mxu_s vss cparasitic c=0.3f
xcw_xu xu vss cparasitic c=2f
xcw_ru ru vss cparasitic c=1f
xcw_tu tu vss cparasitic c=1f
xcw_su su vss cparasitic c=1.5f
xcw_mtu_p mtu_p vss cparasitic c=0.3f
xcw_mtu_n mtu_n vss cparasitic c=0.3f
xcw_mau_p mau_p vss cparasitic c=0.3f
xcw_mru_p mru_p vss cparasitic c=0.3f
xcw_au au vss cparasitic c=1f
xcw_au_b au_b vss cparasitic c=1f
xcw_wu wu vss cparasitic c=2f
xcw_mu mu vss cparasitic c=0.8f
xcw_mfu_p mfu_p vss cparasitic c=0.3f
xcw_mfu_n mfu_n vss cparasitic c=0.3f
xcw_ku ku vss cparasitic c=1.5f
xcw_ku_b ku_b vss cparasitic c=1.5f
xcw_mlu_p mlu_p vss cparasitic c=0.3f
xcw_mlu_n mlu_n vss cparasitic c=0.3f
xcw_mu_b mu_b vss cparasitic c=1f
xcw_msu_p msu_p vss cparasitic c=0.3f
xcw_setu setu vss cparasitic c=1f
xcw_od od vss cparasitic c=0.8f
xcw_xd_b xd_b vss cparasitic c=1f
xcw_mxd_s mxd_s vss cparasitic c=0.3f
xcw_xd xd vss cparasitic c=2f
xcw_rd rd vss cparasitic c=1f
xcw_td td vss cparasitic c=1f
xcw_sd sd vss cparasitic c=1.5f
xcw_mtd_p mtd_p vss cparasitic c=0.3f
xcw_mtd_n mtd_n vss cparasitic c=0.3f
xcw_mad_p mad_p vss cparasitic c=0.3f
xcw_mrd_p mrd_p vss cparasitic c=0.3f
xcw_ad ad vss cparasitic c=1f
xcw_ad_b ad_b vss cparasitic c=1f
xcw_wd wd vss cparasitic c=2f
xcw_md md vss cparasitic c=0.8f
xcw_mfd_p mfd_p vss cparasitic c=0.3f
xcw_mfd_n mfd_n vss cparasitic c=0.3f
xcw_kd kd vss cparasitic c=1.5f
xcw_kd_b kd_b vss cparasitic c=1.5f
xcw_mld_p mld_p vss cparasitic c=0.3f
xcw_mld_n mld_n vss cparasitic c=0.3f
xcw_md_b md_b vss cparasitic c=1f
xcw_msd_p msd_p vss cparasitic c=0.3f
xcw_setd setd vss cparasitic c=1f
xcw_qu qu vss cparasitic c=1f
xcw_qd qd vss cparasitic c=1f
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
xcw_mls_t mls_t vss cparasitic c=0.5f
xcw_hold hold vss cparasitic c=1f
xcw_flag_b flag_b vss cparasitic c=1f
xcw_wide wide vss cparasitic c=3f
.ends
