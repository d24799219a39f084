* Pandrop error amplifier: PMOS pair, NMOS mirror load, a follower onto each pass gate, output clamp sense

.subckt error_amp VIN VSS PBIAS PFOL PRET INP INN X GATE_FAST GATE_RET FAST_ON RET_ON RAMP READY OVR CS

* tail, 10 bias units
* ten copies of the bank's w=2 l=1 diode, so 1 uA there gives 10 uA here;
* the pass stage's sense device adds about load/400 at CS in fast mode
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

* load sources, open in power-down and closed slowly by the enable ramp
* Without it the pulled-up X feeds the pair backwards into the load diode.
XMS NS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast follower source, 45 bias units
* 90 uA puts the gate pole above the inner-loop crossover at 5 mA
XMF GATE_FAST PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast follower, 40 fingers of w=16 l=0.15, own n-well on the gate
* l=0.22 puts the fast gate level at 150 uA within about 20 mV of the
* retention path's, so the paths swap cleanly; the pull-down covers the floor
XFF GATE_FAST X DF GATE_FAST sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=40 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM DF FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* retention follower source, 45 PRET units, 2.25 uA in both modes
XMR GATE_RET PRET VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* retention follower, 40 fingers of w=16 l=0.25, own n-well on the gate
* longer than the fast one, so DIBL leaves it a large V_SG at ff_hot and
* the retention gate reaches close to VIN
XFR GATE_RET X DR GATE_RET sky130_fd_pr__pfet_01v8 w=16 l=0.25 m=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMMR DR RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unused gate parked at VIN
XPG GATE_FAST FAST_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPGR GATE_RET RET_ON VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X held up until the bias is ready
XPX X READY VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output clamp sense
* The retention first stage runs on 0.15 uA and cannot move X during a fast
* load release, so VOUT overshoots by the pass device's change in V_SG. This
* comparator of FB against INP puts its excess current into the diode OVR,
* which the pass stage copies into a sink on VOUT. It is off in regulation
* and runs in retention only; in fast mode the loop is fast enough.
* tail, 40 PRET units through a switch: 2 uA in retention
* the clamp turns on only as fast as this current charges OVR and the
* sink gates (0.4 pF); 1 uA gave a 1.31 V peak at tt, 2 uA gives 1.29 V
XOI ret_off RET_ON VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOJ ret_off RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOE OV ret_off VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOT OCS PRET OV VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, n-well on VIN; the FB side is four units against two, so the
* excess current starts at FB = INP + n V_T ln 2, about 27 mV at 85 C.
* With 3:2 the ff_hot retention error plus the offsets reached the trip and
* one sample of 30 regulated on the clamp.
XOR1 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOR2 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOR3 OVR INP OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF1 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF2 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF3 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF4 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOF5 OA INN OCS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror from the FB side takes the INP side's current first
XOLA OA OA OS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOLB OVR OA OS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOS OS READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the excess flows into the clamp diode; l=0.15, because the gate charge
* per unit of sink current grows with the square of the length
XOC OVR OVR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends error_amp
