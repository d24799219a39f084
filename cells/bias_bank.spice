* Pandrop bias bank for the error amplifier tail (PBIAS) and follower source (PFOL)

.subckt bias_bank VIN VSS IBIAS EN MODE PBIAS PFOL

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

* PBIAS fast segment, 2 units for IBIAS/10
XMBF1 pbias_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBF2 pbias_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PBIAS retention segment, one string of 31 series units for IBIAS/667.
* We stack units rather than draw one l=124 device, because the kit's nfet
* bins stop at l=20 and a string of units keeps the diode's edge behaviour.
* The count is trimmed from the ideal 33: the diode units gain about 7 % from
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
XMBR19 pbias_retention_18 IBIAS pbias_retention_19 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR20 pbias_retention_19 IBIAS pbias_retention_20 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR21 pbias_retention_20 IBIAS pbias_retention_21 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR22 pbias_retention_21 IBIAS pbias_retention_22 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR23 pbias_retention_22 IBIAS pbias_retention_23 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR24 pbias_retention_23 IBIAS pbias_retention_24 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR25 pbias_retention_24 IBIAS pbias_retention_25 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR26 pbias_retention_25 IBIAS pbias_retention_26 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR27 pbias_retention_26 IBIAS pbias_retention_27 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR28 pbias_retention_27 IBIAS pbias_retention_28 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR29 pbias_retention_28 IBIAS pbias_retention_29 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR30 pbias_retention_29 IBIAS pbias_retention_30 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR31 pbias_retention_30 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFOL fast segment, 4 units for IBIAS/5
XMFF1 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF2 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF3 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFF4 pfol_fast IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFOL retention segment, one string of 9 series units for IBIAS/200,
* trimmed from 10 for the same reason (ends near +4 %)
XMFR1 pfol_retention IBIAS pfol_retention_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR2 pfol_retention_1 IBIAS pfol_retention_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR3 pfol_retention_2 IBIAS pfol_retention_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR4 pfol_retention_3 IBIAS pfol_retention_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR5 pfol_retention_4 IBIAS pfol_retention_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR6 pfol_retention_5 IBIAS pfol_retention_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR7 pfol_retention_6 IBIAS pfol_retention_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR8 pfol_retention_7 IBIAS pfol_retention_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR9 pfol_retention_8 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment switches, w=1 l=0.5
* With the gate at VIN each drops only a few mV at 2 uA, even at ss_cold.
* L=0.5 keeps the off leakage at ff_hot (about 5 pA) far below the 15 nA
* retention current.
XSBE PBIAS EN pbias_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBF pbias_on MODE pbias_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBR pbias_on mode_n pbias_retention VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFE PFOL EN pfol_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFF pfol_on MODE pfol_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFR pfol_on mode_n pfol_retention VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diodes, one amplifier unit each
XMPB PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF PFOL PFOL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-ups, w=1 l=0.5
* L=0.5 keeps |Vth| near 0.9 V, so the off device leaks nothing that
* matters into the 15 nA PBIAS diode at ff_hot.
XPUB PBIAS EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUF PFOL EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE inverter, minimum width at l=0.5 for low leakage
XINP mode_n MODE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN mode_n MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_bank
