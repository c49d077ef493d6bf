Luzsh receiver LO output stage headroom: Vds - Vdsat at the trough, largest terminal voltage at the crest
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

* the 0/180 output pair; vdss is the PSP model's own saturation voltage
.tran 2p 30n 0 2p
.save v(vdd) v(xdut.xrx.p180) v(xdut.xrx.xgen.xo0.dp) v(xdut.xrx.xgen.xo0.gp) v(xdut.xrx.xgen.xo0.tail) v(xdut.xrx.xgen.vtail)
.save @n.xdut.xrx.xgen.xo0.xmt.nsg13_lv_nmos[vds] @n.xdut.xrx.xgen.xo0.xmt.nsg13_lv_nmos[vdss]
.save @n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[vds] @n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[vdss] @n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[ids]
.save @n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[vds] @n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[vdss] @n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[ids]

.control
set num_threads=1
run
linearize
let keep = (time ge 10n) and (time lt 30n)

let margin = @n.xdut.xrx.xgen.xo0.xmt.nsg13_lv_nmos[vds] - @n.xdut.xrx.xgen.xo0.xmt.nsg13_lv_nmos[vdss]
let tail_margin_mv = 1e3*vecmin(margin*keep + (1 - keep))
print tail_margin_mv

* the pair and its cascode count only while they carry current
let margin = @n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[vds] - @n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[vdss]
let on = keep and (@n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[ids] gt 0.5*vecmax(@n.xdut.xrx.xgen.xo0.xmp.nsg13_lv_nmos[ids]*keep))
let switch_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let margin = @n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[vdss]
let on = keep and (@n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[ids] gt 0.5*vecmax(@n.xdut.xrx.xgen.xo0.xmcp.nsg13_lv_nmos[ids]*keep))
let cascode_margin_mv = 1e3*vecmin(margin*on + (1 - on))
print switch_margin_mv cascode_margin_mv

* largest voltage between any two terminals (bulk on VSS)
let drain = v(xdut.xrx.p180)
let mid = v(xdut.xrx.xgen.xo0.dp)
let gate = v(xdut.xrx.xgen.xo0.gp)
let tail = v(xdut.xrx.xgen.xo0.tail)
let output_crest_mv = 1e3*vecmax(drain*keep)
let cascode_vds_max_mv = 1e3*vecmax((drain - mid)*keep)
let cascode_vdg_max_mv = 1e3*vecmax((drain - v(vdd))*keep)
let switch_vds_max_mv = 1e3*vecmax((mid - tail)*keep)
let switch_vdg_max_mv = 1e3*vecmax(abs(mid - gate)*keep)
let tail_vds_max_mv = 1e3*vecmax(tail*keep)
print output_crest_mv cascode_vds_max_mv cascode_vdg_max_mv switch_vds_max_mv switch_vdg_max_mv tail_vds_max_mv
.endc
.end
