* luzsh_lo_gen: eight LO phases at a set amplitude from one differential LO

* CML stage with rppd loads, tail mirrored from NB (39 uA a finger)
.subckt luzsh_lo_cml VDD INP INN OUTP OUTN NB VSS w=4u ng=1 r=6.6u tail=12
XRP VDD OUTN VSS rppd w=2u l={r}
XRN VDD OUTP VSS rppd w=2u l={r}
XMP OUTN INP TAIL VSS sg13_lv_nmos w={w} l=0.13u ng={ng}
XMN OUTP INN TAIL VSS sg13_lv_nmos w={w} l=0.13u ng={ng}
XMT TAIL NB VSS VSS sg13_lv_nmos w={4u*tail} l=0.5u ng={tail}
.ends luzsh_lo_cml

* weighted summing stage: two half pairs into one load
* Tails of 17 and 7 fingers of 2 um, and inputs in the same ratio, put the
* output at atan(7/17) = 22.4 degrees from the larger half's input. Every
* path is this same stage, so all four see the same delay, amplitude and load.
.subckt luzsh_lo_sum VDD AP AN BP BN OUTP OUTN NB VSS
XRP VDD OUTN VSS rppd w=2u l=6.6u
XRN VDD OUTP VSS rppd w=2u l=6.6u
XMAP OUTN AP TAILA VSS sg13_lv_nmos w=3.4u l=0.13u ng=1
XMAN OUTP AN TAILA VSS sg13_lv_nmos w=3.4u l=0.13u ng=1
XMTA TAILA NB VSS VSS sg13_lv_nmos w=34u l=0.5u ng=17
XMBP OUTN BP TAILB VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XMBN OUTP BN TAILB VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XMTB TAILB NB VSS VSS sg13_lv_nmos w=14u l=0.5u ng=7
.ends luzsh_lo_sum

* output pair: AC-coupled gates, cascode on VDD, tuned load
.subckt luzsh_lo_out VDD INP INN OUTP OUTN VGB VTAIL VSS
* gate coupling, 0.5 pF against about 0.1 pF of gate with its Miller part
XCP INP GP cap_cmim w=18u l=18u
XCN INN GN cap_cmim w=18u l=18u
XRBP GP VGB VSS rppd w=1u l=38u
XRBN GN VGB VSS rppd w=1u l=38u

* switching pair, cascodes and tail
XMP DP GP TAIL VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMN DN GN TAIL VSS sg13_lv_nmos w=48u l=0.13u ng=8
* The cascode gates sit on VDD so that the drain's crest at VDD + A (about
* 1.9 V at ff_cold) is shared between the cascode and the switching device.
XMCP OUTN VDD DP VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMCN OUTP VDD DN VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMT TAIL VTAIL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=40

* tank, its coil (luzsh_lo_coil) outside the cell from the outputs to VDD
* MIM top-up across the outputs
XCT OUTP OUTN cap_cmim w=8.5u l=8.5u
* 1.66 kohm across, Q about 3.5 with the coil's own loss
XRT OUTP OUTN VSS rppd w=2u l=12.5u
.ends luzsh_lo_out

* bias voltage: diode over a resistor, fed from the PBIAS mirror
.subckt luzsh_lo_vb VDD OUT PBIAS VSS units=1 w=4u r=10u
XMP OUT PBIAS VDD VDD sg13_lv_pmos w={16u*units} l=0.5u ng={4*units}
XMD OUT OUT FOOT VSS sg13_lv_nmos w={w} l=0.13u ng=1
XRF FOOT VSS VSS rppd w=1u l={r}
XC OUT VSS cap_cmim w=25.8u l=25.8u
.ends luzsh_lo_vb

.subckt luzsh_lo_gen VDD LOP LON P0 P45 P90 P135 P180 P225 P270 P315 PBIAS VSS
* input match and termination
* With the series coils outside the cell (luzsh_lo_match), the shunt caps
* make an L-match from 50 ohm up to the termination, a low-pass that takes
* the LO's third harmonic down before the polyphase filter.
XCSP LOP VSS cap_cmim w=14u l=14u
XCSN LON VSS cap_cmim w=14u l=14u
XCIP LOP INP cap_cmim w=44.7u l=44.7u
XCIN LON INN cap_cmim w=44.7u l=44.7u
XRIP INP VCM VSS rppd w=2u l=1.3u
XRIN INN VCM VSS rppd w=2u l=1.3u

* polyphase filter
* Both stages take R from their own phase and C from the next later one, so
* the output sequence lags 0, 90, 180, 270. Stage one's pole near 2.3 GHz,
* stage two's near 3.4 GHz, at twice the impedance to load stage one less.
XR1A INP F0 VSS rppd w=2u l=2.04u
XC1A INP F270 cap_cmim w=12.4u l=12.4u
XR1B INP F90 VSS rppd w=2u l=2.04u
XC1B INP F0 cap_cmim w=12.4u l=12.4u
XR1C INN F180 VSS rppd w=2u l=2.04u
XC1C INN F90 cap_cmim w=12.4u l=12.4u
XR1D INN F270 VSS rppd w=2u l=2.04u
XC1D INN F180 cap_cmim w=12.4u l=12.4u

