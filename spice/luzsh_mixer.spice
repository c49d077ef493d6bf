* luzsh_mixer: one channel of the doubly balanced sub-harmonic mixer

.subckt luzsh_mixer VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN
* bias and tail
XBIAS VDD IREF VB_GM VB_LO VSS luzsh_bias
XTAIL TAIL IREF VSS luzsh_tail

* transconductor and degeneration coils (off the drawn core)
XGM GP GN DP DN SP SN VSS luzsh_gm
XLSP SP TAIL luzsh_coil
XLSN SN TAIL luzsh_coil

* quads: drain pairs crossed on quad N
XQP DP G0 G90 G180 G270 IFP IFN VSS luzsh_quad
XQN DN G0 G90 G180 G270 IFN IFP VSS luzsh_quad

XLOAD VDD IFP IFN VSS luzsh_load

* RF coupling, 2 pF, and gate bias, 10 kohm
XCRP RFP GP cap_cmim w=36.5u l=36.5u
XCRN RFN GN cap_cmim w=36.5u l=36.5u
XRBP GP VB_GM VSS rppd w=1u l=38u
XRBN GN VB_GM VSS rppd w=1u l=38u

* LO coupling, 1 pF, and switch gate bias, 10 kohm
XC0 LO0 G0 cap_cmim w=25.8u l=25.8u
XC90 LO90 G90 cap_cmim w=25.8u l=25.8u
XC180 LO180 G180 cap_cmim w=25.8u l=25.8u
XC270 LO270 G270 cap_cmim w=25.8u l=25.8u
XR0 G0 VB_LO VSS rppd w=1u l=38u
XR90 G90 VB_LO VSS rppd w=1u l=38u
XR180 G180 VB_LO VSS rppd w=1u l=38u
XR270 G270 VB_LO VSS rppd w=1u l=38u

* estimated wire loads until the core is drawn
* quad source nodes: strap from the pair to two switch rows
XWDP DP VSS cparasitic c=15f
XWDN DN VSS cparasitic c=15f
* IF rails across both quads to the load
XWIFP IFP VSS cparasitic c=25f
XWIFN IFN VSS cparasitic c=25f
* each LO net reaches one switch in each quad
XWG0 G0 VSS cparasitic c=15f
XWG90 G90 VSS cparasitic c=15f
XWG180 G180 VSS cparasitic c=15f
XWG270 G270 VSS cparasitic c=15f
* RF gate nets from the coupling caps into the pair
XWGP GP VSS cparasitic c=10f
XWGN GN VSS cparasitic c=10f
.ends luzsh_mixer
