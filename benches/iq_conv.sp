Luzsh quadrature pair conversion gain, gain and phase error, image rejection
.include ../spice/luzsh_iq.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_split.spice

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available from 100 ohm differential, 14.14 mV open-circuit each side
vrfp rfsp 0 dc 0 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* the interpolator takes about 5 dB more LO than the single channel
.include lo_drive.spice
.param lo_amp=0.87

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifip ifin ifqp ifqn luzsh_iq

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* RF and LO repeat every 100 ns, so 50 to 150 ns is one whole IF period
* 4 ps moves the gain by under 0.01 dB against 2 ps at tt, ss_hot and ff_hot
.tran 4p 150n 0 4p
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.gi0) v(xdut.gq45)

.control
set num_threads=1
run
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(xdut.gi0) v(xdut.gq45)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let vgi = v(xdut.gi0)
let vgq = v(xdut.gq45)
set wr_singlescale
set wr_vecnames
wrdata iq_conv.dat vifi vifq vrf vgi vgq
.endc
.end
