.subckt cdac_bank outp outn t0 t1 t2 t3 t4 t5 t6 b0 b1 vdd vss
* 31 equal unit cells: 4 for each thermometer line, 2 for b1 and 1 for b0, so every cell has the unit's ratio

* off-plate bias
* off plates sit at 0.8 of vdd rather than vdd, so the tank's swing on them stays inside the thin oxide's rating
xrh1 vdd high vss rhigh w=0.5u l=9u b=0 $ 120 kohm divider, 10 ua
xrh2 high vss vss rhigh w=0.5u l=36u b=0
xch high vss cap_cmim w=10u l=10u $ 0.15 pf holds the level while cells switch

* thermometer cells
xt0u0 outp outn t0 high vdd vss cdac_bank_unit
xt0u1 outp outn t0 high vdd vss cdac_bank_unit
xt0u2 outp outn t0 high vdd vss cdac_bank_unit
xt0u3 outp outn t0 high vdd vss cdac_bank_unit
xt1u0 outp outn t1 high vdd vss cdac_bank_unit
xt1u1 outp outn t1 high vdd vss cdac_bank_unit
xt1u2 outp outn t1 high vdd vss cdac_bank_unit
xt1u3 outp outn t1 high vdd vss cdac_bank_unit
xt2u0 outp outn t2 high vdd vss cdac_bank_unit
xt2u1 outp outn t2 high vdd vss cdac_bank_unit
xt2u2 outp outn t2 high vdd vss cdac_bank_unit
xt2u3 outp outn t2 high vdd vss cdac_bank_unit
xt3u0 outp outn t3 high vdd vss cdac_bank_unit
xt3u1 outp outn t3 high vdd vss cdac_bank_unit
xt3u2 outp outn t3 high vdd vss cdac_bank_unit
xt3u3 outp outn t3 high vdd vss cdac_bank_unit
xt4u0 outp outn t4 high vdd vss cdac_bank_unit
xt4u1 outp outn t4 high vdd vss cdac_bank_unit
xt4u2 outp outn t4 high vdd vss cdac_bank_unit
xt4u3 outp outn t4 high vdd vss cdac_bank_unit
xt5u0 outp outn t5 high vdd vss cdac_bank_unit
xt5u1 outp outn t5 high vdd vss cdac_bank_unit
xt5u2 outp outn t5 high vdd vss cdac_bank_unit
xt5u3 outp outn t5 high vdd vss cdac_bank_unit
xt6u0 outp outn t6 high vdd vss cdac_bank_unit
xt6u1 outp outn t6 high vdd vss cdac_bank_unit
xt6u2 outp outn t6 high vdd vss cdac_bank_unit
xt6u3 outp outn t6 high vdd vss cdac_bank_unit

* binary cells
xb1u0 outp outn b1 high vdd vss cdac_bank_unit
xb1u1 outp outn b1 high vdd vss cdac_bank_unit
xb0u0 outp outn b0 high vdd vss cdac_bank_unit
.ends

* a high control line turns the switch on, and the inverter then pulls both plates to vss
* a low line leaves the switch off with both plates at high, which reverse-biases its junctions

.subckt cdac_bank_unit outp outn on high vdd vss
xca outp a cap_cmim w=4.0u l=3.25u $ 20 ff, so the step at 8 ghz stays under 49 mhz cold at the capacitors' high corner; shorter takes the ratio under 2.5 hot at their low corner
xcb outn b cap_cmim w=4.0u l=3.25u
xsw a on b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ drawn c_on/c_off 2.55 to 2.83 and on-state q about 25; a wider switch's strips and junctions pull the ratio under 2.5, and a narrower one lifts the top band into the divider's margin
xra a bias vss rhigh w=0.5u l=18u b=0 $ 50 kohm, light load on the off-state plates
xrb b bias vss rhigh w=0.5u l=18u b=0
xip bias on high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, static control
xin bias on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
