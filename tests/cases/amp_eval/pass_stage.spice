* pass stage for the substitution tests
.subckt pass_stage VIN VSS GATE_FAST GATE_RET X VOUT OVR SENSE rz_l=1
XMP VOUT GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSN SENSE GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=6.25 l=0.18 ad=1.81 as=1.81 pd=13.08 ps=13.08
XMR VOUT GATE_RET VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=500 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l={rz_l}
XMC VOUT OVR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=200 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pass_stage
