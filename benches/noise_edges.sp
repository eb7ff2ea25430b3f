noise edges
.include {header}
.include {netlist}

* supplies
vsupply supply 0 {vdd}
{bias}
* the stage's input held at its switching point
{stage}

* a weak shunt on every node lets the dynamic nodes of the tspc stages converge in the dc sweeps
.option rshunt=1e9

.control
set num_threads=1
{control}
.endc
.end
