bank and unit cell, differential admittance at 8 ghz
.include {header}
.include {netlist}
.option method=trap

* supplies
vdd supply 0 {vdd}

* off-plate level for the lone units, the bank's own divider copied
xrh1 supply high 0 rhigh w=0.5u l=9u b=0
xrh2 high 0 0 rhigh w=0.5u l=36u b=0
xch high 0 cap_cmim w=10u l=10u

* tank drive, half the test voltage on each side about mid-supply
vbank_on_p bank_on_p 0 dc {half_supply} ac 0.5
vbank_on_n bank_on_n 0 dc {half_supply} ac 0.5 180
vbank_off_p bank_off_p 0 dc {half_supply} ac 0.5
vbank_off_n bank_off_n 0 dc {half_supply} ac 0.5 180
vunit_on_p unit_on_p 0 dc {half_supply} ac 0.5
vunit_on_n unit_on_n 0 dc {half_supply} ac 0.5 180
vunit_off_p unit_off_p 0 dc {half_supply} ac 0.5
vunit_off_n unit_off_n 0 dc {half_supply} ac 0.5 180

* every cell on, every cell off
xbank_on bank_on_p bank_on_n supply supply supply supply supply supply supply supply supply supply 0 cdac_bank
xbank_off bank_off_p bank_off_n 0 0 0 0 0 0 0 0 0 supply 0 cdac_bank

* one unit on, one off
xunit_on unit_on_p unit_on_n supply high supply 0 cdac_bank_unit
xunit_off unit_off_p unit_off_n 0 high supply 0 cdac_bank_unit

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let omega = 2 * pi * {frequency}
* the source's current flows into its plus node, so the load draws its negative
let y_bank_on = -i(vbank_on_p)
let y_bank_off = -i(vbank_off_p)
let y_unit_on = -i(vunit_on_p)
let y_unit_off = -i(vunit_off_p)
let bank_c_on_ff = imag(y_bank_on) / omega * 1e15
let bank_c_off_ff = imag(y_bank_off) / omega * 1e15
let bank_rp_on_ohm = 1 / real(y_bank_on)
let bank_rp_off_ohm = 1 / real(y_bank_off)
let unit_c_on_ff = imag(y_unit_on) / omega * 1e15
let unit_c_off_ff = imag(y_unit_off) / omega * 1e15
let unit_rp_on_ohm = 1 / real(y_unit_on)
let unit_rp_off_ohm = 1 / real(y_unit_off)
print bank_c_on_ff
print bank_c_off_ff
print bank_rp_on_ohm
print bank_rp_off_ohm
print unit_c_on_ff
print unit_c_off_ff
print unit_rp_on_ohm
print unit_rp_off_ohm
.endc
.end
