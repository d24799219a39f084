* Pandrop soft-start: RC ramp of the reference, held at VSS in power-down

.subckt soft_start VIN VSS VREF EN VREF_SS

* enable inverter
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp resistor, five 17.5 kOhm units
* half the resistance behind twice the capacitance keeps tau and stiffens
* VREF_SS against the supply ripple that the pair's gate capacitance couples
XR1 VREF S1 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR2 S1 S2 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR3 S2 S3 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR4 S3 S4 VSS sky130_fd_pr__res_high_po w=0.69 l=36.3
XR5 S4 VREF_SS VSS sky130_fd_pr__res_high_po w=0.69 l=36.3

* ramp capacitor, 4.8 pF
* With 88 kOhm tau is 0.42 us. The drawn core follows the ramp more slowly
* than its schematic, and with 4 pF VOUT overshot the 1 % band at ss_cold and
* settled at 3.05 us; the slower ramp keeps the peak inside it.
XC VREF_SS VSS sky130_fd_pr__cap_mim_m3_1 w=48.9 l=48.9

* reset while EN is low
XMR VREF_SS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends soft_start
