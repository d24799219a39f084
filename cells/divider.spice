* Pandrop feedback divider: two 300 kOhm res_high_po strings, beta = 0.5

.subckt divider VOUT FB VSS

* upper string, ten 30 kOhm units
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU4 U3 U4 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU5 U4 U5 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU6 U5 U6 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU7 U6 U7 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU8 U7 U8 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU9 U8 U9 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRU10 U9 FB VSS sky130_fd_pr__res_high_po w=0.69 l=62.6

* lower string, ten 30 kOhm units
XRL1 FB L1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL8 L7 L8 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL9 L8 L9 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
XRL10 L9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62.6

* feed-forward across the upper string
* cancels the FB pole of 150 kOhm with the string, wire and INN gate capacitance
XCF VOUT FB sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends divider
