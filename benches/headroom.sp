Luzsh headroom: Vds - Vdsat of the stack with the LO and RF on
.include ../spice/luzsh_mixer.spice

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

* vdss is the PSP model's own saturation voltage
.tran 2p 150n 0 2p
.save @n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[vds] @n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[vdss] @n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xtail.xmd.nsg13_lv_nmos[vds] @n.xdut.xcore.xtail.xmd.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[vds] @n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[vdss] @n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[vds] @n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[vdss] @n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[vds] @n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[vdss] @n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[ids]

.control
set num_threads=1
run
linearize
let keep = (time ge 50n) and (time lt 150n)

let margin = @n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[vdss]
let on = keep
let tail_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let tail_vds_mv = 1e3*mean(@n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[vds]*keep)/mean(keep)
print tail_margin_mv tail_vds_mv

* mirror ratio and the diode's own Vds
let tail_ratio = mean(@n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[ids]*keep)/mean(@n.xdut.xcore.xtail.xmd.nsg13_lv_nmos[ids]*keep)
let tail_ma = 1e3*mean(@n.xdut.xcore.xtail.xmo.nsg13_lv_nmos[ids]*keep)/mean(keep)
let diode_vds_mv = 1e3*mean(@n.xdut.xcore.xtail.xmd.nsg13_lv_nmos[vds]*keep)/mean(keep)
print tail_ratio tail_ma diode_vds_mv

let margin = @n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[vdss]
let on = keep
let gm_p_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let gm_p_vds_mv = 1e3*mean(@n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos[vds]*keep)/mean(keep)
print gm_p_margin_mv gm_p_vds_mv

let margin = @n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[vdss]
let on = keep
let gm_n_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let gm_n_vds_mv = 1e3*mean(@n.xdut.xcore.xgm.xmn1.nsg13_lv_nmos[vds]*keep)/mean(keep)
print gm_n_margin_mv gm_n_vds_mv

* switches count only while they carry current
let margin = @n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[vds] - @n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[vdss]
let on = keep and (@n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[ids] gt 0.5*vecmax(@n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[ids]*keep))
let switch_p0_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let switch_p0_vds_mv = 1e3*mean(@n.xdut.xcore.xqp.xm0.nsg13_lv_nmos[vds]*keep)/mean(keep)
print switch_p0_margin_mv switch_p0_vds_mv

let margin = @n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[vds] - @n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[vdss]
let on = keep and (@n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[ids] gt 0.5*vecmax(@n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[ids]*keep))
let switch_p90_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let switch_p90_vds_mv = 1e3*mean(@n.xdut.xcore.xqp.xm90.nsg13_lv_nmos[vds]*keep)/mean(keep)
print switch_p90_margin_mv switch_p90_vds_mv

let margin = @n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[vds] - @n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[vdss]
let on = keep and (@n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[ids] gt 0.5*vecmax(@n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[ids]*keep))
let switch_n0_margin_mv = 1e3*vecmin(margin*on + (1 - on))
let switch_n0_vds_mv = 1e3*mean(@n.xdut.xcore.xqn.xm0.nsg13_lv_nmos[vds]*keep)/mean(keep)
print switch_n0_margin_mv switch_n0_vds_mv

.endc

.end
