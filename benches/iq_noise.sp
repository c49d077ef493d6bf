Luzsh quadrature pair, DSB noise figure of the I channel at 1 MHz IF, averaged over eight held LO phases

* The single channel's estimate (the noise bench) applied to the I channel of
* the pair, with the Q channel present on the shared RF pins and held in its
* own state. It leaves out what that estimate leaves out: noise folded down
* from the higher harmonics of the commutation, flicker that mismatch converts
* to the IF, and the source node's slewing near the crossings. It also leaves
* out the Q channel's own noise at the I channel's IF at 1 MHz, which reaches
* it only through the shared bias and pins. In the runs of the five corners
* it was at most 4e-6 of the noise that is counted there.
*
* What is counted where:
* - 5.61 GHz, I's LO0 at its crest, read at I's LO0 drain pairs: every device
*   of both channels against the source, so the Q channel's input network and
*   its noise on the shared pins are in F_RF.
* - 1 MHz, averaged over the eight phases: I's switches (the MOS devices whose
*   gate is gi0 to gi270), I's load and I's IF load. Everything else is left
*   out there, as in the single channel's deck.
*
* Each held phase is compared with the running transient at the same LO phase
* with the single channel's limits (split within 0.1, Vds within 35 mV, one
* delay fitted for all eight phases). The Q channel is held at the same phase
* plus 45 deg and compared in the same way against its own gates' LO phase,
* with a delay of its own. A phase of either channel that fails, or a gate net
* more than 0.1 mV from its hold, prints no noise figure.

* bench top, built from the pair's cells
* It is luzsh_pair with a current sense on each drain-pair port of both cores,
* and the pair's own interpolator. The gate nets are ports, so that the bench
* can hold them.
.subckt luzsh_iq_noise_top VDD VSS RFP RFN LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO IFIP IFIN IFQP IFQN IRF
XBIAS VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS luzsh_bias channels=2

* I channel
XCOREI GPI GNI SPI SNI TAILI IREF HOLD GI0 GI90 GI180 GI270 QIPA QIPB QINA QINB VDD VB_BLEED VSS luzsh_core
VIPA QIPA IFIP 0
VIPB QIPB IFIN 0
VINA QINA IFIN 0
VINB QINB IFIP 0
XLSPI SPI TAILI luzsh_coil
XLSNI SNI TAILI luzsh_coil
XLOADI VDD IFIP IFIN VSS luzsh_load
XRFPI RFP GPI VB_GM VSS luzsh_rf_in
XRFNI RFN GNI VB_GM VSS luzsh_rf_in

* Q channel
XCOREQ GPQ GNQ SPQ SNQ TAILQ IREF HOLD GQ45 GQ135 GQ225 GQ315 QQPA QQPB QQNA QQNB VDD VB_BLEED VSS luzsh_core
VQPA QQPA IFQP 0
VQPB QQPB IFQN 0
VQNA QQNA IFQN 0
VQNB QQNB IFQP 0
XLSPQ SPQ TAILQ luzsh_coil
XLSNQ SNQ TAILQ luzsh_coil
XLOADQ VDD IFQP IFQN VSS luzsh_load
XRFPQ RFP GPQ VB_GM VSS luzsh_rf_in
XRFNQ RFN GNQ VB_GM VSS luzsh_rf_in

XSPLIT LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO VSS luzsh_lo_split

* wire estimates of luzsh_pair
XWIFIP IFIP VSS cparasitic c=25f
XWIFIN IFIN VSS cparasitic c=25f
XWIFQP IFQP VSS cparasitic c=25f
XWIFQN IFQN VSS cparasitic c=25f
XWRFP RFP VSS cparasitic c=20f
XWRFN RFN VSS cparasitic c=20f

* I's LO0 pairs, quad P less quad N, 1 V per A
HRFP IRF MID VIPA 1
HRFN MID VSS VINA -1
.ends luzsh_iq_noise_top

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available, 28.28 mV open-circuit differential from 2 x 50 ohm
* The source resistors sit at 290 K, so the figure keeps the standard
* reference temperature at every corner.
vrfp rfsp 0 dc 0 ac 1 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfp 50 temp=16.85
rrfn rfsn rfn 50 temp=16.85

