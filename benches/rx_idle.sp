Luzsh receiver idle: leakage into the RF source, offsets, supply and generator current
.include ../spice/luzsh_rx.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice
.include ../spice/luzsh_lo_gen.spice

* supplies, the generator on its own
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* RF port terminated in the source's 50 ohm each side, sources at zero
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_diff.spice

xdut vdd vddlo 0 rfp rfn lop lon ifip ifin ifqp ifqn luzsh_rx_split

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* 50 to 60 ns holds 56 periods of 5.6 GHz and 28 of 2.8 GHz
.tran 4p 60n 0 4p
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd) i(vddlo)

.control
set num_threads=1
run
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd) i(vddlo)
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let isupply = -i(vdd) - i(vddlo)
let igen = -i(vddlo)
set wr_singlescale
set wr_vecnames
wrdata rx_idle.dat vrf vifi vifq isupply igen
.endc
.end
