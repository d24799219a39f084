Pandrop loop stability: return ratio broken at the active pass gate, both modes, both load ends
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

* each gate broken between its follower and its pass device; a case drives
* the break of its own mode and leaves the other at zero
XDUT vin 0 vref ibias en mode vout fast_amp fast_pass ret_amp ret_pass pandrop_loop rz_l={rz_bench}
.param rz_bench=0.74
VIF fast_pass fast_amp DC 0 AC 0
IIF 0 fast_pass DC 0 AC 0
VIR ret_pass ret_amp DC 0 AC 0
IIR 0 ret_pass DC 0 AC 0

* NMOS mirror sink
ILREF vbs lref 100u
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the core is probed at its pins only, because this deck also runs on its extracted netlist
save v(fast_pass) i(VIF) v(ret_pass) i(VIR) v(vout) v(xdut.x) v(xdut.fb)

* case table, read back by the post script from each op file: MODE level (share
* of vdd), load, and the nulling resistor as a multiple of Rz with its length
* (l=0.74 is 873 Ohm, l=2.59 is 1.75 kOhm)
compose mode_level values 1    1    1    1  1  1  0  0    1  1   1   1    1
compose load       values 100u 200u 500u 1m 2m 5m 1u 200u 1u 10u 50u 100u 5m
compose rz_scale   values 1    1    1    1  1  1  1  1    1  1   1   2    2
compose rz_length  values 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 2.59 2.59
let ncase = length(load)

let rz_now = 0.74
let k = 0
while k < ncase
  let vm = mode_level[k] * vdd_level
  if rz_length[k] <> rz_now
    let rz_now = rz_length[k]
    alterparam rz_bench = $&rz_now
    reset
  end
  alter @VMODES[dc] = vm
  alter @ILREF[dc] = load[k]
  set tag = "$&k"
  if mode_level[k] > 0.5
    alter @VIF[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(fast_pass)
    let probe_i = i(VIF)
    wrdata first{$tag}.txt probe_v probe_i v(xdut.x) v(xdut.fb)
    alter @VIF[acmag] = 0
    alter @IIF[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(fast_pass)
    let probe_i = i(VIF)
    wrdata second{$tag}.txt probe_v probe_i
    alter @IIF[acmag] = 0
  else
    alter @VIR[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(ret_pass)
    let probe_i = i(VIR)
    wrdata first{$tag}.txt probe_v probe_i v(xdut.x) v(xdut.fb)
    alter @VIR[acmag] = 0
    alter @IIR[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(ret_pass)
    let probe_i = i(VIR)
    wrdata second{$tag}.txt probe_v probe_i
    alter @IIR[acmag] = 0
  end
  op
  let case_count = ncase
  let case_mode = mode_level[k]
  let case_load = load[k]
  let case_rz = rz_scale[k]
  wrdata op{$tag}.txt v(vout) case_count case_mode case_load case_rz
  let k = k + 1
end
.endc
.end