* the pair's LO drive, as in its conversion bench
* The LO sources sit at zero in the DC and noise runs, so their 50 ohm
* terminate the LO pins there.
.include lo_drive.spice
.param lo_amp=0.87

* switch gate holds, zero while the LO runs
* luzsh_lo_split returns all eight gate resistors to one VB, so a hold cannot
* go in series with each resistor as in the single channel's deck. Each gate
* net is fed instead from a current source that closes through its own gate
* resistor and VB_LO, and the control loop below sets the current so that
* the net sits at its hold. A current source adds no noise and no load, so
* the noise runs see the interpolator's own gate network. Avoid a voltage
* source through a large choke in its place: with 1 kH the transient stopped
* at its first step (timestep too small).
ihi0 vb_lo gi0 dc 0
ihi90 vb_lo gi90 dc 0
ihi180 vb_lo gi180 dc 0
ihi270 vb_lo gi270 dc 0
ihq45 vb_lo gq45 dc 0
ihq135 vb_lo gq135 dc 0
ihq225 vb_lo gq225 dc 0
ihq315 vb_lo gq315 dc 0

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 gi0 gi90 gi180 gi270 gq45 gq135 gq225 gq315 vb_lo ifip ifin ifqp ifqn irf luzsh_iq_noise_top

* baseband filter inputs
rifi ifip ifin 1k
cifi ifip ifin 1p
rifq ifqp ifqn 1k
cifq ifqp ifqn 1p

.control
set num_threads=1
set filetype=ascii

* device nodes, for the estimator's split of the devices
* The listing cuts the kit's long model lines and warns. Only the names and
* nodes at the start of the element lines are read.
listing e > netlist.txt

* LO running: RF and LO repeat every 100 ns, so 50 to 150 ns is one IF period
save v(ifip) v(ifin) v(rfsp) v(rfsn)
save v(gi0) v(gi90) v(gi180) v(gi270) v(gq45) v(gq135) v(gq225) v(gq315)
save v(xdut.xcorei.dp) v(xdut.spi) v(xdut.xcorei.dn) v(xdut.sni)
save v(xdut.xcoreq.dp) v(xdut.spq) v(xdut.xcoreq.dn) v(xdut.snq)
save v.xdut.vipa#branch v.xdut.vipb#branch v.xdut.vina#branch v.xdut.vinb#branch
save v.xdut.vqpa#branch v.xdut.vqpb#branch v.xdut.vqna#branch v.xdut.vqnb#branch
tran 2p 150n 48n 2p

* gate amplitudes, 2.8 GHz bin of the opposite gate pairs of each channel
let phase = 2*pi*2.8e9*time
let gate_ia = v(gi0) - v(gi180)
let gate_ib = v(gi90) - v(gi270)
let gate_qa = v(gq45) - v(gq225)
let gate_qb = v(gq135) - v(gq315)
let gate_ia_cos = gate_ia*cos(phase)
let gate_ia_sin = gate_ia*sin(phase)
let gate_ib_cos = gate_ib*cos(phase)
let gate_ib_sin = gate_ib*sin(phase)
let gate_qa_cos = gate_qa*cos(phase)
let gate_qa_sin = gate_qa*sin(phase)
let gate_qb_cos = gate_qb*cos(phase)
let gate_qb_sin = gate_qb*sin(phase)
meas tran lo_ia_cos integ gate_ia_cos from=50n to=150n
meas tran lo_ia_sin integ gate_ia_sin from=50n to=150n
meas tran lo_ib_cos integ gate_ib_cos from=50n to=150n
meas tran lo_ib_sin integ gate_ib_sin from=50n to=150n
meas tran lo_qa_cos integ gate_qa_cos from=50n to=150n
meas tran lo_qa_sin integ gate_qa_sin from=50n to=150n
meas tran lo_qb_cos integ gate_qb_cos from=50n to=150n
meas tran lo_qb_sin integ gate_qb_sin from=50n to=150n
let lo_gate_v = (sqrt(lo_ia_cos^2 + lo_ia_sin^2) + sqrt(lo_ib_cos^2 + lo_ib_sin^2))/100n/2
let lo_gate_q_v = (sqrt(lo_qa_cos^2 + lo_qa_sin^2) + sqrt(lo_qb_cos^2 + lo_qb_sin^2))/100n/2
print lo_gate_v lo_gate_q_v

