* error amplifier for the substitution tests, with a pull-down the search does not size
.subckt error_amp VIN VSS PBIAS PFOL PRET INP INN X GATE_FAST GATE_RET FAST_ON RET_ON RAMP READY OVR CS
XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS NS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF GATE_FAST PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFF GATE_FAST X DF GATE_FAST sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=40 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM DF FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR GATE_RET PRET VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR GATE_RET X DR GATE_RET sky130_fd_pr__pfet_01v8 w=16 l=0.25 m=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMMR DR RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG GATE_FAST FAST_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPGR GATE_RET RET_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD1 GATE_FAST PDG PDS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 PDS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10
.ends error_amp
