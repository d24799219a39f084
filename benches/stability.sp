Pandrop loop stability: return ratio broken at the pass gate, both modes, both load ends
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

* loop broken between the follower and the pass gate
XDUT vin 0 vref ibias en mode vout gate_amp gate_pass pandrop_loop rz_l={rz_bench}
.param rz_bench=1
VI gate_pass gate_amp DC 0 AC 1
II 0 gate_pass DC 0 AC 0

* NMOS mirror sink
ILREF vbs lref 100u
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate_pass) i(VI) v(vout) v(xdut.x) v(xdut.fb)

* MODE level (share of vdd) and load current of each case, in the post script's order
compose mode_level values 1 1 0 0 1 1 1 1 1
compose load values 100u 5m 1u 200u 1u 10u 50u 100u 5m
let ncase = length(load)
let k = 0
while k < ncase
  let vm = mode_level[k] * vdd_level
  if k = 7
    * listed cases with twice the nulling resistor (l=1 is 1.0 kOhm, l=3.12 is 2.0 kOhm)
    alterparam rz_bench=3.12
    reset
  end
  alter @VMODES[dc] = vm
  alter @ILREF[dc] = load[k]
  alter @VI[acmag] = 1
  alter @II[acmag] = 0
  ac dec 40 100 1g
  set tag = "$&k"
  wrdata first{$tag}.txt v(gate_pass) i(VI) v(xdut.x) v(xdut.fb)
  alter @VI[acmag] = 0
  alter @II[acmag] = 1
  ac dec 40 100 1g
  wrdata second{$tag}.txt v(gate_pass) i(VI)
  op
  wrdata op{$tag}.txt v(vout)
  let k = k + 1
end
.endc
.end
