Pandrop load steps: fast mode 0.1 mA to 2 mA with a 1 us edge, and a small retention step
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
VMODES modes 0 {vdd}
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* NMOS mirror sink, stepped through its reference
ILREF vbs lref PWL(0 100u 20u 100u 21u 2m 40u 2m 41u 100u)
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 60u
wrdata step.txt v(vout)

* listed case: 4.5 mA to 5 mA with a 10 ns edge
alter @ILREF[pwl] = [ 0 4.5m 20u 4.5m 20.01u 5m 40u 5m 40.01u 4.5m ]
tran 1n 60u
wrdata step_fast_edge.txt v(vout)

* listed case: fast mode from no load to 2 mA and back to no load, 1 us edges
alter @ILREF[pwl] = [ 0 0 20u 0 21u 2m 40u 2m 41u 0 ]
tran 5n 60u
wrdata step_no_load.txt v(vout)

* retention, 1 uA to 11 uA and back with 1 us edges
alter @VMODES[dc] = 0
alter @ILREF[pwl] = [ 0 1u 2u 1u 3u 11u 32u 11u 33u 1u ]
tran 20n 62u
wrdata retention_step.txt v(vout)
.endc
.end
