* Luzsh model: block simulations of one corner and sample
* Everything sits in this one deck, because two runs of a cell with the same
* seed draw the same mismatch and would cancel the imbalances that the model is for.
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice

.param lo_amp=0.5 gate_crest=0.45 drain_v=0.85 load_i=1.2m

* supply and bias
vdd vdd 0 {vdd}
xbias vdd iref hold vb_gm vb_lo vb_bleed pbias 0 luzsh_bias

* core, drain pairs held and sensed
xcore gp gn sp sn tail iref hold g0 g90 g180 g270 qpa qpb qna qnb vdd vb_bleed 0 luzsh_core
vqpa qpa 0 dc {drain_v}
vqpb qpb 0 dc {drain_v}
vqna qna 0 dc {drain_v}
vqnb qnb 0 dc {drain_v}

xlsp sp tail luzsh_coil
xlsn sn tail luzsh_coil

* RF from 2 x 50 ohm, 1 V differential open-circuit in the AC runs
* In the switching transient a -30 dBm tone 56 MHz above twice the LO shows
* how the quads convert a small RF current, which their large-signal split
* alone does not tell.
vrfp rfsp 0 dc 0 ac 0.5 sin(0 14.142m 5.656g 0 0 0)
vrfn rfsn 0 dc 0 ac 0.5 180 sin(0 -14.142m 5.656g 0 0 0)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* RF coupling and gate bias, with the DC sweep's differential offset in series
* The gates draw no current, so each gate sits at VB_GM plus its offset.
vsweep sweep 0 dc 0
egp offp vb_gm sweep 0 1
egn offn vb_gm sweep 0 -1
xrfp rfp gp offp 0 luzsh_rf_in
xrfn rfn gn offn 0 luzsh_rf_in

* LO from 50 ohm, each phase starting at its own rising zero crossing
* A sine that starts at zero leaves the 1 pF coupling caps almost settled, so
* a few nanoseconds of transient reach the steady switching law.
vlo0 los0 0 dc 0 sin(0 {lo_amp} 2.8g 0 0 0)
vlo90 los90 0 dc 0 sin(0 {lo_amp} 2.8g 89.286p 0 0)
vlo180 los180 0 dc 0 sin(0 {lo_amp} 2.8g 178.571p 0 0)
vlo270 los270 0 dc 0 sin(0 {lo_amp} 2.8g 267.857p 0 0)
rlo0 los0 lo0 50
rlo90 los90 lo90 50
rlo180 los180 lo180 50
rlo270 los270 lo270 50

* LO coupling and switch gate bias, with holds for the DC and AC runs
xlo0 lo0 g0 bias0 0 luzsh_lo_in
xlo90 lo90 g90 bias90 0 luzsh_lo_in
xlo180 lo180 g180 bias180 0 luzsh_lo_in
xlo270 lo270 g270 bias270 0 luzsh_lo_in
vh0 bias0 vb_lo dc {gate_crest}
vh90 bias90 vb_lo dc 0
vh180 bias180 vb_lo dc {-gate_crest}
vh270 bias270 vb_lo dc 0

* loads, fed by their operating current
* The 25 fF routing estimates on the IF rails are left out, since they are
* nothing against the load's 2 pF.
xload vdd ifp ifn 0 luzsh_load
iifp ifp 0 dc {load_i} ac 1
iifn ifn 0 dc {load_i} ac 1

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point with LO0 at its crest
* The drain pairs and the loads are then set to the mixer's own current.
op
let half_load_i = -(i(vqpa) + i(vqpb) + i(vqna) + i(vqnb))/2
alter iifp dc = half_load_i
alter iifn dc = half_load_i
op
let r_p = (v(vdd) - v(ifp))/op1.half_load_i
let r_n = (v(vdd) - v(ifn))/op1.half_load_i
let drain = v(vdd) - (r_p + r_n)*op1.half_load_i/2
alter vqpa dc = drain
alter vqpb dc = drain
alter vqna dc = drain
alter vqnb dc = drain
op
let vdd_v = v(vdd)
let tail_i = -(i(vqpa) + i(vqpb) + i(vqna) + i(vqnb))
let vb_lo_v = v(vb_lo)
let r_p = op2.r_p
let r_n = op2.r_n
let drain_v = op2.drain
print vdd_v tail_i r_p r_n drain_v vb_lo_v > operating.txt

