.subckt cdac_bank outp outn t0 t1 t2 t3 t4 t5 t6 b0 b1 vdd vss

* off-plate bias
* off plates sit at 0.8 of vdd rather than vdd, so the tank's swing on them stays inside the thin oxide's rating
xrh1 vdd high vss rhigh w=0.5u l=9u b=0 $ 120 kohm divider, 10 ua
xrh2 high vss vss rhigh w=0.5u l=36u b=0
xch high vss cap_cmim w=10u l=10u $ 0.15 pf holds the level while cells switch

* thermometer cells
xt0 outp outn t0 high vdd vss cdac_bank_quad
xt1 outp outn t1 high vdd vss cdac_bank_quad
xt2 outp outn t2 high vdd vss cdac_bank_quad
xt3 outp outn t3 high vdd vss cdac_bank_quad
xt4 outp outn t4 high vdd vss cdac_bank_quad
xt5 outp outn t5 high vdd vss cdac_bank_quad
xt6 outp outn t6 high vdd vss cdac_bank_quad

* binary cells
xb1 outp outn b1 high vdd vss cdac_bank_double
xb0 outp outn b0 high vdd vss cdac_bank_unit

* wire loads
xcw_outp outp vss cparasitic c=8f
xcw_outn outn vss cparasitic c=8f
xcw_high high vss cparasitic c=5f
.ends

* a high control line turns the switch on, and the inverter then pulls both plates to vss
* a low line leaves the switch off with both plates at high, which reverse-biases its junctions
* unit and double plates are 5% and 2% above 1:2:4 of area to make up for the fixed inverter and resistor parasitics

.subckt cdac_bank_unit outp outn on high vdd vss
xca outp a cap_cmim w=4.0u l=4.0u
xcb outn b cap_cmim w=4.0u l=4.0u
xsw a on b vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u $ c_on/c_off near 3, on-state q about 45
xra a bias vss rhigh w=0.5u l=18u b=0 $ 50 kohm, light load on the off-state plates
xrb b bias vss rhigh w=0.5u l=18u b=0
xip bias on high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, static control
xin bias on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw_a a vss cparasitic c=1f
xcw_b b vss cparasitic c=1f
xcw_bias bias vss cparasitic c=0.5f
.ends

.subckt cdac_bank_double outp outn on high vdd vss
xca outp a cap_cmim w=5.59u l=5.59u
xcb outn b cap_cmim w=5.59u l=5.59u
xsw a on b vss sg13_lv_nmos w=36u l=0.13u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
xra a bias vss rhigh w=0.5u l=18u b=0
xrb b bias vss rhigh w=0.5u l=18u b=0
xip bias on high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin bias on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw_a a vss cparasitic c=1.5f
xcw_b b vss cparasitic c=1.5f
xcw_bias bias vss cparasitic c=0.5f
.ends

.subckt cdac_bank_quad outp outn on high vdd vss
xca outp a cap_cmim w=7.85u l=7.85u
xcb outn b cap_cmim w=7.85u l=7.85u
xsw a on b vss sg13_lv_nmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
xra a bias vss rhigh w=0.5u l=18u b=0
xrb b bias vss rhigh w=0.5u l=18u b=0
xip bias on high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin bias on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw_a a vss cparasitic c=2f
xcw_b b vss cparasitic c=2f
xcw_bias bias vss cparasitic c=0.5f
.ends
