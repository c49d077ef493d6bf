Luzsh receiver LO generator with no LO: quiet outputs after a supply ramp and one kick
.include ../spice/luzsh_rx.spice
.include ../spice/luzsh_pair.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice
.include ../spice/luzsh_lo_gen.spice

* supplies ramped from 0 V over 1 us, the generator on its own
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddlo vddlo 0 dc {vdd} pwl(0 0 1u {vdd})

* RF port terminated in the source's 50 ohm each side, sources at zero
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO port terminated, with one 100 ps differential kick of 0.4 V
vlop lops 0 dc 0 pulse(0 0.2 1.005u 20p 20p 100p 1)
vlon lons 0 dc 0 pulse(0 -0.2 1.005u 20p 20p 100p 1)
rlop lops lop 50
rlon lons lon 50

xdut vdd vddlo 0 rfp rfn lop lon ifip ifin ifqp ifqn luzsh_rx_split

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

* Start from 0 V with uic so that the bias must start by itself. Only 1.010 to
* 1.026 us is written, and the post judges from 1.016 us, 21 tank time
* constants (2Q/w, 0.51 ns at Q 4.5) after the kick. 5 ps gave the same
* quiet_mv and tail_ratio to 0.1 % at tt.
.tran 10p 1.026u 1.010u 10p uic
.save v(xdut.p0) v(xdut.p45) v(xdut.p90) v(xdut.p135) v(xdut.p180) v(xdut.p225) v(xdut.p270) v(xdut.p315) i(vddlo)

.control
set num_threads=1
run
linearize v(xdut.p0) v(xdut.p45) v(xdut.p90) v(xdut.p135) v(xdut.p180) v(xdut.p225) v(xdut.p270) v(xdut.p315) i(vddlo)
let p0 = v(xdut.p0)
let p45 = v(xdut.p45)
let p90 = v(xdut.p90)
let p135 = v(xdut.p135)
let p180 = v(xdut.p180)
let p225 = v(xdut.p225)
let p270 = v(xdut.p270)
let p315 = v(xdut.p315)
let igen = -i(vddlo)
set wr_singlescale
set wr_vecnames
wrdata rx_quiet.dat p0 p45 p90 p135 p180 p225 p270 p315 igen

* generator current at the operating point, full supply
* Reset before op, because an op started from the ramp's last point can fall
* back on source stepping and land on a false solution (P0 near 0 V).
reset
op
let igen = -i(vddlo)
print igen > rx_quiet_final.txt
.endc
.end
