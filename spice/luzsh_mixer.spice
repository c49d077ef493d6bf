* luzsh_mixer: one channel of the doubly balanced sub-harmonic mixer

.subckt luzsh_mixer VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN
XBIAS VDD IREF HOLD VB_GM VB_LO VB_BLEED VSS luzsh_bias

* drawn core: quad P's pairs to IFP/IFN, quad N's crossed
XCORE GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 IFP IFN IFN IFP VDD VB_BLEED VSS luzsh_core

* degeneration coils, off the drawn core
XLSP SP TAIL luzsh_coil
XLSN SN TAIL luzsh_coil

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

* estimated wire loads of the routing outside the drawn core
* IF rails from the core to the load
XWIFP IFP VSS cparasitic c=25f
XWIFN IFN VSS cparasitic c=25f
* LO nets from the coupling caps to the core
XWG0 G0 VSS cparasitic c=15f
XWG90 G90 VSS cparasitic c=15f
XWG180 G180 VSS cparasitic c=15f
XWG270 G270 VSS cparasitic c=15f
* RF gate nets from the coupling caps into the pair
XWGP GP VSS cparasitic c=10f
XWGN GN VSS cparasitic c=10f
.ends luzsh_mixer
