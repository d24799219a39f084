* Pandrop pass stage: fast and retention pass devices, load sense, Miller Cc and nulling Rz, output clamp sink

.subckt pass_stage VIN VSS GATE_FAST GATE_RET X VOUT OVR SENSE KEEP rz_l=0.74

* fast pass device, 250 fingers of 10 um
* 2.5 mm holds 5 mA at tt and 1.62 V; wider grows the gate pole's load
* l=0.18 keeps the threshold roll-off of l=0.15 away from the ff leakage floor
XMP VOUT GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load sense beside the fast device, 1:256
* Its drain current joins the pair's tail, so the first stage's gm, and the
* supply rejection at 100 kHz, grow with the load. The gate is parked at VIN
* in retention, so it carries nothing there. The search's design had 1:400
* on a 10 uA tail; 1:256 on the 3 uA tail gives the same 22.5 uA at 5 mA.
XMSN SENSE GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=9.75 l=0.18 ad=2.83 as=2.83 pd=20.08 ps=20.08

* keeper sense, 1:490
* Its drain is the keeper's diode node, about 0.5 V below VIN, so it sits
* near the pass device's own V_SD. Above the keeper's threshold it runs in
* triode and carries only the keeper's 0.24 uA reference.
XMK KEEP GATE_FAST VIN VIN sky130_fd_pr__pfet_01v8 w=5.1 l=0.18 ad=1.48 as=1.48 pd=10.78 ps=10.78

* retention pass device, 500 fingers of 10 um at l=0.25
* the longer channel leaks about ten times less per micron at ff_hot, so
* the gate need not reach VIN at 1 uA; 5 mm still carries 200 uA at ss_cold
XMR VOUT GATE_RET VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=500 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller capacitor, 3.7 pF (runs/sizing, make size, seed 1, best of generation 100)
XCC VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=42.7 l=42.7

* gate Miller capacitor, 1.2 pF from VOUT to the fast gate beside Cgd
* At ss_cold and 5 mA the pass device's gm puts the inner-loop crossing
* near 40 MHz, where the gate floor's local loop adds phase: 38 deg without
* it, 48 deg with 1 pF on the schematic. The drawn core's wiring on the
* floor's mirror node takes 3 deg of that back, and 1.2 pF returns them at a
* cost of 0.4 deg at 0.1 mA.
XCM VOUT GATE_FAST sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* nulling resistor, 873 Ohm (runs/sizing, make size, seed 1, best of generation 100)
* kept small because Rz with the X node capacitance adds a pole to the
* inner loop through Cc, which rings at 5 mA with a larger value
XRZ CZ X VSS sky130_fd_pr__res_high_po w=0.69 l={rz_l}

* output clamp sink, 150 copies of the error amplifier's clamp diode
* off in regulation; takes the pass device's excess after a load release,
* up to 0.3 mA with the clamp tail fully steered. In fast mode it carries
* the keeper's sink. More copies load OVR and turn on later: on the
* schematic at ss_cold, 300 gave a 1.32 V peak, 200 gave 1.312 V and 150
* gives 1.305 V, which pays for the keeper's copy and wiring on OVR.
XMC VOUT OVR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=150 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pass_stage
