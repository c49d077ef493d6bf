* luzsh_lo_gen: eight LO phases at a set amplitude from one differential LO

* CML stage with rppd loads, tail mirrored from NB (about 42 uA a finger at tt)
.subckt luzsh_lo_cml VDD INP INN OUTP OUTN NB VSS w=4u ng=1 r=6.6u tail=12
XRP VDD OUTN VSS rppd w=2u l={r}
XRN VDD OUTP VSS rppd w=2u l={r}
XMP OUTN INP TAIL VSS sg13_lv_nmos w={w} l=0.13u ng={ng}
XMN OUTP INN TAIL VSS sg13_lv_nmos w={w} l=0.13u ng={ng}
XMT TAIL NB VSS VSS sg13_lv_nmos w={4u*tail} l=0.5u ng={tail}
.ends luzsh_lo_cml

* output pair: AC-coupled gates, cascode on VDD, tuned load
.subckt luzsh_lo_out VDD INP INN OUTP OUTN VGB VTAIL VSS
* gate coupling, 0.7 pF against about 0.1 pF of gate with its Miller part
XCP INP GP cap_cmim w=21.5u l=21.5u
XCN INN GN cap_cmim w=21.5u l=21.5u
XRBP GP VGB VSS rppd w=1u l=38u
XRBN GN VGB VSS rppd w=1u l=38u

* switching pair, cascodes and tail
XMP DP GP TAIL VSS sg13_lv_nmos w=56u l=0.13u ng=14
XMN DN GN TAIL VSS sg13_lv_nmos w=56u l=0.13u ng=14
* The cascode gates sit on VDD so that the drain's crest at VDD + A (about
* 2.1 V at ff_cold) is shared between the cascode and the switching device.
XMCP OUTN VDD DP VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMCN OUTP VDD DN VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMT TAIL VTAIL VSS VSS sg13_lv_nmos w=112u l=0.5u ng=28

* tank, its coil (luzsh_lo_coil) outside the cell from the outputs to VDD
* MIM top-up across the outputs, about 0.1 pF a side, so the gates'
* share of the tank stays near 40 %
XCT OUTP OUTN cap_cmim w=5.8u l=5.8u
* 4.06 kohm across, Q about 4.5 with the coil's own loss
XRT OUTP OUTN VSS rppd w=2u l=31u
.ends luzsh_lo_out

* bias voltage: diode over a resistor, fed from the PBIAS mirror
.subckt luzsh_lo_vb VDD OUT PBIAS VSS units=1 w=4u r=10u
XMP OUT PBIAS VDD VDD sg13_lv_pmos w={16u*units} l=0.5u ng={4*units}
XMD OUT OUT FOOT VSS sg13_lv_nmos w={w} l=0.13u ng=1
XRF FOOT VSS VSS rppd w=1u l={r}
XC OUT VSS cap_cmim w=25.8u l=25.8u
.ends luzsh_lo_vb

.subckt luzsh_lo_gen VDD LOP LON P0 P45 P90 P135 P180 P225 P270 P315 PBIAS VSS
* input ladder's last shunt caps, coupling and termination
XCSP LOP VSS cap_cmim w=12u l=12u
XCSN LON VSS cap_cmim w=12u l=12u
XCIP LOP INP cap_cmim w=44.7u l=44.7u
XCIN LON INN cap_cmim w=44.7u l=44.7u
XRIP INP VCM VSS rppd w=2u l=1.3u
XRIN INN VCM VSS rppd w=2u l=1.3u

* polyphase filter
* Every stage takes R from its own phase and C from the next later one, so
* the output sequence lags 0, 90, 180, 270. Three stages with poles near
* 2.2, 2.8 and 3.5 GHz hold the quadrature within about 0.15 degrees from
* res and cap wcs to bcs; two stages left a degree between their notches.
XR1A INP F0 VSS rppd w=2u l=2.04u
XC1A INP F0 cap_cmim w=12.4u l=12.4u
XR1B INP F90 VSS rppd w=2u l=2.04u
XC1B INN F90 cap_cmim w=12.4u l=12.4u
XR1C INN F180 VSS rppd w=2u l=2.04u
XC1C INN F180 cap_cmim w=12.4u l=12.4u
XR1D INN F270 VSS rppd w=2u l=2.04u
XC1D INP F270 cap_cmim w=12.4u l=12.4u

XR2A F0 G0 VSS rppd w=2u l=4.35u
XC2A F90 G0 cap_cmim w=7.6u l=7.6u
XR2B F90 G90 VSS rppd w=2u l=4.35u
XC2B F180 G90 cap_cmim w=7.6u l=7.6u
XR2C F180 G180 VSS rppd w=2u l=4.35u
XC2C F270 G180 cap_cmim w=7.6u l=7.6u
XR2D F270 G270 VSS rppd w=2u l=4.35u
XC2D F0 G270 cap_cmim w=7.6u l=7.6u