* waveforms for the gain and for the comparison with the held phases
linearize v(ifip) v(ifin) v(rfsp) v(rfsn) v(gi0) v(gi90) v(gi180) v(gi270) v(gq45) v(gq135) v(gq225) v(gq315) v(xdut.xcorei.dp) v(xdut.spi) v(xdut.xcorei.dn) v(xdut.sni) v(xdut.xcoreq.dp) v(xdut.spq) v(xdut.xcoreq.dn) v(xdut.snq) v.xdut.vipa#branch v.xdut.vipb#branch v.xdut.vina#branch v.xdut.vinb#branch v.xdut.vqpa#branch v.xdut.vqpb#branch v.xdut.vqna#branch v.xdut.vqnb#branch
let vif = v(ifip) - v(ifin)
let vsource = v(rfsp) - v(rfsn)
let g0 = v(gi0)
let g90 = v(gi90)
let g180 = v(gi180)
let g270 = v(gi270)
let q45 = v(gq45)
let q135 = v(gq135)
let q225 = v(gq225)
let q315 = v(gq315)
let i_pa = v.xdut.vipa#branch
let i_pb = v.xdut.vipb#branch
let i_na = v.xdut.vina#branch
let i_nb = v.xdut.vinb#branch
let i_qpa = v.xdut.vqpa#branch
let i_qpb = v.xdut.vqpb#branch
let i_qna = v.xdut.vqna#branch
let i_qnb = v.xdut.vqnb#branch
let vds_p = v(xdut.xcorei.dp) - v(xdut.spi)
let vds_n = v(xdut.xcorei.dn) - v(xdut.sni)
let vds_qp = v(xdut.xcoreq.dp) - v(xdut.spq)
let vds_qn = v(xdut.xcoreq.dn) - v(xdut.snq)
set wr_singlescale
set wr_vecnames
wrdata running.dat vif vsource g0 g90 g180 g270 i_pa i_pb i_na i_nb vds_p vds_n q45 q135 q225 q315 i_qpa i_qpb i_qna i_qnb vds_qp vds_qn

* The transient's save list would leave the DC and noise runs nothing to save.
delete all

