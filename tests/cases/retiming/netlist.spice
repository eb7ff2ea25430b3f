* two cells as signoff writes them
.subckt stage inp inn outp outn vdd vss
xm1 outn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 outp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xr1 vdd outp vss rppd w=1u l=1.65u b=0
xr2 vdd outn vss rppd w=1u l=1.65u b=0
.ends

.subckt outbuf inp inn divp divn en outp outn ibias
+ vdd vss
* gate
xmg drive_n gate_p high vss sg13_lv_nmos w=12u l=0.13u ng=3 $ steers predrive_x only in this comment
xmh drive_p gate_n high vss sg13_lv_nmos w=12u
+ l=0.13u ng=3
xcw_sync sync_p vss cparasitic c=3f
.ends outbuf
