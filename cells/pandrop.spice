* Pandrop top level: core, pass stage, divider, soft-start, output capacitor and estimated wire loads

.include core.spice
.include pass_stage.spice
.include divider.spice
.include soft_start.spice

.subckt pandrop VIN VSS VREF IBIAS EN MODE VOUT
Xloop VIN VSS VREF IBIAS EN MODE VOUT GATE GATE pandrop_loop
.ends pandrop

* The regulator with the pass gate net in two pieces, GATE_AMP at the follower and
* GATE_PASS at the pass device. The top joins them; the stability testbench breaks
* the loop there, so every test sees the same netlist. rz_l is the length of
* the nulling resistor, changed only for the listed twice-Rz stability case.
.subckt pandrop_loop VIN VSS VREF IBIAS EN MODE VOUT GATE_AMP GATE_PASS rz_l=1

Xss VIN VSS VREF EN VREF_SS soft_start
Xcore VIN VSS IBIAS EN MODE VREF_SS FB X GATE_AMP OVR core
Xpass VIN VSS GATE_PASS X VOUT OVR pass_stage rz_l={rz_l}
Xdiv VOUT FB VSS divider

* output capacitor, 79 units of 25 um x 25 um, 100 pF
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=79

* estimated wire loads
CWX X VSS 20f
CWG GATE_PASS VSS 100f
CWF FB VSS 20f
CWV OVR VSS 20f
CWS VREF_SS VSS 20f
CWO VOUT VSS 200f

.ends pandrop_loop
