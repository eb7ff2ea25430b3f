pfd window reference delay
{preamble}
.option method=trap

vref_supply supply_ref 0 {vdd}
vref ref_src 0 {ref_wave}
rref ref_src ref_in 50
xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf
* wire to the pfd and the logic's divider, with the divider's clock pin
xcw_ref ref 0 cparasitic c=10f
* the pfd held disabled, as the reference buffer's load
xpfd ref 0 0 0 up upb dn dnb wide supply_ref 0 pfd

* clear_gap held low by the logic, gap into its synchroniser
vclear_gap clear_gap_src 0 0
rclear_gap clear_gap_src clear_gap 200 $ output of a small logic flop
xcw_gap gap 0 cparasitic c=5f

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata delay.dat v(ref)
.endc
.end
