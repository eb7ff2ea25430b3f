loop on transistors, every block, started in lock with a phase step
.include {header}
.include {netlist}
.include {txpll}
.include {txload}
vdd vdd 0 dc {vdd}
vtx vtx 0 dc {vdd}

* reference, its phase set at the pause
bref ref_src 0 v={vdd / 2 * (1 + tanh(20 * sin(2 * pi * ({fref} * time - v(ref_delay)))))}
vref_delay ref_delay 0 pwl(0 {start_delay} 1 {start_delay})
rref ref_src ref_in 50 $ source impedance of the generator

* logic outputs, pfd_en, rstb and clear timed at the pause
{controls}
vclear clear_src 0 pulse(0 0 1 50p 50p 1 2)
rclear clear_src clear 200 $ output of a small logic flop

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

xdut ref_in txclkp txclkn fb clk_logic cnt_clk wide trim_high vctrl t0 t1 t2 t3 t4 t5 t6 b0 b1
+ pfd_en clear park trim0 trim1 trim2 trim_check bias_en out_en rstb gap clear_gap vdd 0 txpll
xtx txclkp txclkn vtx 0 txload

.ic v(vctrl)={vlock} v(xdut.tankp)={vdd / 2 + 0.2} v(xdut.tankn)={vdd / 2 - 0.2}
* the shunt only carries the operating point past the floating tspc nodes and the converter's coupled inverters
.option method=trap rshunt=1e10
.tran {step} {stop} 0 {step}
.control
set num_threads=1
save v(xdut.ref) v(fb) v(xdut.tankp) v(xdut.tankn) v(vctrl) v(wide) v(clk_logic) i(vdd) v(xdut.xfilter.zero){probes}
stop when time > {pause}
run

* fb period from the last two edges, since the first cycles run slow while the tank swing grows
meas tran fb_last when v(fb)={half} rise=last
let fb_window = fb_last - 1.5 * {period}
meas tran fb_before when v(fb)={half} rise=1 td=$&fb_window
meas tran ref_last when v(xdut.ref)={half} rise=last
let fb_period = fb_last - fb_before
let buffer_delay = ref_last - {start_delay} * {period} - {period} * floor((ref_last - {start_delay} * {period}) / {period} + 0.5)

* first checked fb edge after the reference has moved and the pfd is enabled
let pause = time[length(time) - 1]
let earliest = pause + {period} + {enable_lead} + {lag}
let first_fb = fb_last + fb_period * ceil((earliest - fb_last) / fb_period)
let first_ref = first_fb - {lag} - buffer_delay
let shift = first_ref / {period} - floor(first_ref / {period} + 0.5) - {start_delay}
let shift = shift - floor(shift + 0.5)
let moved = pause + {period}

* lead from the sixth checked cycle on, moved while the source is low
let jump = first_ref + ({lead_cycle} - 0.15) * {period}
let jumped = jump + 1p
let lead_shift = shift + {lead_move} / {period}
let delay = {start_delay} + shift
let lead_delay = {start_delay} + lead_shift
alter @vref_delay[pwl] = [ 0 {start_delay} $&pause {start_delay} $&moved $&delay $&jump $&delay $&jumped $&lead_delay 1 $&lead_delay ]

* pfd enabled and the logic clock released before the first checked edge, clear toggled after each clk_logic edge
let enable = first_ref + buffer_delay - {enable_lead}
let enabled = enable + 50p
let clear_time = first_ref + buffer_delay + {clear_lag}
alter @vpfd_en[pwl] = [ 0 0 $&enable 0 $&enabled {vdd_volts} ]
alter @vrstb[pwl] = [ 0 0 $&enable 0 $&enabled {vdd_volts} ]
alter @vclear[pulse] = [ 0 {vdd_volts} $&clear_time 50p 50p {clear_width} {clear_period} ]

let finish = first_fb + {cycles} * fb_period + {tail}
print pause fb_period buffer_delay first_fb first_ref shift finish
delete all
stop when time > $&finish
resume
wrdata transistors.txt v(xdut.ref) v(fb) v(xdut.tankp) v(xdut.tankn) v(vctrl) v(wide) v(clk_logic) i(vdd) v(xdut.xfilter.zero){probes}
.endc
.end
