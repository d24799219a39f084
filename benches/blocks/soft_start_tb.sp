soft_start block testbench
* the run script places the model header after this title line

.include cells/soft_start.spice

Vvin vin 0 {vdd}
Vref_source vref_source 0 0.6
Rref vref_source vref 1k

* EN rises at 1 us with a 10 ns edge, as in the regulator benches
Ven en_source 0 pulse(0 {vdd} 1u 10n 10n 20u 40u)
Ren en_source en 1k

Xss vin 0 vref en vref_ss soft_start

* INP load
* The pair's INP device (w=120 l=0.5) shows cgg = 0.20 pF at 5 uA and tt, the
* clamp comparator's two INP devices 0.05 pF, and the wire 20 fF. A fixed
* 11 um x 11 um MIM (0.25 pF at tt) stands in for all three.
XCinp vref_ss 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vref_ss)
tran 2n 9u 0 5n
wrdata soft_start.txt v(en) v(vref_ss)
.endc

.end
