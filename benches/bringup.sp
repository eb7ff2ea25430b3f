loop bring-up, behavioural pump and oscillator
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {root}/circuits/loop_filter.spice
.param vmid=0.6

* linear oscillator and divider as a phase integrator, in reference cycles
bphase 0 phase i={{{kvco} * (v(vctrl) - vmid) / {ratio}}}
cphase phase 0 1
rphase phase 0 1e12

* linear phase detector and pump
bpump 0 vctrl i={{-{icp} * v(phase)}}
xfilter vctrl 0 loop_filter

.ic v(vctrl)=0.6 v(phase)={start}
.option method=trap
.tran 1n 1u
.control
set num_threads=1
run
wrdata bringup.txt v(phase) v(vctrl)
.endc
.end
