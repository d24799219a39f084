Pandrop supply rejection in fast mode at 5 mA
.include ../cells/pandrop.spice

VSUP vsup 0 DC {vdd} AC 1
RSUP vsup vin 0.2
VBS vbs 0 {vdd}
IB vbs ibias 10u
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k
VENS ens 0 {vdd}
REN ens en 1k
VMODES modes 0 {vdd}
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* NMOS mirror sink, 5 mA
ILREF vbs lref 5m
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
ac dec 40 1k 100meg
let rejection = v(vin) / v(vout)
wrdata psrr.txt rejection
.endc
.end
