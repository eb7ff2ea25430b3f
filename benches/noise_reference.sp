noise reference edges
.include {header}
.include {netlist}
.option method=trap

* supplies
vref_supply supply_ref 0 {vdd}
vlogic supply_logic 0 {vdd}

* reference through 50 ohm with real edges
vref ref_src 0 {clock}
rref ref_src ref_in 50 $ the reference source's impedance
xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

* loads, the phase detector and the logic clock divider
vfb fb 0 0
ven en 0 0
vclear clear 0 0
xpfd ref fb en clear up upb dn dnb wide supply_logic 0 pfd
xclkdiv ref supply_logic clk_logic supply_logic 0 div2_tspc
xcw_ref ref 0 cparasitic c=8f

.control
set num_threads=1
save {probes}
tran {step} {stop} 0 {step}
wrdata reference.txt {probes}
.endc
.end
