* Pandrop error amplifier: PMOS pair, NMOS mirror load, a follower onto each pass gate, fast gate floor, output clamp sense

.subckt error_amp VIN VSS IBIAS PBIAS PFOL PRET INP INN X GATE_FAST GATE_RET FAST_ON RET_ON RAMP READY OVR CS KEEP

* tail, 6 bias units
* six copies of the bank's w=2 l=1 diode, so 0.5 uA there gives 3 uA here in
* fast mode and 0.025 uA gives 0.15 uA in retention; the pass stage's sense
* device adds about load/256 at CS in fast mode. The search (runs/sizing,
* make size, seed 1) sized a fixed 10 uA tail with a 1:400 sense. A fixed
* 3 uA moves the light-load crossover to about 0.5 MHz, below the output
* pole at 0.1 mA and at the keeper's hold, while the larger sense share keeps
* 22.5 uA at 5 mA, so the supply rejection there is unchanged.
XMT CS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, n-well on VIN
* INN drives the diode side, so a rising FB raises X
* body on VIN lifts V_SG at high VIN, which raises the ceiling of X
* w=234.86 l=0.48 (runs/sizing, make size, seed 1, best of generation 100); long for gain, wide for weak inversion,
* so V_SG stays near 0.9 V and the tail keeps its headroom at 1.62 V
XMN D1 INN CS VIN sky130_fd_pr__pfet_01v8 w=234.86 l=0.48 ad=68.1094 as=68.1094 pd=470.3 ps=470.3
XMP X INP CS VIN sky130_fd_pr__pfet_01v8 w=234.86 l=0.48 ad=68.1094 as=68.1094 pd=470.3 ps=470.3

* mirror load, w=27.68 l=4.65 (runs/sizing, make size, seed 1, best of generation 100)
* long channel for gain
XML1 D1 D1 NS VSS sky130_fd_pr__nfet_01v8 w=27.68 l=4.65 ad=8.0272 as=8.0272 pd=55.94 ps=55.94
XML2 X D1 NS VSS sky130_fd_pr__nfet_01v8 w=27.68 l=4.65 ad=8.0272 as=8.0272 pd=55.94 ps=55.94

* load sources, open in power-down and closed slowly by the enable ramp
* Without it the pulled-up X feeds the pair backwards into the load diode.
XMS NS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast follower source, 42 bias units (runs/sizing, make size, seed 1, best of generation 100)
* 84 uA puts the gate pole above the inner-loop crossover at 5 mA
XMF GATE_FAST PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast follower, 40 fingers of w=8.45 l=0.15 (runs/sizing, make size, seed 1, best of generation 100), own n-well on the gate
* wide and short for a low V_SG; a longer finger would match the
* retention path's gate level at the handover but costs supply rejection
XFF GATE_FAST X DF GATE_FAST sky130_fd_pr__pfet_01v8 w=8.45 l=0.15 m=40 ad=2.4505 as=2.4505 pd=17.48 ps=17.48
XMM DF FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* retention follower source, 50 PRET units (runs/sizing, make size, seed 1, best of generation 100)
* 2.5 uA in retention, more in the hold after MODE falls
XMR GATE_RET PRET VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* retention follower, 30 fingers of w=16 l=0.25, own n-well on the gate
* Set by hand between the search's 39 fingers at l=0.24 and the earlier 20,
* because the search sees neither end of the retention range. With 39, four
* of 30 samples at ff_hot, 1.98 V and 1 uA regulated with the clamp
* conducting 0.38 uA; with 20, ss_cold at 200 uA reached 4.1 % at 3 sigma.
* longer than the fast one, so DIBL leaves it a large V_SG at ff_hot and
* the retention gate reaches close to VIN
XFR GATE_RET X DR GATE_RET sky130_fd_pr__pfet_01v8 w=16 l=0.25 m=30 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMMR DR RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast gate floor, a class-AB pull-down below the follower's reach
* Its gate comes in two ports, the sinks and the feedback capacitor, so the
* core's testbench can break the floor's own loop between them.
Xfloor VIN VSS PFOL X GATE_FAST GATE_FAST FAST_ON gate_floor

