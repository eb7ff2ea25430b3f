
* bias, unused outputs into diode loads
xbias supply ibias_cp ibias_vco ibias_cml ibias_buf supply 0 bias_cgm
xdcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stands for the pump's diode
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the tail mirror's diode
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stands for the buffer's diode
