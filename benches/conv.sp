Luzsh conversion gain, 5.61 GHz to 10 MHz
.include ../spice/luzsh_mixer.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available from 100 ohm differential, 14.14 mV open-circuit each side
vrfp rfsp 0 dc 0 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_drive.spice

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

* baseband filter input
rif ifp ifn 1k
cif ifp ifn 1p

* RF and LO repeat every 100 ns, so 50 to 150 ns is one whole IF period
.tran 2p 150n 0 2p
.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set num_threads=1
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata conv.dat vif vrf
.endc
.end
