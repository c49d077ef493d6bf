* luzsh_bias: constant-gm bias with start-up and transconductor replicas

.subckt luzsh_bias VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS channels=1
* beta multiplier core, 39 uA a branch at tt
* L 0.5u at 1 uA/um keeps both devices in weak inversion with little DIBL,
* so the current follows n UT ln(K) / R_S and hardly the supply
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8
* K = 8 puts 83 mV across R_S at tt, large against the pair's Vt mismatch
XMN2 PBIAS NBIAS DEGEN VSS sg13_lv_nmos w=320u l=0.5u ng=64
* R_S, 2.1 kohm: one third rppd, two thirds rsil
* rsil's +3100 ppm/K takes most of the PTAT slope out of the current, so the
* tail gives more at ss_cold and less at ss_hot, where the stack has no room
XRS DEGEN RSMID VSS rppd w=2u l=5.4u
XRT RSMID VSS VSS rsil w=2u l=400u
* 4u fingers at 2.5 uA/um keep Vsg low, so XMN2 holds its Vds at 1.08 V
XMP1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMP2 NBIAS PBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4

* loop capacitors
* Hold the mirror gate to VDD and the NMOS gate to VSS so that a fast supply
* ramp cannot kick the loop on; only XMST starts it.
XCP PBIAS VDD cap_cmim w=25.8u l=25.8u
XCN NBIAS VSS cap_cmim w=25.8u l=25.8u

* zero-state leaks, 470 kohm each
* XMN2's off current at W/L 640 pulls PBIAS down during a slow ramp and
* starts the loop by itself. XRLP carries that current and XRL shunts
* XMP2's; together they keep the zero state at tt, ss_cold and ff_cold.
* At ss_hot the off current still wins. They take about 1 uA each.
XRL NBIAS VSS VSS rppd w=0.5u l=75u b=11
XRLP VDD PBIAS VSS rppd w=0.5u l=75u b=11

* reference to the tail, 98 uA at tt for each channel
* ten fingers of the mirror unit a channel, 2.5 x the core branch
* The pair parallels its channels' tail diodes on one IREF and HOLD, so each
* tail mirrors from the same gate and the diodes' Vt mismatch moves both
* channels alike; the reference and its cascode scale with the channels.
XMPO IREF PBIAS VDD VDD sg13_lv_pmos w={40u*channels} l=0.5u ng={10*channels}

* VB_GM replica
* one transconductor finger at its density over a drop equal to the tail's
* Vds (0.22 V at tt, Vdsat + 0.047 V at ss_hot)
XMPG VB_GM PBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* The drain resistor drops 0.2 V so the replica sits at the pair's Vds
* (about 0.24 V) and picks up the same DIBL as the pair.
XRDG VB_GM GM_DRAIN VSS rppd w=1u l=40.2u
XMRG GM_DRAIN VB_GM GM_FOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRFG GM_FOOT VSS VSS rppd w=1u l=48u
* 3 pF against RF through the 10 kohm gate resistors
XCG VB_GM VSS cap_cmim w=44.7u l=44.7u

* tail diode cascode
* A transconductor replica at the pair's density (IREF over 25u against a
* half's 14 IREF over 320u) with its gate on VB_GM, so it holds the tail
* diode's drain (HOLD) one pair Vgs under VB_GM, where the tail's output sits.
XMCH IREF VB_GM HOLD VSS sg13_lv_nmos w={25u*channels} l=0.13u ng={5*channels}

* VB_LO replica
* Same stack as VB_GM with a foot about 30 mV lower, which shares the room
* at ff_hot evenly between the transconductor and the switches. The two
* nets stay apart at LO and RF.
XMPL VB_LO PBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XRDL VB_LO LO_DRAIN VSS rppd w=1u l=40.2u
XMRL LO_DRAIN VB_LO LO_FOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRFL LO_FOOT VSS VSS rppd w=1u l=41.5u
* 3 pF against the LO through the 10 kohm switch gate resistors
XCL VB_LO VSS cap_cmim w=44.7u l=44.7u

* bleeder gate
* one bleeder finger as a diode, fed IREF by a copy of the tail diode
XMBS VB_BLEED IREF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=6
XMBD VB_BLEED VB_BLEED VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
* 1 pF holds the gate against the source nodes' ripple through Cgd
XCB VB_BLEED VDD cap_cmim w=25.8u l=25.8u

* start-up
* long weak pull-up, about 2 uA, the only current left once running
XMSU START VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
* sense: pulls START low as soon as NBIAS carries current
* a quarter of XMN1 at its density, far stronger than the 2 uA pull-up
XMSS START NBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
* injection: sinks tens of uA from PBIAS while START is high
XMST PBIAS START VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends luzsh_bias
