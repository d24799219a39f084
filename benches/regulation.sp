Pandrop regulation: DC sweeps of the load in each mode, and of fast mode from no load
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

XDUT vin 0 vref ibias en mode vout pandrop

* NMOS mirror sink
ILREF vbs lref 100u
XLD lref lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLO vout lref 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Light-load list, stepped by the index VLIGHT from 0 to 7. The dc command
* steps only linearly, and index 0 gives exactly zero reference current.
VLIGHT light 0 0
BLIGHT vbs lref I = pwl(v(light), 0, 0, 1, 1u, 2, 2u, 3, 5u, 4, 10u, 5, 20u, 6, 50u, 7, 100u)

.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the core is probed at its pins only, because this deck also runs on its extracted netlist
* the post script reads these vectors by name
set probes = ( v(vout) v(xdut.xloop.x) v(xdut.xloop.sense) v(xdut.gate_fast) v(xdut.gate_ret) @m.xdut.xloop.xpass.xmc.msky130_fd_pr__nfet_01v8[id] )
save $probes

* Eleven points a sweep. Each point runs its own gmin stepping in the kit's
* HSPICE mode (about 0.5 s), and the figures come from the ends, because
* VOUT falls monotonically with load and the clamp current is largest at
* the light end.

* fast mode, 0.1 mA to 5 mA
alter @VMODES[dc] = vdd_level
dc ILREF 100u 5m 490u
wrdata fast.txt $probes

* retention, 1 uA to 200 uA
alter @VMODES[dc] = 0
dc ILREF 1u 200u 19.9u
wrdata retention.txt $probes

* fast mode, no load to 0.1 mA, with the mirror's own current
alter @VMODES[dc] = vdd_level
alter @ILREF[dc] = 0
save $probes @m.xlo.msky130_fd_pr__nfet_01v8[id] @blight[i]
dc VLIGHT 0 7 1
wrdata fast_light.txt $probes @m.xlo.msky130_fd_pr__nfet_01v8[id] @blight[i]
.endc
.end
