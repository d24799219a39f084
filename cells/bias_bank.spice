* Pandrop bias bank: tail (PBIAS), fast follower (PFOL), retention follower (PRET), mode and enable timing

.subckt bias_bank VIN VSS IBIAS EN MODE PBIAS PFOL PRET FAST_ON RET_ON RAMP READY

* NMOS unit for every mirror is w=2 l=4. At 0.5 uA a unit sits in moderate
* inversion (Vdsat near 0.1 V), which leaves room under PFOL at ss_cold,
* where the PFOL diode holds the segment drains only about 0.43 V above VSS.

* reference diode, 20 units at 0.5 uA each
XMD1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD14 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD16 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD17 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD18 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD19 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD20 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PBIAS fast segment, 1 unit for IBIAS/20
XMBF1 pbias_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PBIAS retention segment, one string of 19 series units for IBIAS/400.
* We stack units rather than draw one l=124 device, because the kit's nfet
* bins stop at l=20 and a string of units keeps the diode's edge behaviour.
* The count is trimmed from the ideal 20: the diode units gain about 7 % from
* output conductance at Vds = Vgs and the long string does not.
XMBR1 pbias_retention IBIAS pbias_retention_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR2 pbias_retention_1 IBIAS pbias_retention_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR3 pbias_retention_2 IBIAS pbias_retention_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR4 pbias_retention_3 IBIAS pbias_retention_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR5 pbias_retention_4 IBIAS pbias_retention_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR6 pbias_retention_5 IBIAS pbias_retention_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR7 pbias_retention_6 IBIAS pbias_retention_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR8 pbias_retention_7 IBIAS pbias_retention_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR9 pbias_retention_8 IBIAS pbias_retention_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR10 pbias_retention_9 IBIAS pbias_retention_10 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR11 pbias_retention_10 IBIAS pbias_retention_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR12 pbias_retention_11 IBIAS pbias_retention_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR13 pbias_retention_12 IBIAS pbias_retention_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR14 pbias_retention_13 IBIAS pbias_retention_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR15 pbias_retention_14 IBIAS pbias_retention_15 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR16 pbias_retention_15 IBIAS pbias_retention_16 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR17 pbias_retention_16 IBIAS pbias_retention_17 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR18 pbias_retention_17 IBIAS pbias_retention_18 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR19 pbias_retention_18 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFOL fast segment, 4 units for IBIAS/5
XMFF1 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF2 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF3 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF4 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRET segment, one string of 9 series units for IBIAS/200
* The retention follower keeps this current in retention; the boost below
* adds three times as much under fast bias.
XMRR1 pret_on IBIAS pret_seg_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR2 pret_seg_1 IBIAS pret_seg_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR3 pret_seg_2 IBIAS pret_seg_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR4 pret_seg_3 IBIAS pret_seg_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR5 pret_seg_4 IBIAS pret_seg_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR6 pret_seg_5 IBIAS pret_seg_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR7 pret_seg_6 IBIAS pret_seg_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR8 pret_seg_7 IBIAS pret_seg_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR9 pret_seg_8 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRET boost segment, a string of 6 series units for IBIAS/120, only while
* the fast bias holds after MODE falls (MODE low, its delayed copy still
* high), so the retention follower's gate pole keeps up with the fast loop
* during the handover. Before MODE rises the retention path must still carry
* its whole load at ss_cold, where a boost would push x below its floor.
XMRB1 pret_boost IBIAS pret_boost_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB2 pret_boost_1 IBIAS pret_boost_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB3 pret_boost_2 IBIAS pret_boost_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB4 pret_boost_3 IBIAS pret_boost_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB5 pret_boost_4 IBIAS pret_boost_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB6 pret_boost_5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment switches, w=1 l=0.5
* With the gate at VIN each drops only a few mV at 2 uA, even at ss_cold.
* L=0.5 keeps the off leakage at ff_hot (about 5 pA) far below the 15 nA
* retention current.
XSBE PBIAS EN pbias_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBF pbias_on mode_bias pbias_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBR pbias_on mode_bias_n pbias_retention VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFE PFOL EN pfol_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFF pfol_on mode_bias pfol_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRE PRET EN pret_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRB1 pret_on mode_inv pret_hold VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRB2 pret_hold mode_slow pret_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diodes, one amplifier unit each
XMPB PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF PFOL PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR PRET PRET VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-ups in power-down, and of PFOL in retention
* L=0.5 keeps |Vth| near 0.9 V, so the off device leaks nothing that
* matters into the 15 nA PBIAS diode at ff_hot.
XPUB PBIAS EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUF PFOL EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUM PFOL mode_bias VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUR PRET EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE delay, about 1 us each way
* A long inverter into a MIM; the edge is slow but the load is one gate.
XDIP mode_inv MODE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIN mode_inv MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDSP mode_slow mode_inv VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* each side is a string of l=8 units, because the kit's bins at w=0.42 l=20
* have a negative Pclm at ss and stop the simulation
XDSN1 mode_slow mode_inv ds1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSN2 ds1 mode_inv ds2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSN3 ds2 mode_inv ds3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSN4 ds3 mode_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC mode_slow VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* fast bias while MODE or its delayed copy is high
* so the bias rises at once with MODE and falls about 1 us after it
XBN2 mode_bias_n mode_slow nb1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 mode_bias_n MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN4 mode_bias_n mode_slow VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN5 nb1 MODE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI1 mode_bias mode_bias_n VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI2 mode_bias mode_bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast path while MODE and its delayed copy are high
* so the paths swap at once when MODE falls and about 1 us after it rises
XPN1 path_n MODE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 path_n mode_slow VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN3 path_n MODE np1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN4 np1 mode_slow VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1 path path_n VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 path path_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable ramp
* Two tail units charge the ramp once PBIAS has arrived, so the order holds
* when IBIAS comes late. The ramp releases the gates at about 0.5 V and then
* closes the mirror load's source switch slowly, so X comes down no faster
* than the loop follows. Two units of the 0.5 uA diode keep the ramp timed
* as it was with one unit of 1 uA.
XRU RAMP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 15 um a side; the drawn RAMP net adds about 60 fF of wiring, which makes
* up the 0.51 pF of the 16 um plate the ramp was timed with
XRC RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRR RAMP en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP en_n EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low threshold: weak PMOS against a strong NMOS
XYP ready_n RAMP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYN ready_n RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYIP READY ready_n VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYIN READY ready_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* path enables, each high only once READY is
XFN1 fast_on_n path VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 fast_on_n READY VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN3 fast_on_n path nf1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN4 nf1 READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Each enable rises over about 0.2 us and falls over about 0.6 us, through
* weak devices into a MIM, so the incoming follower's drain closes before
* the outgoing one opens and each gate moves no faster than the loop
* follows. With equal edges both switches were open together for about
* 0.1 us, and with a fast closing edge the incoming gate snapped to its
* level; either way VOUT fell, then surged.
XFI1 FAST_ON fast_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFI2 FAST_ON fast_on_n nfd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFI3 nfd fast_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFC FAST_ON VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRN1 ret_on_n path_n VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 ret_on_n READY VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN3 ret_on_n path_n nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN4 nr1 READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRI1 RET_ON ret_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRI2 RET_ON ret_on_n nrd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRI3 nrd ret_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRCC RET_ON VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends bias_bank
