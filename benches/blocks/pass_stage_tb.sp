pass_stage block testbench
* the run script places the model header after this title line

.include cells/pass_stage.spice

* VIN feeds only the pass device, so -i(vvin) is its drain current into VOUT
Vvin vin 0 {vdd}
Vout vout 0 1.2
Vgate gate 0 0
Vx x 0 0.6
Vovr ovr 0 0

Xpass vin 0 gate x vout ovr pass_stage

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pass device against its gate, clamp sink off
dc Vgate 0 $&vdd_level 2m
let pass = -i(vvin)
wrdata pass.txt pass

* clamp sink against OVR, pass device off
alter @Vgate[dc] = vdd_level
dc Vovr 0 0.9 5m
let sink = -i(vvin) - i(vout)
wrdata clamp.txt sink
.endc

.end
