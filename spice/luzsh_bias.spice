* luzsh_bias: constant-gm bias with start-up and transconductor replicas

.subckt luzsh_bias VDD IREF VB_GM VB_LO VSS
* beta multiplier core, 40 uA a branch
* XMN1 is two 5u fingers of the transconductor at its density (4 uA/um), so
* the pair's gm follows 1/R_S with the same gm/Id
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8
* K = 8 puts 90 mV across R_S, large against XMN1/XMN2 threshold mismatch
XMN2 PBIAS NBIAS DEGEN VSS sg13_lv_nmos w=320u l=0.5u ng=64
* 2.4 kohm sets 40 uA; wide for matching and low head resistance
XRS DEGEN RSMID VSS rppd w=2u l=5.4u
XRT RSMID VSS VSS rsil w=2u l=428u
* 4u fingers at 2.5 uA/um keep Vsg low, so XMN2 holds its Vds at 1.08 V
XMP1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMP2 NBIAS PBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4

* loop capacitors
* Hold the mirror gate to VDD and the NMOS gate to VSS so that a fast supply
* ramp cannot kick the loop on; only XMST starts it.
XCP PBIAS VDD cap_cmim w=25.8u l=25.8u
XCN NBIAS VSS cap_cmim w=25.8u l=25.8u

* zero-state leak, 470 kohm in twelve runs
* Without it the loop keeps a gain of K at leakage currents and starts on its
* own during a slow ramp; the leak makes the zero state stable, so a failed
* start-up shows. It takes 1 uA (2.5 %) from XMN1.
XRL NBIAS VSS VSS rppd w=0.5u l=75u b=11
XRLP VDD PBIAS VSS rppd w=0.5u l=75u b=11

* reference to the tail, 100 uA
* ten fingers of the mirror unit, 2.5 x the core branch
XMPO IREF PBIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10

* VB_GM replica
* one transconductor finger at its density over a PTAT drop equal to the
* tail's Vds (0.24 V typical, Vdsat + 0.04 V at ss_hot)
XMPG VB_GM PBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* The drain resistor drops 0.2 V so the replica sits at the pair's Vds
* (about 0.3 V) and picks up the same DIBL as the pair.
XRDG VB_GM GM_DRAIN VSS rppd w=1u l=40.2u
XMRG GM_DRAIN VB_GM GM_FOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRFG GM_FOOT VSS VSS rppd w=1u l=54u
* 3 pF against RF through the 10 kohm gate resistors
XCG VB_GM VSS cap_cmim w=44.7u l=44.7u

* VB_LO replica
* Same stack as VB_GM: VB_LO - VB_GM holds near zero over corners and the
* two nets stay apart at LO and RF.
XMPL VB_LO PBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XRDL VB_LO LO_DRAIN VSS rppd w=1u l=40.2u
XMRL LO_DRAIN VB_LO LO_FOOT VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRFL LO_FOOT VSS VSS rppd w=1u l=51.5u
* 3 pF against the LO through the 10 kohm switch gate resistors
XCL VB_LO VSS cap_cmim w=44.7u l=44.7u

* start-up
* long weak pull-up, about 2 uA, the only current left once running
XMSU START VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
* sense: pulls START low as soon as NBIAS carries current
XMSS START NBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
* injection: sinks tens of uA from PBIAS while START is high
XMST PBIAS START VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends luzsh_bias
