* Pandrop soft-start: RC ramp of the reference, held at VSS in power-down

.subckt soft_start VIN VSS VREF EN VREF_SS

* enable inverter
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp resistor, four 17.5 kOhm units
* a low resistance into a large capacitor stiffens VREF_SS against the
* supply ripple that the pair's gate capacitance couples
XR1 VREF S1 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR2 S1 S2 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR3 S2 S3 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR4 S3 VREF_SS VSS sky130_fd_pr__res_high_po w=0.69 l=36.3

* ramp capacitor, 4.8 pF
* 70 kOhm and 4.8 pF give 0.34 us. The output enters its 1 % band about
* 4.6 time constants after READY, and the high passives, 85 C and the
* pair's gate at 1.98 V stretch the ramp by about 30 % against tt, so the
* slow end sets the value.
XC VREF_SS VSS sky130_fd_pr__cap_mim_m3_1 w=48.9 l=48.9

* reset while EN is low
XMR VREF_SS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends soft_start
