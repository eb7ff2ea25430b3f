* a unit as an extraction gives it: a switch in two fingers, the bias resistor in three segments, their bodies floating
.subckt unit outp on bias vss
X0 outp a cap_cmim l=4u w=4u
X1 a on b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X5 b on a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 a m1 vss rhigh l=6u w=0.5u b=0
X3 m2 m1 vss rhigh l=6u w=0.5u b=0
X4 m2 bias vss rhigh l=6u w=0.5u b=0
C0 a vss 2e-15
C1 m1 vss 3e-15
C2 m2 vss 3e-15
C3 body outp 1e-15
C4 body vss 3e-15
Rfloat0 body 0 1e15
.ends unit
