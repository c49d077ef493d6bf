Luzsh quadrature pair idle: 5.6 GHz leakage into the shared RF source, offsets, supply current
.include ../spice/luzsh_iq.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_split.spice

* supply
vdd vdd 0 {vdd}

* RF port terminated in the source's 50 ohm each side, sources at zero
vrfp rfsp 0 0
vrfn rfsn 0 0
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

* 50 to 60 ns holds 56 periods of 5.6 GHz
* 4 ps moves each sample's leakage by under 0.02 dB against 2 ps
.tran 4p 60n 0 4p
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)

.control
set num_threads=1
run
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata iq_idle.dat vifi vifq vrf isupply
.endc
.end
