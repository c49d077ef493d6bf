* luzsh_mixer: one channel of the doubly balanced sub-harmonic mixer

.subckt luzsh_mixer VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN
XBIAS VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS luzsh_bias

* drawn core: quad P's pairs to IFP/IFN, quad N's crossed
XCORE GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 IFP IFN IFN IFP VDD VB_BLEED VSS luzsh_core

* degeneration coils, off the drawn core
XLSP SP TAIL luzsh_coil
XLSN SN TAIL luzsh_coil

XLOAD VDD IFP IFN VSS luzsh_load

* RF coupling and gate bias
XRFP RFP GP VB_GM VSS luzsh_rf_in
XRFN RFN GN VB_GM VSS luzsh_rf_in

* LO coupling and switch gate bias
XLO0 LO0 G0 VB_LO VSS luzsh_lo_in
XLO90 LO90 G90 VB_LO VSS luzsh_lo_in
XLO180 LO180 G180 VB_LO VSS luzsh_lo_in
XLO270 LO270 G270 VB_LO VSS luzsh_lo_in

* estimated wire loads of the routing between the blocks
* IF rails from the core to the load
XWIFP IFP VSS cparasitic c=25f
XWIFN IFN VSS cparasitic c=25f
.ends luzsh_mixer