XR2A F0 Q0 VSS rppd w=2u l=4.35u
XC2A F90 Q0 cap_cmim w=7.2u l=7.2u
XR2B F90 Q90 VSS rppd w=2u l=4.35u
XC2B F180 Q90 cap_cmim w=7.2u l=7.2u
XR2C F180 Q180 VSS rppd w=2u l=4.35u
XC2C F270 Q180 cap_cmim w=7.2u l=7.2u
XR2D F270 Q270 VSS rppd w=2u l=4.35u
XC2D F0 Q270 cap_cmim w=7.2u l=7.2u
* shunt caps, a pole near 2.8 GHz with stage two's 600 ohm against the LO's
* third harmonic
XCQ0 Q0 VSS cap_cmim w=7.2u l=7.2u
XCQ90 Q90 VSS cap_cmim w=7.2u l=7.2u
XCQ180 Q180 VSS cap_cmim w=7.2u l=7.2u
XCQ270 Q270 VSS cap_cmim w=7.2u l=7.2u

* first stage on the quadrature pairs, linear
* 58 uA/um keeps it linear over the filter's swing, so the LO's leftover
* harmonics pass without moving the zero crossings.
XS1I VDD Q0 Q180 A0 A180 NB VSS luzsh_lo_cml w=4u ng=1 r=3.3u tail=10
XS1Q VDD Q90 Q270 A90 A270 NB VSS luzsh_lo_cml w=4u ng=1 r=3.3u tail=10

* eight phases at low level
* Each output pair is 22.4 degrees past one quadrature pair toward the next,
* so P0, P45, P90 and P135 lie 45 degrees apart, 22.4 degrees after A0.
XM0 VDD A0 A180 A90 A270 B0 B180 NB VSS luzsh_lo_sum
XM45 VDD A90 A270 A0 A180 B45 B225 NB VSS luzsh_lo_sum
XM90 VDD A90 A270 A180 A0 B90 B270 NB VSS luzsh_lo_sum
XM135 VDD A180 A0 A90 A270 B135 B315 NB VSS luzsh_lo_sum

* limiting chains into the output gates
XL0 VDD B0 B180 C0 C180 NB VSS luzsh_lo_cml w=8u ng=2 r=6.6u tail=12
XL45 VDD B45 B225 C45 C225 NB VSS luzsh_lo_cml w=8u ng=2 r=6.6u tail=12
XL90 VDD B90 B270 C90 C270 NB VSS luzsh_lo_cml w=8u ng=2 r=6.6u tail=12
XL135 VDD B135 B315 C135 C315 NB VSS luzsh_lo_cml w=8u ng=2 r=6.6u tail=12
XD0 VDD C0 C180 D0 D180 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD45 VDD C45 C225 D45 D225 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD90 VDD C90 C270 D90 D270 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20
XD135 VDD C135 C315 D135 D315 NB VSS luzsh_lo_cml w=16u ng=4 r=4u tail=20

* output pairs
XO0 VDD D0 D180 P0 P180 VGB VTAIL VSS luzsh_lo_out
XO45 VDD D45 D225 P45 P225 VGB VTAIL VSS luzsh_lo_out
XO90 VDD D90 D270 P90 P270 VGB VTAIL VSS luzsh_lo_out
XO135 VDD D135 D315 P135 P315 VGB VTAIL VSS luzsh_lo_out

* CML tails
XMPR NB PBIAS VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMNR NB NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2

* input common mode and output gate bias, diodes at their stages' density
XVCM VDD VCM PBIAS VSS luzsh_lo_vb units=2 w=1.35u r=10u
XVGB VDD VGB PBIAS VSS luzsh_lo_vb units=1 w=2.2u r=20u

* amplitude loop
* The output tails follow a replica whose drop across rppd is held at a
* fixed share of VDD, so the amplitude follows VDD and the tank's rppd and
* not IREF, which spreads -30 to +20 % over the corners.
XRD1 VDD VSET VSS rppd w=1u l=19u
XRD2 VSET VSS VSS rppd w=1u l=38u
XRR VDD REP VSS rppd w=1u l=30u
XMRI REP VGB RT VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XMRT RT VTAIL VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* OTA, PMOS mirror load, output on VTAIL
XMAP OA REP OTAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMAN VTAIL VSET OTAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMAL OA OA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMALO VTAIL OA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMAT OTAIL NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XCTL VTAIL VSS cap_cmim w=25.8u l=25.8u
.ends luzsh_lo_gen
