Luzsh DSB noise figure at 1 MHz IF, averaged over eight held LO phases

* The figure is an estimate. ngspice has no periodic noise analysis, so the
* quads are held in eight states over a quarter LO period and .noise is run in
* each. It leaves out noise folded down from the higher harmonics of the
* commutation, flicker that mismatch converts to the IF, and the source node's
* slewing near the crossings, where the highest gate falls at about 5.6 V/ns,
* faster than the half current can slew the 0.3 pF node.
*
* What is counted where:
* - 5.61 GHz, LO0 at its crest, read at the LO0 drain pairs: every device
*   against the source. The switches' share is what the source node's
*   capacitance lets through to their drains, which in operation folds down
*   from twice the LO as the RF current does.
* - 1 MHz, averaged over the eight phases: the switches, the load and the IF
*   load. The estimator finds the switches as the MOS devices whose gate is a
*   held gate net (xdut.g0 to xdut.g270), so it needs no device names inside
*   the core, which an extraction renumbers. Everything else ahead of the
*   switches is left out there, because in operation the commutation moves
*   its baseband noise up to 5.6 GHz. The LO gate-bias resistors and the LO
*   sources' 50 ohm reach the IF only as gate noise common to both quads,
*   which cancels.
*
* Each held phase must match the running transient at the same LO phase, with
* one delay fitted for all eight (the one that minimises the worst split
* error): each quad's split I_A/(I_A + I_B) within 0.1, and each transconductor
* half's Vds within 35 mV of the transient's Vds at that phase. The Vds window
* is that wide because the running source node slews. Its ripple is about half
* as deep as the held states' and its trough comes late, so no single delay
* brings both split and Vds close. With the split-fitted delay the worst Vds
* differences were 23.7 mV (tt), 24.5 mV (ss_hot), 28.7 mV (ss_cold) and
* 22.6 mV (ff_cold), all at 11.25 deg (signoff sim signoff/luzsh.toml noise
* --corner tt,ss_hot,ss_cold,ff_cold, schematic), and 26.8, 27.4, 31.8 and
* 25.7 mV with the core extracted (signoff run signoff/luzsh.toml). The
* schematic's figures were those of an earlier bias. A held state that is not the
* mixer's own is further off. In scratch runs at tt the held amplitude scaled
* by 0.9 or 1.1 gave 38 or 57 mV, and the gates left at VB_LO (collapsed stack)
* 205 mV and a split 0.5 off. A phase that fails prints no noise figure.

* bench top, built from the mixer's cells
* .noise solves a DC point, where the LO coupling caps are open, so the switch
* gates must be held from bench sources. Each LO cell's VB therefore ends on a
* port (BIAS0 to BIAS270) that the bench ties to VB_LO through its own source,
* and each drain-pair port of the core reaches the IF through a current sense,
* so that one quad's split can be seen. The 25 fF routing estimates on the IF
* rails are left out, since they are nothing against the load's 2 pF.
.subckt luzsh_noise_top VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN VB_LO BIAS0 BIAS90 BIAS180 BIAS270 IRF
XBIAS VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS luzsh_bias

XCORE GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 QPA QPB QNA QNB VDD VB_BLEED VSS luzsh_core

* drain-pair senses: quad P's pairs to IFP/IFN, quad N's crossed
VPA QPA IFP 0
VPB QPB IFN 0
VNA QNA IFN 0
VNB QNB IFP 0

XLSP SP TAIL luzsh_coil
XLSN SN TAIL luzsh_coil

XLOAD VDD IFP IFN VSS luzsh_load

XRFP RFP GP VB_GM VSS luzsh_rf_in
XRFN RFN GN VB_GM VSS luzsh_rf_in

XLO0 LO0 G0 BIAS0 VSS luzsh_lo_in
XLO90 LO90 G90 BIAS90 VSS luzsh_lo_in
XLO180 LO180 G180 BIAS180 VSS luzsh_lo_in
XLO270 LO270 G270 BIAS270 VSS luzsh_lo_in

* LO0 pairs, quad P less quad N, 1 V per A
HRFP IRF MID VPA 1
HRFN MID VSS VNA -1
.ends luzsh_noise_top

* supply
vdd vdd 0 {vdd}

