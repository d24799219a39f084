core block testbench
* the run script places the model header after this title line

.include cells/core.spice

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

* gain X/INN
ac dec 20 1 10meg
meas ac gain_fast_10hz_db find vdb(fast_x) at=10
meas ac gain_fast_1khz_db find vdb(fast_x) at=1k
meas ac gain_retention_10hz_db find vdb(retention_x) at=10
meas ac gain_retention_1khz_db find vdb(retention_x) at=1k

echo
echo "core results"
echo "tail_fast_ua = $tail_fast_ua"
echo "x_fast_v = $x_fast_v"
echo "cs_fast_v = $cs_fast_v"
echo "gain_fast_10hz_db = $&gain_fast_10hz_db"
echo "gain_fast_1khz_db = $&gain_fast_1khz_db"
echo "follower_fast_ua = $follower_fast_ua"
echo "ready_fast_v = $ready_fast_v"
echo "tail_retention_ua = $tail_retention_ua"
echo "x_retention_v = $x_retention_v"
echo "cs_retention_v = $cs_retention_v"
echo "gain_retention_10hz_db = $&gain_retention_10hz_db"
echo "gain_retention_1khz_db = $&gain_retention_1khz_db"
echo "follower_retention_ua = $follower_retention_ua"
echo "ready_retention_v = $ready_retention_v"
.endc

.end
