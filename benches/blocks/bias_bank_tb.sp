bias_bank block testbench
* the run script places the corner's model header after this title line

.include cells/bias_bank.spice

* supplies
* The block, its loads and the bias source have separate VIN sources, so
* i(vvin) is the block's own supply current.
Vvin vin 0 {vdd}
Vload vload 0 {vdd}
Vref vref 0 {vdd}

* bias current
Ibias vref ibias 10u

* controls
* EN rises at 5 us (fast mode), MODE falls at 20 us and rises at 55 us,
* EN falls at 70 us.
Ven en_source 0 pulse(0 {vdd} 5u 10n 10n 65u 1)
Ren en_source en 1k
Vmode mode_source 0 pulse({vdd} 0 20u 10n 10n 35u 1)
Rmode mode_source mode 1k

Xbank vin 0 ibias en mode pbias pfol pret fast_on ret_on ramp ready bias_bank

* inner wire loads, as in the core
CWB pbias 0 20f
CWP pfol 0 40f
CWR pret 0 40f
CWN fast_on 0 10f
CWM ret_on 0 10f
CWA ramp 0 10f

* amplifier tail, 10 units on PBIAS
XT tail pbias vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtail tail 0 0.9

* fast follower source, 45 units on PFOL
XF follower pfol vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vfol follower 0 0.9

* retention follower source, 45 units on PRET
XR retention pret vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vret retention 0 0.9

* second bank, IBIAS 2 us after EN
* It has its own supply and bias sources and only the inner wire loads, so
* it shows the enable order alone.
Vlate_vin vin_late 0 {vdd}
Ilate vref late_feed pulse(0 10u 7u 10n 10n 1 1)
Vlate_probe late_feed ibias_late 0
Xlate vin_late 0 ibias_late en mode pbias_late pfol_late pret_late fast_on_late ret_on_late ramp_late
+ ready_late bias_bank
CLB pbias_late 0 20f
CLP pfol_late 0 40f
CLR pret_late 0 40f
CLN fast_on_late 0 10f
CLM ret_on_late 0 10f
CLA ramp_late 0 10f

* Gear integration, because trapezoidal ringing on the load currents reached
* 10 % at the retention bias.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
+ @m.xbank.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xbank.xmpf.msky130_fd_pr__pfet_01v8[id]
+ @m.xbank.xmpr.msky130_fd_pr__pfet_01v8[id]
+ @m.xbank.xsbf.msky130_fd_pr__nfet_01v8[id] @m.xbank.xsrb2.msky130_fd_pr__nfet_01v8[id]
+ @m.xbank.xmbf1.msky130_fd_pr__nfet_01v8[vds] @m.xbank.xmbf1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbank.xmff1.msky130_fd_pr__nfet_01v8[vds] @m.xbank.xmff1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbank.xmbr1.msky130_fd_pr__nfet_01v8[vds] @m.xbank.xmbr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbank.xmrr1.msky130_fd_pr__nfet_01v8[vds] @m.xbank.xmrr1.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 80u 0 20n

let tail = i(vtail)
let follower = i(vfol)
let retention = i(vret)
let supply = -i(vvin)
let pbias_diode = @m.xbank.xmpb.msky130_fd_pr__pfet_01v8[id]
let pfol_diode = @m.xbank.xmpf.msky130_fd_pr__pfet_01v8[id]
let pret_diode = @m.xbank.xmpr.msky130_fd_pr__pfet_01v8[id]
let pbias_leak = @m.xbank.xsbf.msky130_fd_pr__nfet_01v8[id]
let pret_leak = @m.xbank.xsrb2.msky130_fd_pr__nfet_01v8[id]
let pbias_fast_margin = @m.xbank.xmbf1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmbf1.msky130_fd_pr__nfet_01v8[vdsat]
let pfol_fast_margin = @m.xbank.xmff1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmff1.msky130_fd_pr__nfet_01v8[vdsat]
let pbias_retention_margin = @m.xbank.xmbr1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmbr1.msky130_fd_pr__nfet_01v8[vdsat]
let pret_margin = @m.xbank.xmrr1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmrr1.msky130_fd_pr__nfet_01v8[vdsat]

* fast, first window
meas tran m_tail_fast avg tail from=18u to=19.9u
meas tran m_follower_fast avg follower from=18u to=19.9u
meas tran m_retention_fast avg retention from=18u to=19.9u
meas tran m_supply_fast avg supply from=18u to=19.9u
meas tran m_pbias_diode_fast avg pbias_diode from=18u to=19.9u
meas tran m_pfol_diode_fast avg pfol_diode from=18u to=19.9u
meas tran m_pret_diode_fast avg pret_diode from=18u to=19.9u
meas tran m_pbias_fast avg v(pbias) from=18u to=19.9u
meas tran m_pfol_fast avg v(pfol) from=18u to=19.9u
meas tran m_pret_fast avg v(pret) from=18u to=19.9u
meas tran m_ibias avg v(ibias) from=18u to=19.9u
meas tran m_pbias_fast_margin min pbias_fast_margin from=18u to=19.9u
meas tran m_pfol_fast_margin min pfol_fast_margin from=18u to=19.9u
meas tran m_pret_fast_margin min pret_margin from=18u to=19.9u

