Luzsh receiver LO phases: amplitude, phase and third harmonic at the eight gate nets
.include ../spice/luzsh_rx.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice
.include ../spice/luzsh_lo_gen.spice

* supply
vdd vdd 0 {vdd}

* RF port terminated in the source's 50 ohm each side
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_diff.spice

xdut vdd 0 rfp rfn lop lon ifip ifin ifqp ifqn luzsh_rx

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* 10 to 30 ns holds 56 periods of 2.8 GHz
* 4 ps moves the amplitude by 0.004 dB and the phase error by 0.015 deg against 2 ps
.tran 4p 30n 0 4p
.save v(xdut.xrx.gi0) v(xdut.xrx.gq45) v(xdut.xrx.gi90) v(xdut.xrx.gq135) v(xdut.xrx.gi180) v(xdut.xrx.gq225) v(xdut.xrx.gi270) v(xdut.xrx.gq315)

.control
set num_threads=1
run
linearize v(xdut.xrx.gi0) v(xdut.xrx.gq45) v(xdut.xrx.gi90) v(xdut.xrx.gq135) v(xdut.xrx.gi180) v(xdut.xrx.gq225) v(xdut.xrx.gi270) v(xdut.xrx.gq315)
let g0 = v(xdut.xrx.gi0)
let g45 = v(xdut.xrx.gq45)
let g90 = v(xdut.xrx.gi90)
let g135 = v(xdut.xrx.gq135)
let g180 = v(xdut.xrx.gi180)
let g225 = v(xdut.xrx.gq225)
let g270 = v(xdut.xrx.gi270)
let g315 = v(xdut.xrx.gq315)
set wr_singlescale
set wr_vecnames
wrdata rx_phase.dat g0 g45 g90 g135 g180 g225 g270 g315
.endc
.end
