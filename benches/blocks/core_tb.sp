core block testbench
* the run script places the model header after this title line

.include cells/core.spice
.include cells/pass_stage.spice
.include cells/divider.spice

* one core in each mode, each with its own IBIAS
Vvin vin 0 {vdd}
Vref vref 0 {vdd}
Ven en 0 {vdd}
Vfast_mode fast_mode 0 {vdd}
Ifast vref fast_ibias 10u
Iretention vref retention_ibias 10u

* inputs
* INN sits on INP, so X rests at the mirror's balance point. The pair and
* its load are symmetric and X carries no DC load, which makes that a true
* operating point without a loop around the core.
Vinp inp 0 0.6
Vfast_inn fast_inn 0 dc 0.6 ac 1
Vretention_inn retention_inn 0 dc 0.6 ac 1

Xfast vin 0 fast_ibias en fast_mode inp fast_inn fast_x fast_gate_fast fast_gate_ret fast_ovr fast_sense
+ fast_ready fast_keep core
Xretention vin 0 retention_ibias en 0 inp retention_inn retention_x retention_gate_fast retention_gate_ret
+ retention_ovr retention_sense retention_ready retention_keep core

* loads
* Cc to VOUT and the pass gates, and the wire loads of the top level
Cfast_x fast_x 0 2.5p
Cfast_gf fast_gate_fast 0 5p
Cfast_gr fast_gate_ret 0 5p
Cfast_sense fast_sense 0 20f
Cfast_ovr fast_ovr 0 20f
Cfast_ready fast_ready 0 10f
Cfast_keep fast_keep 0 20f
Cretention_x retention_x 0 2.5p
Cretention_gf retention_gate_fast 0 5p
Cretention_gr retention_gate_ret 0 5p
Cretention_sense retention_sense 0 20f
Cretention_ovr retention_ovr 0 20f
Cretention_ready retention_ready 0 10f
Cretention_keep retention_keep 0 20f

* gate floor alone, its loop broken between the sinks and the feedback capacitor
* A series source and a current source into the capacitor's side make the
* break, as at the regulator's gates, and a bias bank of its own gives PFOL.
Ifloor_bias vref floor_ibias 10u
Xfloor_bank vin 0 floor_ibias en fast_mode floor_pbias floor_pfol floor_pret floor_fast_on floor_ret_on
+ floor_ramp floor_ready bias_bank
Xfloor vin 0 floor_pfol floor_x floor_gate floor_cap floor_fast_on gate_floor
Vfloor_probe floor_cap floor_gate DC 0 AC 0
Ifloor_probe 0 floor_cap DC 0 AC 0

* The gate is loaded as in the regulator at ss_cold, 1.62 V and 5 mA, where the
* floor holds it at 0.618 V with X at 0.191 V (schematic operating point). The
* fast follower's source gives 81.9 uA there and the follower itself has let
* go (0.24 uA, gm + gds 4.7 uS, and 2.2 uS from its source), so it stands as
* 81.7 uA into the gate and 145 kOhm to the gate's level. The pass stage is
* the cell itself, with the output capacitor, divider and load of the top
* level, because the pass gate's admittance changes from 36 pF to 4 pF and
* 0.85 mS through the floor's band (stability testbench, gate break).
Ifloor_source vin floor_gate 81.7u
Rfloor_follower floor_gate floor_level 145k
Vfloor_level floor_level 0 0.618
Xfloor_pass vin 0 floor_gate vin floor_x floor_out 0 floor_sense floor_keep pass_stage
Vfloor_sense floor_sense 0 1.5
Vfloor_keep floor_keep 0 1.3
Cfloor_gate floor_gate 0 100f
Xfloor_divider floor_out floor_fb 0 divider
Xfloor_out floor_out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=79
Ifloor_load floor_out 0 5m

