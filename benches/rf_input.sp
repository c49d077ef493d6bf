Luzsh RF input impedance at 5.61 GHz with the LO running
.include ../spice/luzsh_mixer.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available from 100 ohm differential, as in conv
vrfp rfsp 0 dc 0 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfap 50
rrfn rfsn rfan 50

* pin current sense
vsensep rfap rfp 0
vsensen rfan rfn 0

.include lo_drive.spice

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

* baseband filter input
rif ifp ifn 1k
cif ifp ifn 1p

* 5.61 and 2.8 GHz share no period shorter than 100 ns, so the DFT takes 50 to 150 ns
.tran 2p 150n 0 2p
.save v(rfp) v(rfn) i(vsensep) i(vsensen) v(xdut.g0)

.control
set num_threads=1
run
linearize v(rfp) v(rfn) i(vsensep) i(vsensen) v(xdut.g0)
let vrf = v(rfp) - v(rfn)
let irfp = i(vsensep)
let irfn = i(vsensen)
let vg = v(xdut.g0)
set wr_singlescale
set wr_vecnames
wrdata rf_input.dat vrf irfp irfn vg
.endc
.end