* tail boost near the ceiling of X
* At ff_hot and light load the fast pass device needs its gate near the top
* of its range, so X sits within 0.1 V of the pair's common source and the
* 3 uA tail loses gain there (3.4 % at no load) and answers a load release
* slowly (1.35 V after 2 mA to 0.1 mA on the schematic). Once X is about two
* NMOS thresholds above VSS, XHN takes the 0.3 uA load of x_high_n and two
* PFOL units add about 3.4 uA to the tail. X stays below that at tt and
* ss_cold, and PFOL is off in retention.
XHU x_high_n PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN x_high_n X x_high_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD x_high_s x_high_s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS tail_boost x_high_n VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHT CS PFOL tail_boost VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew assist, pulls X down while FB is far below INP
Xboost VIN VSS IBIAS PBIAS INP INN X slew_boost

* fast-path keeper, sinks through the output clamp's OVR line
Xkeeper VIN VSS IBIAS FAST_ON RET_ON KEEP OVR keeper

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

* Fast gate floor. At ss_cold the follower cannot take the gate below
* X + V_SG(follower), about 0.81 V, while 5 mA needs about 0.62 V. A small
* pair compares X with LEVEL and, once X falls towards it, a 1:37 mirror
* sinks up to about 185 uA from GATE, so the loop then holds X near LEVEL
* and the gate goes where the load needs it. A capacitor from GATE to LEVEL
* closes a local loop that keeps the gate a low-impedance node once the
* follower has let go. It runs only while the fast path is enabled.
.subckt gate_floor VIN VSS PFOL X GATE GATE_CAP FAST_ON

* enable
XNP OFF FAST_ON VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN OFF FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply switch of the three bias branches, a few mV at 6 uA
XSW SUP OFF VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 3 follower-bias units (5.5 uA at tt)
* the pair and mirror sit inside the gate's local loop while the floor acts,
* and their poles need this current
XT S PFOL SUP VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level, about 0.19 V at tt and 0.21 V at ss_cold
* 0.4 uA into 330 kOhm. Below about 0.15 V at X the mirror load leaves
* saturation and the first stage loses its gain; with a level of 0.13 V the
* ss_cold samples reached 4.4 % at 3 sigma. At tt, 1.8 V and 5 mA the floor
* now takes about 5 uA.
XL LEVEL PFOL SUP VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drawn as 24 straight segments; 28.115 um each gives the resistance of one
* 700 um strip within 0.1 % at tt from 0 C to 85 C, because every segment
* adds a pair of contact heads (about 0.5 kOhm)
XRL1 LEVEL RL1 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL4 RL3 RL4 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL5 RL4 RL5 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL6 RL5 RL6 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL7 RL6 RL7 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL8 RL7 RL8 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL9 RL8 RL9 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL10 RL9 RL10 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL11 RL10 RL11 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL12 RL11 RL12 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL13 RL12 RL13 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL14 RL13 RL14 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL15 RL14 RL15 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL16 RL15 RL16 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL17 RL16 RL17 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL18 RL17 RL18 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL19 RL18 RL19 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL20 RL19 RL20 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL21 RL20 RL21 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL22 RL21 RL22 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL23 RL22 RL23 VSS sky130_fd_pr__res_high_po w=0.69 l=28.115
XRL24 RL23 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=28.115

