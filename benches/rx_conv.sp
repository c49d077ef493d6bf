Luzsh receiver conversion gain, I/Q error and image rejection, LO from the on-chip generator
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

* RF: -30 dBm available from 100 ohm differential, 14.14 mV open-circuit each side
* The RF follows lo_freq (lo_diff.spice), so a band sweep keeps the 10 MHz IF.
* Move lo_freq only with signoff's --at, which also hands it to the post script
* as SIGNOFF_LO_FREQ. A new default written here would not reach the measurement.
.param rf_freq={2*lo_freq+10meg}
vrfp rfsp 0 dc 0 sin(0 14.142m {rf_freq} 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m {rf_freq} 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_diff.spice

xdut vdd 0 rfp rfn lop lon ifip ifin ifqp ifqn luzsh_rx

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* RF and LO repeat every 100 ns for any LO on a 10 MHz grid, so 50 to 150 ns
* is one whole IF period
* 4 ps and 8 ps move a channel's gain by 0.05 and 0.03 dB against 2 ps at tt
.param tstep=2p
.tran {tstep} 150n 0 {tstep}
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.xrx.gi0) v(xdut.xrx.gq45)

.control
set num_threads=1
run
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.xrx.gi0) v(xdut.xrx.gq45)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let vgi = v(xdut.xrx.gi0)
let vgq = v(xdut.xrx.gq45)
set wr_singlescale
set wr_vecnames
wrdata rx_conv.dat vifi vifq vrf vgi vgq
.endc
.end