* held phases: I gate k at VB_LO + A cos(phi + k 90 deg), phi = 0 to 78.75 deg,
* and Q gate k at VB_LO + A_Q cos(phi + 45 deg + k 90 deg)
* Three passes of the gate currents bring every net to well under a microvolt
* of its hold. Each pass scales its correction by the channel's gate
* resistance as the pass before found it, since the corner moves the rppd. The
* held file gives each net's miss, and the estimator voids the figure above
* 0.1 mV.
setplot tran1
let r_i = 10k
let r_q = 10k
foreach k 0 1 2 3 4 5 6 7
  setplot tran1
  let phase_deg = $k*11.25
  let hold_i0 = lo_gate_v*cos(phase_deg*pi/180)
  let hold_i90 = lo_gate_v*cos((phase_deg + 90)*pi/180)
  let hold_i180 = lo_gate_v*cos((phase_deg + 180)*pi/180)
  let hold_i270 = lo_gate_v*cos((phase_deg + 270)*pi/180)
  let hold_q45 = lo_gate_q_v*cos((phase_deg + 45)*pi/180)
  let hold_q135 = lo_gate_q_v*cos((phase_deg + 135)*pi/180)
  let hold_q225 = lo_gate_q_v*cos((phase_deg + 225)*pi/180)
  let hold_q315 = lo_gate_q_v*cos((phase_deg + 315)*pi/180)
  let feed_i0 = hold_i0/r_i
  let feed_i90 = hold_i90/r_i
  let feed_i180 = hold_i180/r_i
  let feed_i270 = hold_i270/r_i
  let feed_q45 = hold_q45/r_q
  let feed_q135 = hold_q135/r_q
  let feed_q225 = hold_q225/r_q
  let feed_q315 = hold_q315/r_q
  foreach pass 1 2 3
    alter ihi0 dc = feed_i0
    alter ihi90 dc = feed_i90
    alter ihi180 dc = feed_i180
    alter ihi270 dc = feed_i270
    alter ihq45 dc = feed_q45
    alter ihq135 dc = feed_q135
    alter ihq225 dc = feed_q225
    alter ihq315 dc = feed_q315
    op
    set held = $curplot
    let gap_i0 = v(gi0) - v(vb_lo)
    let gap_i90 = v(gi90) - v(vb_lo)
    let gap_i180 = v(gi180) - v(vb_lo)
    let gap_i270 = v(gi270) - v(vb_lo)
    let gap_q45 = v(gq45) - v(vb_lo)
    let gap_q135 = v(gq135) - v(vb_lo)
    let gap_q225 = v(gq225) - v(vb_lo)
    let gap_q315 = v(gq315) - v(vb_lo)
    setplot tran1
    let r_i = (abs({$held}.gap_i0) + abs({$held}.gap_i90) + abs({$held}.gap_i180) + abs({$held}.gap_i270))/(abs(feed_i0) + abs(feed_i90) + abs(feed_i180) + abs(feed_i270))
    let r_q = (abs({$held}.gap_q45) + abs({$held}.gap_q135) + abs({$held}.gap_q225) + abs({$held}.gap_q315))/(abs(feed_q45) + abs(feed_q135) + abs(feed_q225) + abs(feed_q315))
    let feed_i0 = feed_i0 + (hold_i0 - {$held}.gap_i0)/r_i
    let feed_i90 = feed_i90 + (hold_i90 - {$held}.gap_i90)/r_i
    let feed_i180 = feed_i180 + (hold_i180 - {$held}.gap_i180)/r_i
    let feed_i270 = feed_i270 + (hold_i270 - {$held}.gap_i270)/r_i
    let feed_q45 = feed_q45 + (hold_q45 - {$held}.gap_q45)/r_q
    let feed_q135 = feed_q135 + (hold_q135 - {$held}.gap_q135)/r_q
    let feed_q225 = feed_q225 + (hold_q225 - {$held}.gap_q225)/r_q
    let feed_q315 = feed_q315 + (hold_q315 - {$held}.gap_q315)/r_q
  end
  setplot $held
  let phase_deg = tran1.phase_deg
  let i_pa = i(v.xdut.vipa)
  let i_pb = i(v.xdut.vipb)
  let i_na = i(v.xdut.vina)
  let i_nb = i(v.xdut.vinb)
  let i_qpa = i(v.xdut.vqpa)
  let i_qpb = i(v.xdut.vqpb)
  let i_qna = i(v.xdut.vqna)
  let i_qnb = i(v.xdut.vqnb)
  let vds_p = v(xdut.xcorei.dp) - v(xdut.spi)
  let vds_n = v(xdut.xcorei.dn) - v(xdut.sni)
  let vds_qp = v(xdut.xcoreq.dp) - v(xdut.spq)
  let vds_qn = v(xdut.xcoreq.dn) - v(xdut.snq)
  let miss_i0_mv = 1e3*(gap_i0 - tran1.hold_i0)
  let miss_i90_mv = 1e3*(gap_i90 - tran1.hold_i90)
  let miss_i180_mv = 1e3*(gap_i180 - tran1.hold_i180)
  let miss_i270_mv = 1e3*(gap_i270 - tran1.hold_i270)
  let miss_q45_mv = 1e3*(gap_q45 - tran1.hold_q45)
  let miss_q135_mv = 1e3*(gap_q135 - tran1.hold_q135)
  let miss_q225_mv = 1e3*(gap_q225 - tran1.hold_q225)
  let miss_q315_mv = 1e3*(gap_q315 - tran1.hold_q315)
  print phase_deg i_pa i_pb i_na i_nb vds_p vds_n i_qpa i_qpb i_qna i_qnb vds_qp vds_qn > held_{$k}.txt
  print miss_i0_mv miss_i90_mv miss_i180_mv miss_i270_mv miss_q45_mv miss_q135_mv miss_q225_mv miss_q315_mv >> held_{$k}.txt

  * I's IF noise at every phase
  noise v(ifip,ifin) vrfp lin 1 1meg 1meg 1
  write noise_if_{$k}.raw

  * RF noise with I's LO0 at its crest, read at its drain pairs
  if $k eq 0
    noise v(irf) vrfp lin 1 5.61g 5.61g 1
    write noise_rf.raw
  end
end
.endc

.end