* retention
meas tran m_tail_retention avg tail from=53u to=54.9u
meas tran m_follower_retention avg follower from=53u to=54.9u
meas tran m_retention_retention avg retention from=53u to=54.9u
meas tran m_supply_retention avg supply from=53u to=54.9u
meas tran m_pbias_diode_retention avg pbias_diode from=53u to=54.9u
meas tran m_pfol_diode_retention avg pfol_diode from=53u to=54.9u
meas tran m_pret_diode_retention avg pret_diode from=53u to=54.9u
meas tran m_pbias_retention avg v(pbias) from=53u to=54.9u
meas tran m_pfol_retention avg v(pfol) from=53u to=54.9u
meas tran m_pret_retention avg v(pret) from=53u to=54.9u
meas tran m_pbias_leak avg pbias_leak from=53u to=54.9u
meas tran m_pret_leak avg pret_leak from=53u to=54.9u
meas tran m_pbias_retention_margin min pbias_retention_margin from=53u to=54.9u
meas tran m_pret_retention_margin min pret_margin from=53u to=54.9u

* fast, second window
meas tran m_tail_refast avg tail from=68u to=69.9u
meas tran m_follower_refast avg follower from=68u to=69.9u
meas tran m_retention_refast avg retention from=68u to=69.9u

* power-down
meas tran m_tail_off avg tail from=78u to=80u
meas tran m_follower_off avg follower from=78u to=80u
meas tran m_retention_off avg retention from=78u to=80u
meas tran m_supply_off avg supply from=78u to=80u
meas tran m_pbias_diode_off avg pbias_diode from=78u to=80u
meas tran m_pfol_diode_off avg pfol_diode from=78u to=80u
meas tran m_pret_diode_off avg pret_diode from=78u to=80u
meas tran m_pbias_off avg v(pbias) from=78u to=80u
meas tran m_pfol_off avg v(pfol) from=78u to=80u
meas tran m_pret_off avg v(pret) from=78u to=80u

* settling
* A node has settled once its load current stays within 1 % of the value at
* the end of that state. Times run from the start of the control edge.
let error_tail = abs(tail / m_tail_fast - 1)
let error_follower = abs(follower / m_follower_fast - 1)
let error_retention = abs(retention / m_retention_fast - 1)
meas tran m_tail_enable when error_tail=0.01 cross=last from=5u to=19.9u
meas tran m_follower_enable when error_follower=0.01 cross=last from=5u to=19.9u
meas tran m_retention_enable when error_retention=0.01 cross=last from=5u to=19.9u
let error_tail = abs(tail / m_tail_retention - 1)
let error_retention = abs(retention / m_retention_retention - 1)
meas tran m_tail_to_retention when error_tail=0.01 cross=last from=20u to=54.9u
meas tran m_retention_to_retention when error_retention=0.01 cross=last from=20u to=54.9u
let error_tail = abs(tail / m_tail_refast - 1)
let error_follower = abs(follower / m_follower_refast - 1)
let error_retention = abs(retention / m_retention_refast - 1)
meas tran m_tail_to_fast when error_tail=0.01 cross=last from=55u to=69.9u
meas tran m_follower_to_fast when error_follower=0.01 cross=last from=55u to=69.9u
meas tran m_retention_to_fast when error_retention=0.01 cross=last from=55u to=69.9u

* edges and enables for the timing figures, taken in the run script
wrdata bias_bank.txt v(en) v(mode) v(ready) v(fast_on) v(ret_on) tail follower pret_diode
+ i(vlate_probe) v(ready_late) v(fast_on_late)

