.subckt outbuf inp inn divp divn en outp outn ibias vdd vss
xmg drive_n gate_p high vss sg13_lv_nmos w=12u l=0.13u ng=3