* transconductor with the tail: DC sweep of the differential gate offset
* tight tolerances, since alpha2 is what the tail leaves of the
* common-mode product
option reltol=1e-7 abstol=1e-15 vntol=1e-10
dc vsweep -0.04 0.04 0.002
let i_p = -(i(vqpa) + i(vqpb))
let i_n = -(i(vqna) + i(vqnb))
let vgs_p = v(gp) - v(sp)
let vgs_n = v(gn) - v(sn)
wrdata sweep.dat i_p i_n vgs_p vgs_n
option reltol=1e-4 abstol=1e-12 vntol=1e-6

* RF path into the quads held at the crest, 5.61 GHz
ac lin 1 5.61g 5.61g
let pin = v(rfp) - v(rfn)
let vgs_p = v(gp) - v(sp)
let vgs_n = v(gn) - v(sn)
let is_p = -(i(vqpa) + i(vqpb))
let is_n = -(i(vqna) + i(vqnb))
print real(pin) imag(pin) real(vgs_p) imag(vgs_p) real(vgs_n) imag(vgs_n) real(is_p) imag(is_p) real(is_n) imag(is_n) > rf.txt

* the same at the switching transient's tone
ac lin 1 5.656g 5.656g
let is_p = -(i(vqpa) + i(vqpb))
let is_n = -(i(vqna) + i(vqnb))
print real(is_p) imag(is_p) real(is_n) imag(is_n) > rf_tone.txt

* source nodes' own admittance at twice the LO, RF off, the crest gate moved
* Both nodes follow LO0's gate. Each quad's current over its node's voltage is
* then what the rest of the node takes: the transconductor's drain, the bleeder,
* and the switch's gate-source capacitance, which the gate drives.
alter vrfp acmag = 0
alter vrfn acmag = 0
alter vh0 acmag = 1
ac lin 1 5.6g 5.6g
let y_p = -(i(vqpa) + i(vqpb))/v(xcore.dp)
let y_n = -(i(vqna) + i(vqnb))/v(xcore.dn)
print real(y_p) imag(y_p) real(y_n) imag(y_n) > node.txt
alter vh0 acmag = 0

* loads at 10 MHz, 1 A into each IF node
ac lin 1 10meg 10meg
let z_p = v(ifp)
let z_n = v(ifn)
print real(z_p) imag(z_p) real(z_n) imag(z_n) > load.txt

* switching law: the quads with the LO and the RF tone running, gates released
* 15 ns to settle, then one period of the 56 MHz product (50 LO periods)
* A 1 ps step gives the same IIP2 and IIP3 as 0.5 ps and the gain within
* 0.02 dB, in half the time, which the faults check needs.
alter vh0 dc = 0
alter vh180 dc = 0
save v(g0) v(g90) v(g180) v(g270) vqpa#branch vqpb#branch vqna#branch vqnb#branch
tran 1p 32.857n 15n 1p
linearize v(g0) v(g90) v(g180) v(g270) vqpa#branch vqpb#branch vqna#branch vqnb#branch
let i_pa = -vqpa#branch
let i_pb = -vqpb#branch
let i_na = -vqna#branch
let i_nb = -vqnb#branch
let g_0 = v(g0)
let g_90 = v(g90)
let g_180 = v(g180)
let g_270 = v(g270)
wrdata switching.dat g_0 g_90 g_180 g_270 i_pa i_pb i_na i_nb
let pair_p = mean(i_pa - i_pb)
let pair_n = mean(i_na - i_nb)
print pair_p pair_n > pairs_held.txt

* quads' output conductance: drain pairs 10 mV apart, LO running, RF off
* The IF swing moves each quad's split through the switches' DIBL, which
* loads the IF like a resistor between IFP and IFN.
let drain_a = op3.drain_v + 5m
let drain_b = op3.drain_v - 5m
alter vqpa dc = drain_a
alter vqpb dc = drain_b
alter vqna dc = drain_a
alter vqnb dc = drain_b
alter @vrfp[sin] = [ 0 0 5.656g 0 0 0 ]
alter @vrfn[sin] = [ 0 0 5.656g 0 0 0 ]
tran 1p 20n 15n 1p
linearize vqpa#branch vqpb#branch vqna#branch vqnb#branch
let pair_p = mean(vqpb#branch - vqpa#branch)
let pair_n = mean(vqnb#branch - vqna#branch)
print pair_p pair_n > pairs_apart.txt
echo done > blocks.ok
.endc
