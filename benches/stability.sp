Pandrop loop stability: return ratios at the active pass gate, FB and OVR, and the damping of a small load step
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

* Each break holds a series source (driven side first) and a current source
* into the driven side. A case drives the breaks of its own loop and leaves
* the others at zero, so they are plain wires.
XDUT vin 0 vref ibias en mode vout fast_amp fast_pass ret_amp ret_pass fb_div fb_amp ovr_amp ovr_pass
+ pandrop_loop rz_l={rz_bench}
.param rz_bench=0.74
VIF fast_pass fast_amp DC 0 AC 0
IIF 0 fast_pass DC 0 AC 0
VIR ret_pass ret_amp DC 0 AC 0
IIR 0 ret_pass DC 0 AC 0
VIB fb_amp fb_div DC 0 AC 0
IIB 0 fb_amp DC 0 AC 0
VIO ovr_pass ovr_amp DC 0 AC 0
IIO 0 ovr_pass DC 0 AC 0

* NMOS mirror sink
ILREF vbs lref 100u
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* current forced into VOUT, which holds the output clamp in conduction
IFORCE vbs vout DC 0

* load step, a share of the load set by the gain of GSTEP
VSTEP step 0 DC 0 PULSE(0 1 50n 10n 10n 1 2)
GSTEP vout 0 step 0 0

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every analysis starts its operating point afresh, and the plain Newton
* iteration never converges here before gmin stepping does, so we skip it.
option noopiter
* the core is probed at its pins only, because this deck also runs on its extracted netlist
save v(fast_pass) i(VIF) v(ret_pass) i(VIR) v(fb_amp) i(VIB) v(ovr_pass) i(VIO) v(vout) v(xdut.x)
+ @m.xdut.xpass.xmc.msky130_fd_pr__nfet_01v8[id] v(step)

* Loop cases, read back by the post script from each op file: MODE level (share
* of vdd), load, current forced into VOUT, the loop (1 breaks the active gate
* and FB, 2 breaks OVR), and the nulling resistor as a multiple of Rz with its
* length (l=0.74 is 873 Ohm, l=2.59 is 1.75 kOhm). The clamp case forces 6 uA
* into VOUT at 1 uA of load, so the main loop sits at its ceiling and the
* clamp takes the excess. Fast mode below 0.1 mA runs on the keeper, whose
* own loop is broken at OVR at the same three loads.
compose mode_level values 1    1    1    1    1    1    0    0    0    1    1    1    1    1    1    1    1
compose load       values 100u 200u 500u 1m   2m   5m   1u   200u 1u   0    10u  50u  0    10u  50u  100u 5m
compose force      values 0    0    0    0    0    0    0    0    6u   0    0    0    0    0    0    0    0
compose loop_kind  values 1    1    1    1    1    1    1    1    2    1    1    1    2    2    2    1    1
compose rz_scale   values 1    1    1    1    1    1    1    1    1    1    1    1    1    1    1    2    2
compose rz_length  values 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 0.74 2.59 2.59
let ncase = length(load)

* Load steps of 5 % of the pass current with 10 ns edges, loop closed: MODE
* level, load, step, and the record's length and largest time step, a few
* periods of the crossover. Below 0.1 mA the keeper holds about 85 uA in the
* pass device at tt, so those steps are 4 uA.
compose step_mode  values 1     1     0     1     1     1
compose step_load  values 100u  5m    200u  0     10u   50u
compose step_size  values 5u    250u  10u   4u    4u    4u
compose step_stop  values 2.05u 0.35u 2.05u 3.05u 3.05u 3.05u
compose step_max   values 2n    0.5n  2n    2n    2n    2n
let nstep = length(step_load)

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
  alter @IFORCE[dc] = force[k]
  set tag = "$&k"
  if loop_kind[k] = 2
    alter @VIO[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(ovr_pass)
    let probe_i = i(VIO)
    wrdata ovr_first{$tag}.txt probe_v probe_i
    alter @VIO[acmag] = 0
    alter @IIO[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(ovr_pass)
    let probe_i = i(VIO)
    wrdata ovr_second{$tag}.txt probe_v probe_i
    alter @IIO[acmag] = 0
  else
    if mode_level[k] > 0.5
      alter @VIF[acmag] = 1
      ac dec 40 100 1g
      let probe_v = v(fast_pass)
      let probe_i = i(VIF)
      wrdata gate_first{$tag}.txt probe_v probe_i v(xdut.x) v(fb_amp)
      alter @VIF[acmag] = 0
      alter @IIF[acmag] = 1
      ac dec 40 100 1g
      let probe_v = v(fast_pass)
      let probe_i = i(VIF)
      wrdata gate_second{$tag}.txt probe_v probe_i
      alter @IIF[acmag] = 0
    else
      alter @VIR[acmag] = 1
      ac dec 40 100 1g
      let probe_v = v(ret_pass)
      let probe_i = i(VIR)
      wrdata gate_first{$tag}.txt probe_v probe_i v(xdut.x) v(fb_amp)
      alter @VIR[acmag] = 0
      alter @IIR[acmag] = 1
      ac dec 40 100 1g
      let probe_v = v(ret_pass)
      let probe_i = i(VIR)
      wrdata gate_second{$tag}.txt probe_v probe_i
      alter @IIR[acmag] = 0
    end
    alter @VIB[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(fb_amp)
    let probe_i = i(VIB)
    wrdata fb_first{$tag}.txt probe_v probe_i
    alter @VIB[acmag] = 0
    alter @IIB[acmag] = 1
    ac dec 40 100 1g
    let probe_v = v(fb_amp)
    let probe_i = i(VIB)
    wrdata fb_second{$tag}.txt probe_v probe_i
    alter @IIB[acmag] = 0
  end
  op
  let case_count = ncase
  let case_mode = mode_level[k]
  let case_load = load[k]
  let case_force = force[k]
  let case_loop = loop_kind[k]
  let case_rz = rz_scale[k]
  let clamp_sink = @m.xdut.xpass.xmc.msky130_fd_pr__nfet_01v8[id]
  wrdata op{$tag}.txt v(vout) clamp_sink case_count case_mode case_load case_force case_loop case_rz
  let k = k + 1
end
alter @IFORCE[dc] = 0
if rz_now <> 0.74
  alterparam rz_bench = 0.74
  reset
end

* load steps
let k = 0
while k < nstep
  let vm = step_mode[k] * vdd_level
  alter @VMODES[dc] = vm
  alter @ILREF[dc] = step_load[k]
  let share = step_size[k]
  alter @GSTEP[gain] = share
  set tag = "$&k"
  op
  let step_count = nstep
  let step_level = step_mode[k]
  let step_current = step_load[k]
  wrdata step_op{$tag}.txt v(vout) step_count step_level step_current
  let stop = step_stop[k]
  let largest = step_max[k]
  tran $&largest $&stop 0 $&largest
  wrdata step{$tag}.txt v(vout) v(step)
  let k = k + 1
end
.endc
.end
