pfdcp pump currents, park voltage and trim comparison
{preamble}
.option method=trap

* bias, outputs into their consumers' reference diodes
vbias supply_bias 0 {vdd}
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xvcod ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvcot supply_bias ibias_vco 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmld ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufd ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pump at code 4, the control voltage held
vcp supply_cp 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpark park 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vcheck trim_check 0 0
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
xcw_trim_high trim_high 0 cparasitic c=5f
vhold vctrl 0 {mid}

* loop filter alone for its resistor
vf filter 0 dc 0 ac 1
xlf filter 0 loop_filter

.control
set num_threads=1

* up and down currents over the control range
foreach level {levels}
  alter vhold dc=$level
  alter vup dc={vdd}
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc={vdd}
  op
  let up = i(vhold)
  echo "pump_up $level $&up"
  alter vup dc=0
  alter vupb dc={vdd}
  alter vdn dc={vdd}
  alter vdnb dc=0
  op
  let down = -i(vhold)
  echo "pump_dn $level $&down"
end

* comparison at every code, pump sourcing at mid-range
alter vhold dc={mid}
alter vdn dc=0
alter vdnb dc={vdd}
alter vup dc={vdd}
alter vupb dc=0
alter vcheck dc={vdd}
foreach b2 0 {vdd}
  foreach b1 0 {vdd}
    foreach b0 0 {vdd}
      alter vtrim2 dc=$b2
      alter vtrim1 dc=$b1
      alter vtrim0 dc=$b0
      op
      let high = v(trim_high)
      let up = i(vhold)
      echo "trim $b2 $b1 $b0 $&high $&up"
    end
  end
end

* trim_high must stay low, and the comparison draw nothing, with the check off
alter vtrim2 dc={vdd}
alter vtrim1 dc=0
alter vtrim0 dc=0
op
let supply = -i(vcp)
echo "check_on $&supply"
alter vcheck dc=0
op
let supply = -i(vcp)
let high = v(trim_high)
echo "check_off $&high $&supply"

* parked, the voltage at which the park source gives no current
alter vup dc=0
alter vupb dc={vdd}
alter vpark dc={vdd}
dc vhold {park_low} {park_high} 1m
meas dc park_v when i(vhold)=0
echo "park $&park_v"

ac lin 1 100meg 100meg
let rf = 1/real(-i(vf))
echo "filter $&rf"
.endc
.end
