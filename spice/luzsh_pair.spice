* luzsh_pair: I and Q channels on shared RF pins, one bias, gate nets as ports

.subckt luzsh_pair VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO PBIAS IFIP IFIN IFQP IFQN
* one bias for both channels, its tail reference doubled
* Both cores' tail diodes sit on the same IREF and HOLD, so the two tails
* mirror from one gate and the channels' gains do not move apart by a
* diode's Vt mismatch (about 1.3 % of tail current each).
XBIAS VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS luzsh_bias channels=2

* I channel: quad P's pairs to IFIP/IFIN, quad N's crossed
XCOREI GPI GNI SPI SNI TAILI IREF HOLD GI0 GI90 GI180 GI270 IFIP IFIN IFIN IFIP VDD VB_BLEED VSS luzsh_core
XLSPI SPI TAILI luzsh_coil
XLSNI SNI TAILI luzsh_coil
XLOADI VDD IFIP IFIN VSS luzsh_load
XRFPI RFP GPI VB_GM VSS luzsh_rf_in
XRFNI RFN GNI VB_GM VSS luzsh_rf_in

* Q channel, the same on the 45-degree phases
XCOREQ GPQ GNQ SPQ SNQ TAILQ IREF HOLD GQ45 GQ135 GQ225 GQ315 IFQP IFQN IFQN IFQP VDD VB_BLEED VSS luzsh_core
XLSPQ SPQ TAILQ luzsh_coil
XLSNQ SNQ TAILQ luzsh_coil
XLOADQ VDD IFQP IFQN VSS luzsh_load
XRFPQ RFP GPQ VB_GM VSS luzsh_rf_in
XRFNQ RFN GNQ VB_GM VSS luzsh_rf_in

* estimated wire loads of the routing between the blocks
* IF rails from each core to its load
XWIFIP IFIP VSS cparasitic c=25f
XWIFIN IFIN VSS cparasitic c=25f
XWIFQP IFQP VSS cparasitic c=25f
XWIFQN IFQN VSS cparasitic c=25f
* each RF pin's run to the two channels' coupling caps
XWRFP RFP VSS cparasitic c=20f
XWRFN RFN VSS cparasitic c=20f
.ends luzsh_pair