* X set by a servo that holds the output at 1.19 V. Its pole is far below the
* sweep, so X is an AC ground there, as the first stage holds it while the
* regulator's own loop is open.
Efloor_servo floor_drive floor_base floor_out floor_target 100
Vfloor_target floor_target 0 1.19
Vfloor_base floor_base 0 0.19
Rfloor_servo floor_drive floor_x 1g
Cfloor_servo floor_x 0 1

.control
set num_threads=1
save all
+ @m.xfast.xamp.xmt.msky130_fd_pr__pfet_01v8[id] @m.xfast.xamp.xmf.msky130_fd_pr__pfet_01v8[id]
+ @m.xretention.xamp.xmt.msky130_fd_pr__pfet_01v8[id] @m.xretention.xamp.xmr.msky130_fd_pr__pfet_01v8[id]

* operating point
* Kept in shell variables, because the AC run makes a new current plot.
op
let value = @m.xfast.xamp.xmt.msky130_fd_pr__pfet_01v8[id] * 1e6
set tail_fast_ua = "$&value"
let value = v(fast_x)
set x_fast_v = "$&value"
let value = v(fast_sense)
set cs_fast_v = "$&value"
let value = @m.xfast.xamp.xmf.msky130_fd_pr__pfet_01v8[id] * 1e6
set follower_fast_ua = "$&value"
let value = v(fast_ready)
set ready_fast_v = "$&value"
let value = @m.xretention.xamp.xmt.msky130_fd_pr__pfet_01v8[id] * 1e6
set tail_retention_ua = "$&value"
let value = v(retention_x)
set x_retention_v = "$&value"
let value = v(retention_sense)
set cs_retention_v = "$&value"
let value = @m.xretention.xamp.xmr.msky130_fd_pr__pfet_01v8[id] * 1e6
set follower_retention_ua = "$&value"
let value = v(retention_ready)
set ready_retention_v = "$&value"
let value = v(floor_x)
set x_floor_v = "$&value"
let value = v(floor_gate)
set gate_floor_v = "$&value"

* gain X/INN
ac dec 20 1 10meg
meas ac gain_fast_10hz_db find vdb(fast_x) at=10
meas ac gain_fast_1khz_db find vdb(fast_x) at=1k
meas ac gain_retention_10hz_db find vdb(retention_x) at=10
meas ac gain_retention_1khz_db find vdb(retention_x) at=1k
set gain_fast_10hz_db = "$&gain_fast_10hz_db"
set gain_fast_1khz_db = "$&gain_fast_1khz_db"
set gain_retention_10hz_db = "$&gain_retention_10hz_db"
set gain_retention_1khz_db = "$&gain_retention_1khz_db"

* gate floor's loop, both probe runs
set wr_singlescale
set wr_vecnames
alter @Vfloor_probe[acmag] = 1
ac dec 40 1k 1g
wrdata floor_first.txt v(floor_cap) i(Vfloor_probe)
alter @Vfloor_probe[acmag] = 0
alter @Ifloor_probe[acmag] = 1
ac dec 40 1k 1g
wrdata floor_second.txt v(floor_cap) i(Vfloor_probe)

echo
echo "core results"
echo "tail_fast_ua = $tail_fast_ua"
echo "x_fast_v = $x_fast_v"
echo "cs_fast_v = $cs_fast_v"
echo "gain_fast_10hz_db = $gain_fast_10hz_db"
echo "gain_fast_1khz_db = $gain_fast_1khz_db"
echo "follower_fast_ua = $follower_fast_ua"
echo "ready_fast_v = $ready_fast_v"
echo "tail_retention_ua = $tail_retention_ua"
echo "x_retention_v = $x_retention_v"
echo "cs_retention_v = $cs_retention_v"
echo "gain_retention_10hz_db = $gain_retention_10hz_db"
echo "gain_retention_1khz_db = $gain_retention_1khz_db"
echo "follower_retention_ua = $follower_retention_ua"
echo "ready_retention_v = $ready_retention_v"
echo "x_floor_v = $x_floor_v"
echo "gate_floor_v = $gate_floor_v"
.endc

.end
