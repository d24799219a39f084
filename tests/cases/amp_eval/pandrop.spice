* top level for the substitution tests, ports out of the bench's order
.include core.spice
.include pass_stage.spice
.include divider.spice
.include soft_start.spice
.subckt pandrop_loop VIN VSS VREF IBIAS EN MODE VOUT RET_AMP RET_PASS FAST_AMP FAST_PASS OVR_PASS OVR_AMP FB_AMP FB_DIV rz_l=1
Xss VIN VSS VREF READY VREF_SS soft_start
Xcore VIN VSS IBIAS EN MODE VREF_SS FB_AMP X FAST_AMP RET_AMP OVR_AMP SENSE READY core
Xpass VIN VSS FAST_PASS RET_PASS X VOUT OVR_PASS SENSE pass_stage rz_l={rz_l}
Xdiv VOUT FB_DIV VSS divider
CWF FB_DIV VSS 20f
.ends pandrop_loop