* pair, n-well on the common source
* short and wide for a steep turn-off at small capacitance
XPA DA X S S sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB VSS LEVEL S S sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dead zone, 0.3 uA taken from the mirror input
* The pair still passes 0.1 uA at tt, 1.8 V and 5 mA. Without this the sink
* copies it 37 times, and more through the short sinks' DIBL, into the gate.
XDP DZ PFOL SUP VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN DZ DZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC DA DZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level clamp, a copy of the dead-zone diode with its source on LEVEL
* When the fast path is enabled the gate falls from VIN to the follower's
* floor and XCF kicks LEVEL about 0.6 V below VSS. The floor stays off
* until LEVEL is back above X, which at ss, 1.62 V and 0 C held the start
* for about 0.5 us. XLC sources about 15 uA with LEVEL 0.3 V below VSS
* and at most 2 nA at the level's own 0.2 V, against the 0.4 uA of XL.
XLC SUP DZ LEVEL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror, about 1:37 at ss_cold, held off by OFF
* Short sinks keep the mirror pole well above the inner-loop crossing
* (34 MHz at ss_cold and 5 mA). At l=0.15 throughout, mismatch dropped a
* third of the regulation samples out at ss_cold; the longer diode matches
* better, and the sinks' lower threshold at l=0.3 makes up the ratio. The
* sinks are separate instances because copies made with m share one
* mismatch draw. They give about 185 uA at most, against 85 uA at 5 mA.
XND DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSINK1 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK2 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK3 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK4 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK5 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK6 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK7 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK8 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK9 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK10 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK11 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK12 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK13 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSINK14 GATE DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO DA OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate feedback, 1 pF from GATE to LEVEL
* Once the follower has let go, the gate would be a high-impedance node
* driven by the floor's full gain from X, a third gain stage in the loop.
* Above 0.5 MHz (330 kOhm and 1 pF) LEVEL follows the gate, so the floor
* then holds the gate at X plus a constant, like a follower of about 1 mS.
* With the floor off the pair ignores LEVEL and the gate only sees 1 pF.
* Feedback into S through a resistor did the same, but the gate's fall at
* start-up dragged S down through the capacitor and starved the pair.
* top plate on LEVEL, because the bottom plate's capacitance to the
* substrate (24 fF in the first extraction) would load the high-impedance side
XCF LEVEL GATE_CAP sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gate_floor

* Fast-path keeper. With little pass current the output pole falls under
* the loop's crossover (ss_cold), and the fast pass device at the top of its
* gate range leaks more than a light load takes (ff_hot, 1.98 V). The
* keeper's sense finger (in the pass stage, 1:490) feeds KEEP against a
* 0.24 uA reference. The shortfall flows in the diode XKP and is copied about
* 48 times into OVR, which the 150-finger sink copies onto VOUT, a loop gain
* of about 15. With no load that holds the pass current near 80 uA at tt,
* and the keeper lets go near 95 uA. The clamp's comparator is off in fast
* mode, so OVR is free there. The keeper runs only while the fast path alone
* is in control; otherwise KEEP is held at VIN.
.subckt keeper VIN VSS IBIAS FAST_ON RET_ON KEEP OVR

* enable, FAST_ON high and RET_ON low
XKI1 keep_fast_n FAST_ON VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKI2 keep_fast_n FAST_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1 keep_nor keep_fast_n VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2 keep_on RET_ON keep_nor VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN3 keep_on keep_fast_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN4 keep_on RET_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, two IBIAS units in series, 0.24 uA
XKSW KEEP keep_on keep_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR1 keep_ref IBIAS keep_ref_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKR2 keep_ref_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shortfall diode and its copy into OVR, about 1:48
* The copy is short and narrow because its drain loads OVR, which the
* clamp must charge after a retention release: 48 um of drain at l = 1 um
* added 4.5 mV to the release peak at ss_cold on the schematic, 10 um at
* l = 0.5 um adds 1 mV.
XKP KEEP KEEP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKO OVR KEEP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off: KEEP at VIN
XKU KEEP keep_on VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper pole, 5 pF to VIN
* The keeper closes a loop through the main loop, so it must cross well
* below it: without this capacitor it crossed near 3 MHz and oscillated on
* the schematic. At 5 pF it crosses near 0.1 MHz, a fifth of the main loop's
* crossover at no load, whose margin its lag still trims. Bottom plate on
* VIN, the quiet side.
XKC KEEP VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends keeper

* Slew assist. With a 3 uA fixed tail the pair alone takes X down from VIN
* through Cc at about 0.75 V/us, and a fast start at ss_cold took 3.65 us. A
* small pair compares INN with INP at 1:3, so its INN side carries a quarter
* of its 0.5 uA at balance. A 0.24 uA dead zone takes that and more, so the
* copy into X is zero in regulation and grows to about 9 uA once FB is more
* than about 45 mV below INP. In retention PBIAS gives the pair 25 nA, below
* the dead zone, so the assist only acts in fast mode.
.subckt slew_boost VIN VSS IBIAS PBIAS INP INN X

* tail, one PBIAS unit
XST boost_s PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair, INP side three times wider
XSA boost_n INN boost_s VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB VSS INP boost_s VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead zone, two IBIAS units in series
XSZ1 boost_n IBIAS boost_z VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSZ2 boost_z IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* excess into X, 1:40
XSD boost_n boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK X boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends slew_boost
