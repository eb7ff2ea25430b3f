noise filter
.include {header}
.include {netlist}

* control node biased at the lock voltage through the pump's output resistance, noiseless so that only the filter counts
vbias bias 0 dc {vctrl} ac 1
rpump bias vctrl 1g noisy=0 $ far above the filter's impedance in the band
xfilter vctrl 0 loop_filter
xcw_vctrl vctrl 0 cparasitic c=15f

.control
set num_threads=1
noise v(vctrl) vbias dec {points} {start} {stop}
setplot previous
wrdata filter.txt onoise_spectrum
.endc
.end
