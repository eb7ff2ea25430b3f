* inserted into the oscillator deck: the tank nodes held at points along the cycle, their currents read as voltages
vholdp hold_p 0 dc {vdd_half} ac 1
vholdn hold_n 0 dc {vdd_half}
vsensep hold_p outp 0
vsensen hold_n outn 0
hsensep sense_p 0 vsensep 1
hsensen sense_n 0 vsensen 1
hsensesum sense_sum 0 poly(2) vsensep vsensen 0 1 1
