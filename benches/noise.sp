Luzsh DSB noise figure at 1 MHz IF, quads held in their switching state
.include ../spice/luzsh_mixer.spice

* The figure is an estimate from .noise with the quads held in one switching
* state. It leaves out the switches' noise during their transitions, noise
* folded down from the higher harmonics of the commutation, and flicker that
* mismatch converts to the IF.

* held-state top: the mixer's blocks with the switch gates brought out
.subckt luzsh_held VDD VSS RFP RFN G0 G90 G180 G270 VB_LO IFP IFN IRF
XBIAS VDD IREF VB_GM VB_LO VSS luzsh_bias
XTAIL TAIL IREF VSS luzsh_tail

XGM GP GN DP DN SP SN VSS luzsh_gm
XLSP SP TAIL luzsh_coil
XLSN SN TAIL luzsh_coil

* quads, drain pairs crossed on quad N, each pair through a current sense
XQP DP G0 G90 G180 G270 QPA QPB VSS luzsh_quad
XQN DN G0 G90 G180 G270 QNA QNB VSS luzsh_quad
VPA QPA IFP 0
VPB QPB IFN 0
VNA QNA IFN 0
VNB QNB IFP 0

XLOAD VDD IFP IFN VSS luzsh_load

* RF coupling and gate bias
XCRP RFP GP cap_cmim w=36.5u l=36.5u
XCRN RFN GN cap_cmim w=36.5u l=36.5u
XRBP GP VB_GM VSS rppd w=1u l=38u
XRBN GN VB_GM VSS rppd w=1u l=38u

* wire loads as in luzsh_mixer
XWDP DP VSS cparasitic c=15f
XWDN DN VSS cparasitic c=15f
XWIFP IFP VSS cparasitic c=25f
XWIFN IFN VSS cparasitic c=25f
XWGP GP VSS cparasitic c=10f
XWGN GN VSS cparasitic c=10f

* LO0 pair currents, quad P less quad N, 1 V per A
HRFP IRF MID VPA 1
HRFN MID VSS VNA -1
.ends luzsh_held

* supply
vdd vdd 0 {vdd}

* whole mixer
* RF: -30 dBm available, 28.28 mV open-circuit differential from 2 x 50 ohm
vrfp rfsp 0 dc 0 sin(0 14.14m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.14m 5.61g 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_drive.spice

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

rif ifp ifn 1k
cif ifp ifn 1p

* held-state top
* The source resistors sit at 290 K, so the figure keeps the standard
* reference temperature at every corner.
vhrfp hrfsp 0 dc 0 ac 1
vhrfn hrfsn 0 dc 0
rhsp hrfsp hrfp 50 temp=16.85
rhsn hrfsn hrfn 50 temp=16.85

* gates at VB_LO + A cos(k 90 deg), A set from the transient
vh0 hg0 hvb_lo dc 0
vh90 hg90 hvb_lo dc 0
vh180 hg180 hvb_lo dc 0
vh270 hg270 hvb_lo dc 0

xheld vdd 0 hrfp hrfn hg0 hg90 hg180 hg270 hvb_lo hifp hifn hirf luzsh_held

rhif hifp hifn 1k
chif hifp hifn 1p

.control
set num_threads=1
set filetype=ascii

* LO running: RF and LO repeat every 100 ns, so 50 to 150 ns is one IF period
save v(ifp) v(ifn) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
save v(xdut.dp) v(xdut.sp) v(xdut.dn) v(xdut.sn)
tran 2p 150n 48n 2p

* Gc, 10 MHz bin
let phase = 2*pi*10e6*time
let vif = v(ifp) - v(ifn)
let vif_cos = vif*cos(phase)
let vif_sin = vif*sin(phase)
meas tran if_cos integ vif_cos from=50n to=150n
meas tran if_sin integ vif_sin from=50n to=150n
let gc = 2*sqrt(if_cos^2 + if_sin^2)/100n/28.28m

* A, 2.8 GHz bin of the opposite gate pairs
let phase = 2*pi*2.8e9*time
let gate_a = v(xdut.g0) - v(xdut.g180)
let gate_b = v(xdut.g90) - v(xdut.g270)
let gate_a_cos = gate_a*cos(phase)
let gate_a_sin = gate_a*sin(phase)
let gate_b_cos = gate_b*cos(phase)
let gate_b_sin = gate_b*sin(phase)
meas tran lo_a_cos integ gate_a_cos from=50n to=150n
meas tran lo_a_sin integ gate_a_sin from=50n to=150n
meas tran lo_b_cos integ gate_b_cos from=50n to=150n
meas tran lo_b_sin integ gate_b_sin from=50n to=150n
let lo_gate_v = (sqrt(lo_a_cos^2 + lo_a_sin^2) + sqrt(lo_b_cos^2 + lo_b_sin^2))/100n/2

* transconductor Vds, LO-on mean
let vds_p = v(xdut.dp) - v(xdut.sp)
let vds_n = v(xdut.dn) - v(xdut.sn)
meas tran vds_on_p avg vds_p from=50n to=150n
meas tran vds_on_n avg vds_n from=50n to=150n
print gc lo_gate_v

* hold LO0 at its crest
alter vh0 dc = lo_gate_v
alter vh180 dc = -lo_gate_v
* The transient's save list would leave the noise runs nothing to save.
delete all
op

* held-state checks
* The 180 switch sits 2A under LO0 and carries nothing, so the 0/180 pair's
* share of its quad is the winning switch's.
let held_share_p = i(v.xheld.vpa)/(i(v.xheld.vpa) + i(v.xheld.vpb))
let held_share_n = i(v.xheld.vna)/(i(v.xheld.vna) + i(v.xheld.vnb))
let held_vds_error_p_mv = 1e3*(v(xheld.dp) - v(xheld.sp) - tran1.vds_on_p)
let held_vds_error_n_mv = 1e3*(v(xheld.dn) - v(xheld.sn) - tran1.vds_on_n)
print held_share_p held_share_n held_vds_error_p_mv held_vds_error_n_mv

if held_share_p ge 0.95 and held_share_n ge 0.95 and abs(held_vds_error_p_mv) le 50 and abs(held_vds_error_n_mv) le 50
  * front end at the RF, read at the LO0 drain pairs
  noise v(hirf) vhrfp lin 1 5.61g 5.61g 1
  write noise_rf.raw
  * switches, loads and IF load at the IF
  noise v(hifp,hifn) vhrfp lin 1 1meg 1meg 1
  write noise_if.raw
  setplot tran1
  print gc > noise_gain.txt
else
  echo "held state not reached: no noise figure"
end
.endc

.end