* results
let pbias_diode_fast_ua = m_pbias_diode_fast * 1e6
let pfol_diode_fast_ua = m_pfol_diode_fast * 1e6
let pret_diode_fast_na = m_pret_diode_fast * 1e9
let tail_fast_ua = m_tail_fast * 1e6
let follower_fast_ua = m_follower_fast * 1e6
let retention_follower_fast_ua = m_retention_fast * 1e6
let supply_fast_ua = m_supply_fast * 1e6
let pbias_fast_v = m_pbias_fast
let pfol_fast_v = m_pfol_fast
let pret_fast_v = m_pret_fast
let ibias_v = m_ibias
let pbias_fast_margin_mv = m_pbias_fast_margin * 1e3
let pfol_fast_margin_mv = m_pfol_fast_margin * 1e3
let pret_fast_margin_mv = m_pret_fast_margin * 1e3
let pbias_diode_retention_na = m_pbias_diode_retention * 1e9
let pfol_diode_retention_na = m_pfol_diode_retention * 1e9
let pret_diode_retention_na = m_pret_diode_retention * 1e9
let tail_retention_ua = m_tail_retention * 1e6
let follower_retention_ua = m_follower_retention * 1e6
let retention_follower_retention_ua = m_retention_retention * 1e6
let supply_retention_na = m_supply_retention * 1e9
let pbias_retention_v = m_pbias_retention
let pfol_retention_v = m_pfol_retention
let pret_retention_v = m_pret_retention
let pbias_retention_margin_mv = m_pbias_retention_margin * 1e3
let pret_retention_margin_mv = m_pret_retention_margin * 1e3
let pbias_leak_na = m_pbias_leak * 1e9
let pret_leak_na = m_pret_leak * 1e9
let pbias_diode_off_na = m_pbias_diode_off * 1e9
let pfol_diode_off_na = m_pfol_diode_off * 1e9
let pret_diode_off_na = m_pret_diode_off * 1e9
let tail_off_na = m_tail_off * 1e9
let follower_off_na = m_follower_off * 1e9
let retention_follower_off_na = m_retention_off * 1e9
let supply_off_na = m_supply_off * 1e9
let pbias_off_v = m_pbias_off
let pfol_off_v = m_pfol_off
let pret_off_v = m_pret_off
let pbias_enable_settle_us = (m_tail_enable - 5u) * 1e6
let pfol_enable_settle_us = (m_follower_enable - 5u) * 1e6
let pret_enable_settle_us = (m_retention_enable - 5u) * 1e6
let pbias_to_retention_settle_us = (m_tail_to_retention - 20u) * 1e6
let pret_to_retention_settle_us = (m_retention_to_retention - 20u) * 1e6
let pbias_to_fast_settle_us = (m_tail_to_fast - 55u) * 1e6
let pfol_to_fast_settle_us = (m_follower_to_fast - 55u) * 1e6
let pret_to_fast_settle_us = (m_retention_to_fast - 55u) * 1e6

echo
echo "bias_bank results"
echo "pbias_diode_fast_ua = $&pbias_diode_fast_ua"
echo "pfol_diode_fast_ua = $&pfol_diode_fast_ua"
echo "pret_diode_fast_na = $&pret_diode_fast_na"
echo "tail_fast_ua = $&tail_fast_ua"
echo "follower_fast_ua = $&follower_fast_ua"
echo "retention_follower_fast_ua = $&retention_follower_fast_ua"
echo "supply_fast_ua = $&supply_fast_ua"
echo "pbias_fast_v = $&pbias_fast_v"
echo "pfol_fast_v = $&pfol_fast_v"
echo "pret_fast_v = $&pret_fast_v"
echo "ibias_v = $&ibias_v"
echo "pbias_fast_margin_mv = $&pbias_fast_margin_mv"
echo "pfol_fast_margin_mv = $&pfol_fast_margin_mv"
echo "pret_fast_margin_mv = $&pret_fast_margin_mv"
echo "pbias_diode_retention_na = $&pbias_diode_retention_na"
echo "pfol_diode_retention_na = $&pfol_diode_retention_na"
echo "pret_diode_retention_na = $&pret_diode_retention_na"
echo "tail_retention_ua = $&tail_retention_ua"
echo "follower_retention_ua = $&follower_retention_ua"
echo "retention_follower_retention_ua = $&retention_follower_retention_ua"
echo "supply_retention_na = $&supply_retention_na"
echo "pbias_retention_v = $&pbias_retention_v"
echo "pfol_retention_v = $&pfol_retention_v"
echo "pret_retention_v = $&pret_retention_v"
echo "pbias_retention_margin_mv = $&pbias_retention_margin_mv"
echo "pret_retention_margin_mv = $&pret_retention_margin_mv"
echo "pbias_leak_na = $&pbias_leak_na"
echo "pret_leak_na = $&pret_leak_na"
echo "pbias_diode_off_na = $&pbias_diode_off_na"
echo "pfol_diode_off_na = $&pfol_diode_off_na"
echo "pret_diode_off_na = $&pret_diode_off_na"
echo "tail_off_na = $&tail_off_na"
echo "follower_off_na = $&follower_off_na"
echo "retention_follower_off_na = $&retention_follower_off_na"
echo "supply_off_na = $&supply_off_na"
echo "pbias_off_v = $&pbias_off_v"
echo "pfol_off_v = $&pfol_off_v"
echo "pret_off_v = $&pret_off_v"
echo "pbias_enable_settle_us = $&pbias_enable_settle_us"
echo "pfol_enable_settle_us = $&pfol_enable_settle_us"
echo "pret_enable_settle_us = $&pret_enable_settle_us"
echo "pbias_to_retention_settle_us = $&pbias_to_retention_settle_us"
echo "pret_to_retention_settle_us = $&pret_to_retention_settle_us"
echo "pbias_to_fast_settle_us = $&pbias_to_fast_settle_us"
echo "pfol_to_fast_settle_us = $&pfol_to_fast_settle_us"
echo "pret_to_fast_settle_us = $&pret_to_fast_settle_us"
.endc

.end
