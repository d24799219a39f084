pass_stage block testbench
* the run script places the model header after this title line

.include cells/pass_stage.spice

* VIN feeds the pass devices and the two sense devices. SENSE and KEEP sit
* on their own sources near their levels in the regulator, so
* -i(vvin) - i(vsense) - i(vkeep) is the pass current into VOUT.
Vvin vin 0 {vdd}
Vout vout 0 1.2
Vsense sense 0 1.2
Vkeep keep 0 1.3
Vgate_fast gate_fast 0 0
Vgate_ret gate_ret 0 {vdd}
Vx x 0 0.6
Vovr ovr 0 0

Xpass vin 0 gate_fast gate_ret x vout ovr sense keep pass_stage

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xpass.xmr.msky130_fd_pr__pfet_01v8[id]

* fast device against its gate, retention gate at VIN, clamp sink off
dc Vgate_fast 0 $&vdd_level 2m
let pass = -i(vvin) - i(vsense) - i(vkeep)
let sense = i(vsense)
wrdata fast.txt pass sense

* retention device against its gate, fast gate at VIN
* The device's own drain current gives its leakage apart from the fast
* device's.
alter @Vgate_fast[dc] = vdd_level
dc Vgate_ret 0 $&vdd_level 2m
let pass = -i(vvin) - i(vsense) - i(vkeep)
let retention = @m.xpass.xmr.msky130_fd_pr__pfet_01v8[id]
wrdata retention.txt pass retention

* clamp sink against OVR, both pass devices off
alter @Vgate_ret[dc] = vdd_level
dc Vovr 0 0.9 5m
let sink = -i(vvin) - i(vsense) - i(vkeep) - i(vout)
wrdata clamp.txt sink
.endc

.end