XR3A G0 Q0 VSS rppd w=2u l=4.35u
XC3A G90 Q0 cap_cmim w=6.4u l=6.4u
XR3B G90 Q90 VSS rppd w=2u l=4.35u
XC3B G180 Q90 cap_cmim w=6.4u l=6.4u
XR3C G180 Q180 VSS rppd w=2u l=4.35u
XC3C G270 Q180 cap_cmim w=6.4u l=6.4u
XR3D G270 Q270 VSS rppd w=2u l=4.35u
XC3D G0 Q270 cap_cmim w=6.4u l=6.4u
* shunt caps, a pole near 2.8 GHz with stage three's 600 ohm against the
* LO's third harmonic
XCQ0 Q0 VSS cap_cmim w=7.2u l=7.2u
XCQ90 Q90 VSS cap_cmim w=7.2u l=7.2u
XCQ180 Q180 VSS cap_cmim w=7.2u l=7.2u
XCQ270 Q270 VSS cap_cmim w=7.2u l=7.2u

* first stage on the quadrature pairs
XS1I VDD Q0 Q180 A0 A180 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=30
XS1Q VDD Q90 Q270 A90 A270 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=30

* eight phases, resistive
* Every node takes ten equal 10 kohm units. A 45-degree node takes five from
* each neighbour, so it sits exactly half way at 0.707 of A. A direct node
* takes seven from its own phase and three to the pair's midpoint, which
* gives 0.700. All eight then see the same 1 kohm source and the same
* resistor parasitics, so they reach the chains alike in size, shape and delay.
XRX0A A0 X0 VSS rppd w=0.5u l=19u m=7
XRX0B X0 Z0 VSS rppd w=0.5u l=19u m=3
XRX180A A180 X180 VSS rppd w=0.5u l=19u m=7
XRX180B X180 Z0 VSS rppd w=0.5u l=19u m=3
XRX90A A90 X90 VSS rppd w=0.5u l=19u m=7
XRX90B X90 Z90 VSS rppd w=0.5u l=19u m=3
XRX270A A270 X270 VSS rppd w=0.5u l=19u m=7
XRX270B X270 Z90 VSS rppd w=0.5u l=19u m=3
XRX45A A0 X45 VSS rppd w=0.5u l=19u m=5
XRX45B A90 X45 VSS rppd w=0.5u l=19u m=5
XRX225A A180 X225 VSS rppd w=0.5u l=19u m=5
XRX225B A270 X225 VSS rppd w=0.5u l=19u m=5
XRX135A A90 X135 VSS rppd w=0.5u l=19u m=5
XRX135B A180 X135 VSS rppd w=0.5u l=19u m=5
XRX315A A270 X315 VSS rppd w=0.5u l=19u m=5
XRX315B A0 X315 VSS rppd w=0.5u l=19u m=5

* limiting chains into the output gates
XL0 VDD X0 X180 C0 C180 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XL45 VDD X45 X225 C45 C225 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XL90 VDD X90 X270 C90 C270 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XL135 VDD X135 X315 C135 C315 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XK0 VDD C0 C180 E0 E180 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XK45 VDD C45 C225 E45 E225 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XK90 VDD C90 C270 E90 E270 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XK135 VDD C135 C315 E135 E315 NB VSS luzsh_lo_cml w=8u ng=2 r=5u tail=14
XD0 VDD E0 E180 D0 D180 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD45 VDD E45 E225 D45 D225 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD90 VDD E90 E270 D90 D270 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD135 VDD E135 E315 D135 D315 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20

* output pairs
XO0 VDD D0 D180 P0 P180 VGB VTAIL VSS luzsh_lo_out
XO45 VDD D45 D225 P45 P225 VGB VTAIL VSS luzsh_lo_out
XO90 VDD D90 D270 P90 P270 VGB VTAIL VSS luzsh_lo_out
XO135 VDD D135 D315 P135 P315 VGB VTAIL VSS luzsh_lo_out

* CML and output tails, about 90 uA at tt from VREF across 8.1 kohm of rppd
* VREF copies the bias's VB_LO replica and stays within 50 mV of 0.69 V over
* the corners. The loads and tanks are rppd too, so every stage's swing and
* the output amplitude follow neither IREF nor the sheet resistance.
XMPV VREF PBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XRDV VREF VDROP VSS rppd w=1u l=40.2u
XMRV VDROP VREF VFOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRFV VFOOT VSS VSS rppd w=1u l=41.5u
XCV VREF VSS cap_cmim w=25.8u l=25.8u
XMCA PC RF CTAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMCB PG VREF CTAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMCL PC PC VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMCO PG PC VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XRCT CTAIL VSS VSS rppd w=1u l=38u
XMCS RF PG VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XRCF RF VSS VSS rppd w=1u l=30.9u
XCPG PG VDD cap_cmim w=25.8u l=25.8u
XMPR NB PG VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMNR NB NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2

* input common mode, a diode near the first stage's density
XVCM VDD VCM PBIAS VSS luzsh_lo_vb units=2 w=1.35u r=10u

* output gate bias, a diode near the output pair's density over 0.2 V, so
* the tails sit near 0.2 V
XVGB VDD VGB PBIAS VSS luzsh_lo_vb units=1 w=2u r=20u

* output tails, 1.2 mA at tt from 28 fingers on the same reference as the CML tails
* Full switching makes the amplitude 0.64 of the tail current times the tank.
XMPT VTAIL PG VDD VDD sg13_lv_pmos w=17u l=0.5u ng=5
XMTD VTAIL VTAIL VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XCTL VTAIL VSS cap_cmim w=25.8u l=25.8u
.ends luzsh_lo_gen
