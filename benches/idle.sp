Luzsh idle: IF offset, 5.6 GHz leakage into the RF source, supply current
.include ../spice/luzsh_mixer.spice

* supply
vdd vdd 0 {vdd}

* RF port terminated in the source's 50 ohm each side, sources at zero
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_drive.spice

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

* baseband filter input
rif ifp ifn 1k
cif ifp ifn 1p

* 50 to 60 ns holds 56 periods of 5.6 GHz
.tran 2p 60n 0 2p
.save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd)

.control
set num_threads=1
run
linearize v(ifp) v(ifn) v(rfp) v(rfn) i(vdd)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata idle.dat vif vrf isupply
.endc
.end