* RF: -30 dBm available, 28.28 mV open-circuit differential from 2 x 50 ohm
* The source resistors sit at 290 K, so the figure keeps the standard
* reference temperature at every corner.
vrfp rfsp 0 dc 0 ac 1 sin(0 14.142m 5.61g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 14.142m 5.61g 0 0 180)
rrfp rfsp rfp 50 temp=16.85
rrfn rfsn rfn 50 temp=16.85

* The LO sources sit at zero in the DC and noise runs, so their 50 ohm
* terminate the LO pins there.
.include lo_drive.spice

* switch gate holds, zero while the LO runs
vh0 bias0 vb_lo dc 0
vh90 bias90 vb_lo dc 0
vh180 bias180 vb_lo dc 0
vh270 bias270 vb_lo dc 0

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn vb_lo bias0 bias90 bias180 bias270 irf luzsh_noise_top

* baseband filter input
rif ifp ifn 1k
cif ifp ifn 1p

.control
set num_threads=1
set filetype=ascii

* device nodes, for the estimator's split of the devices
* The listing cuts the kit's long model lines and warns. Only the names and
* nodes at the start of the element lines are read.
listing e > netlist.txt

* LO running: RF and LO repeat every 100 ns, so 50 to 150 ns is one IF period
save v(ifp) v(ifn) v(rfsp) v(rfsn) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
save v(xdut.xcore.dp) v(xdut.sp) v(xdut.xcore.dn) v(xdut.sn)
save v.xdut.vpa#branch v.xdut.vpb#branch v.xdut.vna#branch v.xdut.vnb#branch
tran 2p 150n 48n 2p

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
print lo_gate_v

* waveforms for the gain and for the comparison with the held phases
linearize v(ifp) v(ifn) v(rfsp) v(rfsn) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270) v(xdut.xcore.dp) v(xdut.sp) v(xdut.xcore.dn) v(xdut.sn) v.xdut.vpa#branch v.xdut.vpb#branch v.xdut.vna#branch v.xdut.vnb#branch
let vif = v(ifp) - v(ifn)
let vsource = v(rfsp) - v(rfsn)
let g0 = v(xdut.g0)
let g90 = v(xdut.g90)
let g180 = v(xdut.g180)
let g270 = v(xdut.g270)
let i_pa = v.xdut.vpa#branch
let i_pb = v.xdut.vpb#branch
let i_na = v.xdut.vna#branch
let i_nb = v.xdut.vnb#branch
let vds_p = v(xdut.xcore.dp) - v(xdut.sp)
let vds_n = v(xdut.xcore.dn) - v(xdut.sn)
set wr_singlescale
set wr_vecnames
wrdata running.dat vif vsource g0 g90 g180 g270 i_pa i_pb i_na i_nb vds_p vds_n

* The transient's save list would leave the DC and noise runs nothing to save.
delete all

* held phases: gate k at VB_LO + A cos(phi + k 90 deg), phi = 0 to 78.75 deg
foreach k 0 1 2 3 4 5 6 7
  setplot tran1
  let phase_deg = $k*11.25
  let hold0 = lo_gate_v*cos(phase_deg*pi/180)
  let hold90 = lo_gate_v*cos((phase_deg + 90)*pi/180)
  let hold180 = lo_gate_v*cos((phase_deg + 180)*pi/180)
  let hold270 = lo_gate_v*cos((phase_deg + 270)*pi/180)
  alter vh0 dc = hold0
  alter vh90 dc = hold90
  alter vh180 dc = hold180
  alter vh270 dc = hold270
  op
  let phase_deg = tran1.phase_deg
  let i_pa = i(v.xdut.vpa)
  let i_pb = i(v.xdut.vpb)
  let i_na = i(v.xdut.vna)
  let i_nb = i(v.xdut.vnb)
  let vds_p = v(xdut.xcore.dp) - v(xdut.sp)
  let vds_n = v(xdut.xcore.dn) - v(xdut.sn)
  print phase_deg i_pa i_pb i_na i_nb vds_p vds_n > held_{$k}.txt

  * IF noise at every phase
  noise v(ifp,ifn) vrfp lin 1 1meg 1meg 1
  write noise_if_{$k}.raw

  * RF noise with LO0 at its crest, read at its drain pairs
  if $k eq 0
    noise v(irf) vrfp lin 1 5.61g 5.61g 1
    write noise_rf.raw
  end
end
.endc

.end
