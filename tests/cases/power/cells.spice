.subckt front a y vdd vss en
m1 y a vss vss nmos
.ends front
.subckt back a y
+ vdd vss
m1 y a vdd vdd pmos
.ends back
.lib parts.lib small
