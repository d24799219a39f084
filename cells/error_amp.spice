* Pandrop error amplifier: PMOS pair, NMOS mirror load, PMOS follower onto the pass gate, output clamp sense

.subckt error_amp VIN VSS PBIAS PFOL INP INN X GATE EN MODE OVR

* tail, 10 bias units
* ten copies of the bank's w=2 l=1 diode, so 1 uA there gives 10 uA here
XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, n-well on VIN
* INN drives the diode side, so a rising FB raises X
* body on VIN lifts V_SG at high VIN, which raises the ceiling of X
* l=0.5 for gain (gm/gds near 120, against 32 at l=0.25); wide for weak
* inversion, so V_SG stays near 0.9 V and the tail keeps 0.1 V at 1.62 V
XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* mirror load
* long channel for gain; balance point near 0.6 V at 5 uA
XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load sources open in power-down
* without it the pulled-up X feeds the pair backwards into the load diode
XMS NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower source, 45 bias units
* 90 uA puts the gate pole above the inner-loop crossover at 5 mA
XMF GATE PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower fingers
* 40 fingers of w=16 l=0.15, own n-well on GATE to avoid body effect
* wide and short for a low V_SG, which sets the dropout at 1.62 V
* retention keeps one finger, so 2.25 uA of 90 uA gives the same V_SG
XFA GATE X VSS GATE sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFB GATE X DF GATE sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=39 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM DF MODE_SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slow turn-on of the finger switch
* The fingers must not join before PFOL has moved to its fast-mode level
* (about 0.15 us), or the gate drops and the pass device surges. A weak
* pull-up into a small MIM stretches the rising edge; the fall stays fast.
XBP MODE_N MODE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN MODE_N MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP MODE_SLOW MODE_N VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN MODE_SLOW MODE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS MODE_SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output clamp sense
* The retention first stage runs on 0.15 uA and cannot move X during a fast
* load release, so VOUT overshoots by the pass device's change in V_SG. This
* comparator of FB against INP puts its excess current into the diode OVR,
* which the pass stage copies into a sink on VOUT. It is off in regulation
* and runs in retention only; in fast mode the loop is fast enough. At ff_hot
* and 1.98 V it also takes the pass device's leakage at light load.
* tail, 40 follower-bias units through a MODE switch: 2 uA in retention
* the clamp turns on only as fast as this current charges OVR and the
* sink gates (0.4 pF); 1 uA gave a 1.31 V peak at tt, 2 uA gives 1.29 V
XOE OV MODE VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOT OCS PFOL OV VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, n-well on VIN; the FB side is three units against two, so the
* excess current starts at FB = INP + n V_T ln 1.5
XOR1 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOR2 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF1 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF2 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF3 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror from the FB side takes the INP side's current first
XOLA OA OA OS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOLB OVR OA OS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOS OS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the excess flows into the clamp diode; l=0.15, because the gate charge
* per unit of sink current grows with the square of the length
XOC OVR OVR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull-ups
XPX X EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends error_amp
