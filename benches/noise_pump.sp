noise pump
.include {header}
.include {netlist}

* supplies
vcp supply_cp 0 {vdd}
vbias supply_bias 0 {vdd}

* bias, unused outputs into diode loads
xbias supply_bias ibias_cp ibias_vco ibias_cml ibias_buf supply_bias 0 bias_cgm
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the tail mirror's diode
xdcml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the divider's diode
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the buffer's diode
xcw_ibcp ibias_cp 0 cparasitic c=20f

* switch drives through the phase detector's output resistance
vup up_drive 0 0
vupb upb_drive 0 {vdd}
vdn dn_drive 0 0
vdnb dnb_drive 0 {vdd}
rup up_drive up 1k noisy=0 $ a logic gate's output, left noiseless to keep the pump's own noise apart
rupb upb_drive upb 1k noisy=0
rdn dn_drive dn 1k noisy=0
rdnb dnb_drive dnb 1k noisy=0

* trim from calibration, comparison off
vpark park 0 0
vtrim0 trim0 0 {trim0}
vtrim1 trim1 0 {trim1}
vtrim2 trim2 0 {trim2}
vtrim_check trim_check 0 0
xcp up upb dn dnb park trim0 trim1 trim2 trim_check trim_high ibias_cp vctrl supply_cp 0 cpump
xcw_trim_high trim_high 0 cparasitic c=5f
xcw_vctrl vctrl 0 cparasitic c=15f

* control node held at the lock voltage, its current read as a voltage
vhold hold 0 dc {vctrl} ac 1
vsense hold vctrl 0
hsense sense 0 vsense 1

.control
set num_threads=1
noise v(sense) vhold dec {points} {start} {stop}
setplot previous
wrdata pump_off.txt onoise_spectrum
alter vup dc = {vdd}
alter vupb dc = 0
alter vdn dc = {vdd}
alter vdnb dc = 0
noise v(sense) vhold dec {points} {start} {stop}
setplot previous
wrdata pump_on.txt onoise_spectrum
.endc
.end
