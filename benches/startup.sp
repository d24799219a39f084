Pandrop start-up from power-down: EN rises with MODE high and the 5 mA RX load applied
.include ../cells/pandrop.spice

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
VBS vbs 0 {vdd}
IB vbs ibias PWL(0 10u)
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k
VENS ens 0 PWL(0 0 1u 0 1.01u {vdd})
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
save v(vout) v(en) i(VSUP)
tran 5n 8u
wrdata start_5ma.txt v(vout) v(en) i(VSUP)

* listed case: fast start at 0.1 mA
alter @ILREF[dc] = 100u
tran 5n 8u
wrdata start_100ua.txt v(vout) v(en) i(VSUP)

* listed case: IBIAS arrives 2 us after EN, 5 mA
alter @ILREF[dc] = 5m
alter @IB[pwl] = [ 0 0 3u 0 3.1u 10u ]
tran 5n 10u
wrdata start_late_bias.txt v(vout) v(en) i(VSUP)
.endc
.end
