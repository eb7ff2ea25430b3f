.control
set num_threads=1
save {probes}
tran {step} {stop} {start} {step}
wrdata outbuf.txt {probes}
quit
.endc
