* Pandrop top level: core, pass stage, divider, soft-start, output capacitor and estimated wire loads

.include core.spice
.include pass_stage.spice
.include divider.spice
.include soft_start.spice

.subckt pandrop VIN VSS VREF IBIAS EN MODE VOUT
Xloop VIN VSS VREF IBIAS EN MODE VOUT GATE_FAST GATE_FAST GATE_RET GATE_RET FB FB OVR OVR pandrop_loop
.ends pandrop

* The regulator with every net that the stability testbench breaks in two
* pieces. Each pass gate has *_AMP at its follower and *_PASS at its pass
* device, FB has FB_DIV at the divider and FB_AMP at the core's INN, and the
* clamp's OVR has OVR_AMP at the core and OVR_PASS at the sink. The top joins
* them, so every test sees the same netlist. rz_l is the length of the
* nulling resistor, changed only for the listed twice-Rz stability case.
.subckt pandrop_loop VIN VSS VREF IBIAS EN MODE VOUT FAST_AMP FAST_PASS RET_AMP RET_PASS FB_DIV FB_AMP OVR_AMP OVR_PASS rz_l=0.74

* the soft-start ramp waits for the bias, not for EN alone
Xss VIN VSS VREF READY VREF_SS soft_start
Xcore VIN VSS IBIAS EN MODE VREF_SS FB_AMP X FAST_AMP RET_AMP OVR_AMP SENSE READY KEEP core
Xpass VIN VSS FAST_PASS RET_PASS X VOUT OVR_PASS SENSE KEEP pass_stage rz_l={rz_l}
Xdiv VOUT FB_DIV VSS divider

* output capacitor, 79 units of 25 um x 25 um, 100 pF
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=79

* estimated wire loads
CWX X VSS 20f
CWG FAST_PASS VSS 100f
CWR RET_PASS VSS 100f
CWF FB_DIV VSS 20f
CWV OVR_PASS VSS 20f
CWS VREF_SS VSS 20f
CWE SENSE VSS 20f
CWK KEEP VSS 20f
CWY READY VSS 10f
CWO VOUT VSS 200f

.ends pandrop_loop
