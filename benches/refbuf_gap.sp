refbuf gap flag on the reference's own edges
.include {header}
.include {netlist}
.option method=trap

* supplies
vrefbuf supply_ref 0 dc {vdd}
vload supply_load 0 dc {vdd}

* reference, one period stretched by holding its phase in the middle of a low half
bref ref_src 0 v={vdd / 2 * (1 + tanh(20 * sin(2 * pi * ({fref} * time - v(stretch)))))}
vstretch stretch 0 {stretch_wave}
rref ref_src ref_in 50 $ source impedance of the generator

* clear_gap from the logic
vclear clear_src 0 {clear_wave}
rclear clear_src clear_gap 200 $ output of a small logic flop
xcw_clear_gap clear_gap 0 cparasitic c=5f

xrefbuf ref_in ref gap clear_gap supply_ref 0 refbuf

* ref into the clock gates of the pfd and the logic divider
xload_refp load_ref ref supply_load supply_load sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ xmua3 and the divider's two pmos
xload_refn load_ref ref 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ xmub2 and the divider's two nmos
xcw_load_ref load_ref 0 cparasitic c=2f
xcw_ref ref 0 cparasitic c=8f

* gap into a synchroniser flop's input
xload_gapp load_gap gap supply_load supply_load sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xload_gapn load_gap gap 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw_gap gap 0 cparasitic c=5f

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {data} v(ref) v(gap) v(clear_gap) i(vrefbuf)
.endc
.end
