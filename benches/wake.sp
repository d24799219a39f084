Pandrop wake cycle: fast start with the RX load, MODE handovers at 0.1 mA and 0.2 mA, retention release, power-down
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
* MODE falls at 25 us and 60 us, rises at 45 us and 140 us
VENS ens 0 PWL(0 0 1u 0 1.01u {vdd} 160u {vdd} 160.01u 0)
REN ens en 1k
VMODES modes 0 PWL(0 {vdd} 25u {vdd} 25.01u 0 45u 0 45.01u {vdd} 60u {vdd} 60.01u 0 140u 0 140.01u {vdd})
RMODE modes mode 1k

XDUT vin 0 vref ibias en mode vout pandrop

* load: NMOS mirror sink driven by a reference current, 1 us edges
* RX 2 mA from the start, 5 mA, 100 uA (MODE falls and rises), 200 uA (MODE falls),
* release to 1 uA, 200 uA (MODE rises), 2 mA
ILREF vbs lref PWL(0 2m 10u 2m 11u 5m 16u 5m 17u 100u 55u 100u 56u 200u 80u 200u 81u 1u 120u 1u 121u 200u 150u 200u 151u 2m)
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(mode) i(VSUP) v(xdut.gate_fast) v(xdut.gate_ret) v(xdut.xloop.x)
tran 10n 165u
wrdata wake.txt v(vout) v(en) v(mode) i(VSUP) v(xdut.gate_fast) v(xdut.gate_ret) v(xdut.xloop.x)
.endc
.end
