Divider testbench: VOUT to FB transfer with the INN gate as its load
.include cells/divider.spice

VOUT vout 0 DC 1.2 AC 1
XDIV vout fb 0 divider

* INN device of the pair, source and drain at the common source, n-well on VIN
VCS cs 0 1.5
VIN vin 0 {vdd}
XMN cs fb cs vin sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
CWF fb 0 20f

.control
set num_threads=1
ac dec 20 1k 100meg
let h = v(fb) / v(vout)
let mh = mag(h)
let ph = cph(h) * 180 / pi
meas ac mag_1k find mh at=1k
meas ac mag_1m find mh at=1meg
meas ac mag_5m find mh at=5meg
meas ac ph_1m find ph at=1meg
meas ac ph_5m find ph at=5meg
let gain_1m = mag_1m / mag_1k
let gain_5m = mag_5m / mag_1k
let phase_1m = ph_1m
let phase_5m = ph_5m
echo "divider results"
echo "ratio_1khz = $&mag_1k"
echo "gain_1mhz = $&gain_1m"
echo "gain_5mhz = $&gain_5m"
echo "phase_1mhz_deg = $&phase_1m"
echo "phase_5mhz_deg = $&phase_5m"
.endc
.end
