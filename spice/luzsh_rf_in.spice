* luzsh_rf_in: RF coupling and transconductor gate bias, one side

.subckt luzsh_rf_in RF G VB VSS
* 2 pF, 14 ohm at 5.6 GHz, which costs about 0.2 dB of gain
XC RF G cap_cmim w=36.5u l=36.5u
* 10 kohm keeps its noise under a tenth of the source's at 5.6 GHz
XR G VB VSS rppd w=1u l=38u

* estimated wire load of the gate net from the cap into the pair
XW G VSS cparasitic c=10f
.ends luzsh_rf_in
