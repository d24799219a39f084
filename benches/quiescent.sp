Pandrop quiescent current: fast at 0.1 mA and 5 mA, retention at 1 uA and 200 uA, power-down with VOUT held at 0 V and 1.2 V
.include ../cells/pandrop.spice

VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
VBS vbs 0 {vdd}
IB vbs ibias 10u
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k
VENS ens 0 {vdd}
REN ens en 1k
VMODES modes 0 PWL(0 {vdd} 50u {vdd} 50.01u 0)
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* NMOS mirror sink with an ammeter on its output
ILREF vbs lref PWL(0 100u 20u 100u 21u 5m 40u 5m 41u 150u 51u 150u 52u 1u 100u 1u 101u 200u)
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO sink lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
VLOAD vout sink 0

* VOUT hold for the power-down runs; 1 TOhm leaves it open in the others
VHOLD hold 0 0
RHOLD hold vout 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the core is probed at its pins only, because this deck also runs on its extracted netlist
save v(vout) i(VSUP) i(VLOAD)
tran 20n 150u
let supply = -i(VSUP)
let load = i(VLOAD)
wrdata quiescent.txt v(vout) supply load

* power-down from the start, no load, VOUT held through 10 Ohm
alter @VENS[dc] = 0
alter @ILREF[pwl] = [ 0 0 1u 0 ]
alter @RHOLD[resistance] = 10
tran 20n 20u
let supply = -i(VSUP)
wrdata powerdown_vout_zero.txt v(vout) supply

alter @VHOLD[dc] = 1.2
tran 20n 20u
let supply = -i(VSUP)
wrdata powerdown_vout_high.txt v(vout) supply
.endc
.end
