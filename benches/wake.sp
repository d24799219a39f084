Pandrop wake cycle: power-down, fast start with the RX load, load steps, retention, release, fast again, power-down
.include ../cells/pandrop.spice

* supplies and references
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
VBS vbs 0 {vdd}
IB vbs ibias 10u
RBS ibias 0 20meg
VREFS vrefs 0 0.6
RREF vrefs vref 1k

* EN and MODE through 1 kOhm with 10 ns edges
VENS ens 0 PWL(0 0 1u 0 1.01u {vdd} 140u {vdd} 140.01u 0)
REN ens en 1k
VMODES modes 0 PWL(0 {vdd} 30u {vdd} 30.01u 0 120u 0 120.01u {vdd})
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* load: NMOS mirror sink driven by a reference current
* RX 2 mA from the start, 5 mA, 150 uA, MODE falls, 200 uA, release to 1 uA, 150 uA, MODE rises, 2 mA
ILREF vbs lref PWL(0 2m 10u 2m 11u 5m 16u 5m 17u 150u 40u 150u 41u 200u 60u 200u 61u 1u 100u 1u 101u 150u 125u 150u 126u 2m)
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(mode) i(VSUP) v(xdut.gate_fast) v(xdut.gate_ret) v(xdut.xloop.x)
tran 10n 145u
wrdata wake.txt v(vout) v(en) v(mode) i(VSUP) v(xdut.gate_fast) v(xdut.gate_ret) v(xdut.xloop.x)
.endc
.end
