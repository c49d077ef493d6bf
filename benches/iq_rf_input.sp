Luzsh quadrature pair RF input impedance at 5.61 GHz with the LO running
.include ../spice/luzsh_iq.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_split.spice

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available from 100 ohm differential, as in iq_conv
vrfp rfsp 0 dc 0 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfap 50
rrfn rfsn rfan 50

* pin current sense
vsensep rfap rfp 0
vsensen rfan rfn 0

* LO as in iq_conv
.include lo_drive.spice
.param lo_amp=0.87

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifip ifin ifqp ifqn luzsh_iq

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* 5.61 and 2.8 GHz share no period shorter than 100 ns, so the DFT takes 50 to 150 ns
.tran 2p 150n 0 2p
.save v(rfp) v(rfn) i(vsensep) i(vsensen) v(xdut.gi0) v(xdut.gq45)

.control
set num_threads=1
run
linearize v(rfp) v(rfn) i(vsensep) i(vsensen) v(xdut.gi0) v(xdut.gq45)
let vrf = v(rfp) - v(rfn)
let irfp = i(vsensep)
let irfn = i(vsensen)
let vgi = v(xdut.gi0)
let vgq = v(xdut.gq45)
set wr_singlescale
set wr_vecnames
wrdata iq_rf_input.dat vrf irfp irfn vgi vgq
.endc
.end
